"""Readers of the OpenROAD flow's reports: violations, slack and power."""

import re
import xml.etree.ElementTree as ElementTree


class ReportError(ValueError):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _last(pattern, text, what):
    matches = re.findall(pattern, text, re.M)
    if not matches:
        raise ReportError(f"no {what} in the log")
    return matches[-1]


def route_violations(route_log, drc_report):
    """Violations left by the detailed router.

    The router's last count in its log must agree with the entries of its DRC
    report, which is empty when nothing is left.
    """
    logged = int(_last(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log, "router violation count"))
    entries = 0
    lines = drc_report.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index].strip()
        index += 1
        if not line:
            continue
        if not line.startswith("violation type:"):
            raise ReportError(f"unread line in the router's DRC report: {line!r}")
        entries += 1
        while index < len(lines) and lines[index].startswith(("\t", " ")) and lines[index].strip():
            detail = lines[index].strip()
            if not detail.startswith(("srcs:", "bbox", "comment:")):
                raise ReportError(f"unread line in the router's DRC report: {detail!r}")
            index += 1
    if entries != logged:
        raise ReportError(f"the router logged {logged} violations and its report lists {entries}")
    return logged


def antenna_violations(route_log):
    """Net and pin antenna violations of the last antenna check after routing."""
    nets = int(_last(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna net count"))
    pins = int(_last(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log, "antenna pin count"))
    return nets + pins


# The minimal deck's density rules judge a chip's whole area and its fill.
DENSITY_RULE = re.compile(r"^(AFil|GFil|M\dFil|M\d\.j/k|TM\d\.c/d)")


def drc_items(lyrdb):
    """Items of a KLayout report database, counted by rule."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not a KLayout report database: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("the DRC report has no item list")
    rules = {category.findtext("name") for category in root.iter("category") if category.findtext("name")}
    counts = {}
    for item in root.find("items"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise ReportError(f"DRC item under an unknown rule {name!r}")
        counts[name] = counts.get(name, 0) + int(item.findtext("multiplicity") or 1)
    return counts


def split_density(counts):
    """The DRC counts split into (rules judged on the block, density rules)."""
    block = {name: count for name, count in counts.items() if not DENSITY_RULE.match(name)}
    density = {name: count for name, count in counts.items() if DENSITY_RULE.match(name)}
    return block, density


def worst_slack(report):
    """Worst setup and hold slack of one corner's session, in ns."""
    setup = re.findall(rf"^worst slack max ({NUMBER})$", report, re.M)
    hold = re.findall(rf"^worst slack min ({NUMBER})$", report, re.M)
    if len(setup) != 1 or len(hold) != 1:
        raise ReportError(f"expected one setup and one hold slack, read {len(setup)} and {len(hold)}")
    return float(setup[0]), float(hold[0])


def corner_slack(report):
    """The corner's figure: the worse of its setup and hold slack, in ns."""
    return min(worst_slack(report))


def total_power(report):
    """Total power in W from report_power's table."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", report, re.M):
        raise ReportError("no power table in the report")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%$", report, re.M)
    if len(rows) != 1:
        raise ReportError(f"expected one total row in the power table, read {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * max(abs(total), 1e-12):
        raise ReportError(f"the power table's total {total} is not the sum of its parts")
    return total
