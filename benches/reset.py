#!/usr/bin/env python3
"""reset: sar_logic in Icarus from unknown flops, every output read during and after reset."""

import os
import shutil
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
    digital.run_logged(["iverilog", "-g2012", "-o", image, *SOURCES], os.path.join(BUILD, "build.log"),
                       "reset", "the Icarus build")
    output = digital.run_logged(["vvp", "-n", image], os.path.join(BUILD, "run.log"), "reset", "vvp")

    try:
        unknown = digital.unknown_outputs(output)
    except digital.ReportError as error:
        sys.exit(f"reset: {error}")
    if unknown:
        print("unknown after reset: " + " ".join(unknown))
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
