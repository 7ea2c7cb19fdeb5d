#!/usr/bin/env python3
"""Extracted netlist with parallel fingers merged, for the loop runs."""
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
SUMMED = ("w", "ad", "as", "pd", "ps")


def parameters(fields):
    return {key.lower(): value for key, value in (field.split("=", 1) for field in fields)}


def merge(text):
    """Every group of fingers with the same nets, model and length becomes one device.

    The drawn arrays are two-finger units with dummies at the ends, so the extracted netlist
    holds about six times the schematic's transistors, which doubles the whole loop's time a
    step. A device whose four terminals sit on one net carries nothing and is dropped, and
    the wiring capacitors between the same two nets are added up.
    """
    header, footer, others = [], [], []
    devices = defaultdict(lambda: dict.fromkeys(SUMMED, 0.0))
    order = []
    capacitors = defaultdict(float)
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            (others if inside else header).append(line)
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = True
            header.append(line)
            continue
        if word == ".ends":
            inside = False
            footer.append(line)
            continue
        if word.startswith("x") and len(fields) > 5 and MOS.fullmatch(fields[5]):
            drain, gate, source, bulk, model = fields[1:6]
            values = parameters(fields[6:])
            unknown = set(values) - set(SUMMED) - {"l"}
            if unknown:
                raise SystemExit(f"cannot merge {fields[0]} with {sorted(unknown)}")
            if len({drain, gate, source, bulk}) == 1:
                continue
            key = (model, values["l"], gate, bulk, frozenset((drain, source)))
            if key not in devices:
                order.append((key, drain, source))
            group = devices[key]
            first_drain = next(d for k, d, _ in order if k == key)
            flipped = drain != first_drain
            group["w"] += float(values["w"])
            group["ad"] += float(values["as" if flipped else "ad"])
            group["as"] += float(values["ad" if flipped else "as"])
            group["pd"] += float(values["ps" if flipped else "pd"])
            group["ps"] += float(values["pd" if flipped else "ps"])
            continue
        if word.startswith("c") and len(fields) == 4:
            capacitors[frozenset(fields[1:3]) if fields[1] != fields[2] else None] += float(fields[3])
            continue
        if inside:
            others.append(line)
        else:
            header.append(line)
    if not order:
        raise SystemExit("no transistor in the extracted netlist")

    lines = header[:]
    for index, (key, drain, source) in enumerate(order):
        model, length, gate, bulk, _ = key
        group = devices[key]
        lines.append(f"X{index} {drain} {gate} {source} {bulk} {model} "
                     + " ".join(f"{name}={group[name]:.6g}" for name in SUMMED)
                     + f" l={length}")
    lines += others
    for index, (nets, value) in enumerate(sorted(
            ((nets, value) for nets, value in capacitors.items() if nets is not None),
            key=lambda item: sorted(item[0]))):
        first, second = sorted(nets)
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    lines += footer
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED.spice MERGED.spice")
    text = Path(sys.argv[1]).read_text()
    Path(sys.argv[2]).write_text(merge(text))


if __name__ == "__main__":
    main()
