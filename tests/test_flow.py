import os

import pytest

from parsa import flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return open(os.path.join(CASES, name)).read()


def route_log(*counts):
    lines = ["[INFO DRT-0195] Start 1st optimization iteration."]
    for count in counts:
        lines += ["    Completing 100% with 3 violations.", f"[INFO DRT-0199]   Number of violations = {count}."]
    lines += [
        "[INFO GRT-0012] Found 0 antenna violations.",
        "[INFO ANT-0002] Found 2 net violations.",
        "[INFO ANT-0001] Found 1 pin violations.",
        "[INFO ANT-0002] Found 0 net violations.",
        "[INFO ANT-0001] Found 0 pin violations.",
    ]
    return "\n".join(lines) + "\n"


SPACING = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (1.0600, 97.9600) - (1.3600, 98.1800) on Layer Metal3
violation type: Short
\tsrcs: net:dac[3] net:code[3]
\tbbox = (20.1000, 30.0000) - (20.3000, 30.4200) on Layer Metal2
"""


def test_router_count_is_its_last():
    assert flow.route_violations(route_log(60, 9, 0), "") == 0
    assert flow.route_violations(route_log(0, 2), SPACING) == 2


def test_router_count_against_report_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(route_log(60, 1), "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(route_log(0), SPACING)


def test_router_log_or_report_garbled_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n", "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(route_log(1), "violation type: Metal Spacing\n\tlayer Metal3\n")
    with pytest.raises(flow.ReportError):
        flow.route_violations(route_log(1), "Metal Spacing at (1.06, 97.96)\n")


def test_antenna_reads_last_check():
    assert flow.antenna_violations(route_log(0)) == 0
    first_only = route_log(0).rsplit("[INFO ANT-0002] Found 0", 1)[0]
    with pytest.raises(flow.ReportError):
        flow.antenna_violations(first_only.replace("[INFO ANT-0001] Found 1 pin violations.", ""))
    with pytest.raises(flow.ReportError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_items_by_rule_with_multiplicity():
    counts = flow.drc_items(case("drc_block.lyrdb"))
    assert counts == {"M2.b": 3, "V1.a": 1, "M1.j/k": 1, "AFil.g/g1": 1}
    block, density = flow.split_density(counts)
    assert block == {"M2.b": 3, "V1.a": 1}
    assert density == {"M1.j/k": 1, "AFil.g/g1": 1}


def test_drc_report_garbled_or_foreign_fails():
    text = case("drc_block.lyrdb")
    with pytest.raises(flow.ReportError):
        flow.drc_items(text[: len(text) // 2])
    with pytest.raises(flow.ReportError):
        flow.drc_items(text.replace("<category>'V1.a'</category>", "<category>'V9.z'</category>"))
    with pytest.raises(flow.ReportError):
        flow.drc_items("<?xml version='1.0'?><report-database></report-database>")


def test_worst_slack_reads_setup_and_hold():
    report = "worst slack max 17.5754\nworst slack min 0.0985\n"
    assert flow.worst_slack(report) == (17.5754, 0.0985)
    assert flow.worst_slack("worst slack max -0.2500\nworst slack min 3e-2\n") == (-0.25, 0.03)


def test_corner_slack_is_the_worse_of_setup_and_hold():
    assert flow.corner_slack("worst slack max 17.5754\nworst slack min 0.0985\n") == 0.0985
    assert flow.corner_slack("worst slack max 0.4\nworst slack min 2.1\n") == 0.4
    assert flow.corner_slack("worst slack min -0.02\nworst slack max 5\n") == -0.02


def test_worst_slack_missing_or_doubled_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack("worst slack max 17.5754\n")
    with pytest.raises(flow.ReportError):
        flow.worst_slack("worst slack max 1\nworst slack min 2\nworst slack min 3\n")
    with pytest.raises(flow.ReportError):
        flow.worst_slack("worst slack max INF\nworst slack min 0.1\n")


def test_total_power_in_watts():
    assert flow.total_power(case("power_typical.rpt")) == pytest.approx(43.66864e-6, rel=1e-6)


def test_power_table_garbled_fails():
    text = case("power_typical.rpt")
    with pytest.raises(flow.ReportError):
        flow.total_power(text.replace("Total                3.702978e-05", "Total                7.405956e-05"))
    with pytest.raises(flow.ReportError):
        flow.total_power(text.replace("Group", "Grp"))
    with pytest.raises(flow.ReportError):
        flow.total_power("\n".join(line for line in text.splitlines() if not line.startswith("Total")))
