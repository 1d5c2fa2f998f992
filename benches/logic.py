#!/usr/bin/env python3
"""logic: the self-checking Verilator bench of sar_logic, with a behavioural array and comparator."""

import os
import shutil
import subprocess
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import digital  # noqa: E402

BUILD = os.path.join("build", "tb", "logic")
SOURCES = ["tb/sar_logic_tb.sv", "rtl/sar_logic.sv"]


def main():
    shutil.rmtree(BUILD, ignore_errors=True)
    os.makedirs(BUILD)
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "-j", "2", "--Mdir", BUILD,
         "--top-module", "sar_logic_tb", "-o", "sar_logic_tb", *SOURCES],
        capture_output=True, text=True)
    with open(os.path.join(BUILD, "build.log"), "w") as log:
        log.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.stderr.write(build.stderr[-4000:])
        sys.exit("logic: the Verilator build failed")

    run = subprocess.run([os.path.join(BUILD, "sar_logic_tb")], capture_output=True, text=True)
    with open(os.path.join(BUILD, "run.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        sys.exit(f"logic: the bench stopped with exit status {run.returncode}")

    try:
        failed = digital.failed_checks(run.stdout)
    except digital.ReportError as error:
        sys.exit(f"logic: {error}")
    for line in failed[:20]:
        print(line)
    print(f"failures = {len(failed)}")


if __name__ == "__main__":
    main()
