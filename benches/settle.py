#!/usr/bin/env python3
"""Settling of the whole loop on transistors with both filter nodes 60 mV from lock (benches settle
and lock)."""
import argparse
import os
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_run  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--channel", type=float,
                        default=float(os.environ.get("SIGNOFF_CHANNEL", 2444)),
                        help="channel in MHz")
    parser.add_argument("--max-step", default=loop_run.MAX_STEP,
                        help="transient step limit of every whole-loop run, such as 4p")
    args = parser.parse_args()
    channel = args.channel * 1e6
    if round(channel) not in {round(c) for c in loop_run.CHANNELS}:
        raise SystemExit(f"{args.channel} MHz is not a Chortune channel")

    corner = loop_run.Corner.from_environment()
    corner.max_step = args.max_step
    started = time.time()
    figures, _ = loop_run.settle(corner, channel)
    figures["run_min"] = (time.time() - started) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
