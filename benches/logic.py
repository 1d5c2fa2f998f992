#!/usr/bin/env python3
"""logic: the self-checking Verilator bench of sar_logic, with a behavioural array and comparator."""

import os
import shutil
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import digital  # noqa: E402

BUILD = os.path.join("build", "tb", "logic")
SOURCES = ["tb/sar_logic_tb.sv", "rtl/sar_logic.sv"]


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    digital.run_logged(
        ["verilator", "--binary", "--timing", "-j", "2", "--Mdir", BUILD,
         "--top-module", "sar_logic_tb", "-o", "sar_logic_tb", *SOURCES],
        os.path.join(BUILD, "build.log"), "logic", "the Verilator build")
    output = digital.run_logged([os.path.join(BUILD, "sar_logic_tb")], os.path.join(BUILD, "run.log"),
                                "logic", "the bench")

    try:
        failed = digital.failed_checks(output)
    except digital.ReportError as error:
        sys.exit(f"logic: {error}")
    for line in failed[:20]:
        print(line)
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
