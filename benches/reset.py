#!/usr/bin/env python3
"""reset: sar_logic in Icarus from unknown flops, every output read during and after reset."""

import os
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import digital  # noqa: E402

BUILD = os.path.join("build", "tb", "reset")
SOURCES = ["tb/sar_logic_reset_tb.sv", "rtl/sar_logic.sv"]


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    image = os.path.join(BUILD, "sar_logic_reset_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image, *SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        sys.stderr.write(build.stdout[-4000:] + build.stderr[-4000:])
        sys.exit("reset: the Icarus build failed")

    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(os.path.join(BUILD, "run.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        sys.exit(f"reset: vvp stopped with exit status {run.returncode}")

    try:
        unknown = digital.unknown_outputs(run.stdout)
    except digital.ReportError as error:
        sys.exit(f"reset: {error}")
    if unknown:
        print("unknown after reset: " + " ".join(unknown))
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
