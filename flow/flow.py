#!/usr/bin/env python3
"""flow: sar_logic through the kit's stock ORFS flow, then its violations, slack and power."""

import os
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import flow as reports  # noqa: E402

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")

# signoff runs this command once for each corner of the logic_power row, and
# each run builds the layout in its own folder, because benches share nothing
WORK = os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build"), "flow")
STEPS = os.path.join("ihp-sg13g2", "sar_logic", "base")
LIBRARIES = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")

# the flow's own corners, and typical for power
CORNER_LIBRARY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"


def run(name, command, env=None):
    log_path = os.path.join(WORK, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    text = open(log_path).read()
    if status != 0:
        sys.stderr.write(text[-3000:])
        sys.exit(f"flow: {name} failed with exit status {status}, log in {log_path}")
    return text


def read(path):
    try:
        return open(path).read()
    except OSError as error:
        sys.exit(f"flow: missing report: {error}")


def session(name, library, activity=None):
    results = os.path.join(WORK, "results", STEPS)
    env = dict(os.environ,
               FLOW_ODB=os.path.join(results, "6_final.odb"),
               FLOW_SPEF=os.path.join(results, "6_final.spef"),
               FLOW_SDC=os.path.join(ROOT, "flow", "constraint.sdc"),
               FLOW_LIBS=os.path.join(LIBRARIES, library))
    if activity:
        env.update(FLOW_VCD=activity, FLOW_VCD_SCOPE="sar_logic_activity_tb/dut")
    return run(name, ["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "corner.tcl")], env)


def build():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    make = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
            f"WORK_HOME={WORK}", "NUM_CORES=2"]
    run("orfs", make + ["finish"])
    run("drc", make + ["drc"])

    # switching activity from 64 conversions at 1 MS/s
    image = os.path.join(WORK, "activity.vvp")
    activity = os.path.join(WORK, "activity.vcd")
    run("activity_build", ["iverilog", "-g2012", "-o", image, "tb/sar_logic_activity_tb.sv", "rtl/sar_logic.sv"])
    run("activity", ["vvp", "-n", image, f"+vcd={activity}"])

    for corner, library in CORNER_LIBRARY.items():
        session(f"sta_{corner}", library)
    session("power", POWER_LIBRARY, activity)


def main():
    build()
    slack = {corner: read(os.path.join(WORK, f"sta_{corner}.log")) for corner in CORNER_LIBRARY}
    power = read(os.path.join(WORK, "power.log"))

    logs = os.path.join(WORK, "logs", STEPS)
    found = os.path.join(WORK, "reports", STEPS)
    try:
        route_log = read(os.path.join(logs, "5_2_route.log"))
        routing = reports.route_violations(route_log, read(os.path.join(found, "5_route_drc.rpt")))
        antenna = reports.antenna_violations(route_log)
        block, density = reports.split_density(reports.drc_items(read(os.path.join(found, "6_drc.lyrdb"))))
        worst = {corner: reports.worst_slack(text) for corner, text in slack.items()}
        power_w = reports.total_power(power)
    except reports.ReportError as error:
        sys.exit(f"flow: {error}")

    print(f"routing: {routing} router, {antenna} antenna, {sum(block.values())} KLayout DRC violations")
    for name, count in sorted(block.items()):
        print(f"  rule {name}: {count}")
    print("density rules left to the chip's fill: " + (", ".join(sorted(density)) or "none"))
    for corner, (setup, hold) in worst.items():
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")

    print(f"violations = {routing + antenna + sum(block.values())}")
    print(f"slack_slow_ns = {reports.corner_slack(slack['slow']):.4f}")
    print(f"slack_fast_ns = {reports.corner_slack(slack['fast']):.4f}")
    print(f"logic_power_uw = {power_w * 1e6:.2f}")


if __name__ == "__main__":
    main()
