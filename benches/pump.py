#!/usr/bin/env python3
"""Pump gain near lock from the two passes of benches/pump.sp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise SystemExit("SIGNOFF_VDD is not set: run this bench through signoff") from None
    try:
        figures = measure.pump_gain(folder, vdd)
    except (measure.MeasureError, OSError, ValueError) as error:
        raise SystemExit(f"pump: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
