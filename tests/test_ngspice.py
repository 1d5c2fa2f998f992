import pytest

from parsa import ngspice


def test_spiceinit_is_written_whole_and_alone(tmp_path):
    ngspice.spiceinit(str(tmp_path))
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert sum(line.startswith("osdi ") for line in lines) == len(ngspice.OSDI)


def test_spiceinit_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.spiceinit(str(tmp_path))
    assert not (tmp_path / ".spiceinit").exists()
