import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


def trimmed_bench():
    sys.path.insert(0, str(ROOT))
    spec = importlib.util.spec_from_file_location("trimmed_bench", ROOT / "benches" / "trimmed.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("rollovers, expected", [
    ((16, 48, 64, 128, 192), [["levels0", "rollover192"], ["levels1", "rollover128"], ["rollover16", "rollover48"],
                              ["rollover64"]]),
    ((48, 64, 128, 192), [["levels0", "rollover192"], ["levels1", "rollover128"], ["rollover48", "rollover64"]]),
    ((16, 48), [["levels0"], ["levels1"], ["rollover16", "rollover48"]]),
])
def test_corner_groups_read_every_item_once_two_to_a_transient(rollovers, expected):
    groups = trimmed_bench().corner_groups(list(rollovers))
    assert groups == expected
    items = [item for group in groups for item in group]
    assert sorted(items) == sorted([f"rollover{rollover}" for rollover in rollovers] + ["levels0", "levels1"])
    assert all(1 <= len(group) <= 2 for group in groups)
