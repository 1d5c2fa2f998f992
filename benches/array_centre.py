#!/usr/bin/env python3
"""array_weights, after the deck: trim centre and spread of the rollover steps from the weights at every trim code."""

import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, ROOT)

from parsa import bench, measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("array_centre: SIGNOFF_DIR is not set")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            weights = bench.trim_weights(handle.read())
        spread = measure.trim_spread(weights)
    except (OSError, measure.MeasurementError) as error:
        raise SystemExit(f"array_centre: {error}")
    print(f"rollover_spread_lsb = {spread:.5f}")

    # A centre outside the trim range prints no figure, and a row that holds it then fails
    # for want of one. Exiting here would void the deck's own figures as well.
    try:
        print(f"trim_centre = {measure.trim_centre(weights):.4f}")
    except measure.MeasurementError as error:
        print(f"array_centre: no trim centre, {error}")


if __name__ == "__main__":
    main()
