"""Charge pump core: common-centroid mirrors and steering pairs in guard rings, routed to met3 trunks."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Canvas, Row, cascode_row, mirror_row, pair_row, stack, trunks  # noqa: E402

PORTS = ["up", "upb", "dn", "dnb", "out", "dummy", "ibias", "vdd", "vss"]

# up source and down reference, xpup (tail_p) and xpdn (ref_s) in 20 um units
UP_DOWN = ["tail_p", "ref_s"] * 5


def rows():
    return [
        # xn0 and xn1, ABBA in 5 um units
        Row("n", 2, 2.5, mirror_row(["ibias", "ref_p", "ref_p", "ibias"], "vss", "ibias")),
        # xnd and xndn, ABBA ABBA in 15 um units
        Row("n", 2, 7.5, mirror_row(["mirror_d", "mirror_o", "mirror_o", "mirror_d"] * 2, "vss", "ref_n")),
        # xndc and xndcn, ABBA three times in 25 um units
        Row("n", 0.5, 12.5, cascode_row([("mirror_d", "ref_n"), ("mirror_o", "tail_n"), ("mirror_o", "tail_n"), ("mirror_d", "ref_n")] * 3,
                                        "ref_n", "vss"), lvt=True),
        # xnso and xnsd, ABBA in 5 um units
        Row("n", 0.15, 2.5, pair_row([("out", "dn"), ("dummy", "dnb"), ("dummy", "dnb"), ("out", "dn")], "tail_n", "vss"), strip=0.36),
        # xpso and xpsd, ABBA in 15 um units
        Row("p", 0.15, 7.5, pair_row([("out", "upb"), ("dummy", "up"), ("dummy", "up"), ("out", "upb")], "tail_p", "vdd"), strip=0.36),
        # xprep
        Row("p", 0.15, 7.5, mirror_row(["ref_n", "ref_n"], "ref_s", "vss", "vdd"), strip=0.36),
        # pfet mirror in three rows: the outer rows are point-symmetric, xp0 in the middle
        Row("p", 1, 10, mirror_row(UP_DOWN[::-1], "vdd", "ref_p")),
        Row("p", 1, 8, mirror_row(["ref_p", "ref_p"], "vdd", "ref_p")),
        Row("p", 1, 10, mirror_row(UP_DOWN, "vdd", "ref_p")),
    ]


def main(path):
    canvas = Canvas("cp_core")
    buses, outlines, top = stack(canvas, rows())
    right = max(outline[2] for outline in outlines) + 1.5
    trunks(canvas, buses, right, PORTS)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
