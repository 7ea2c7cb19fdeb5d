"""Dummy-node OTA: common-centroid bias mirrors, input pairs and cascodes in guard rings, Miller network below."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devices import Canvas, Row, cascode_row, high_po_resistor, mim_capacitor, mirror_row, pair_row, stack, trunks  # noqa: E402

PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]

# nfet bias mirror in 4 um units: xnb, xntail, xnbp, xnbc and xnout (40 units)
NBIAS = [["out"] * 5 + ["ibias", "tail_n"] + ["out"] * 5, ["out"] * 5 + ["bias_p", "cas_p"] + ["out"] * 5]
# pfet bias mirror in 2.5 um units: xpb, xptail, xpbc (4 units each) and the folding sources (6 each)
PBIAS = ["fold_l", "fold_r", "bias_p", "tail_p", "cas_n", "fold_l", "fold_r", "cas_n", "tail_p", "bias_p", "fold_r", "fold_l"]


def rows():
    # the two-row and four-row arrays are point-symmetric: each lower row is an upper one reversed
    return [
        Row("n", 1, 2, mirror_row(NBIAS[0], "vss", "ibias")),
        Row("n", 1, 2, mirror_row(NBIAS[1], "vss", "ibias")),
        Row("n", 1, 2, mirror_row(NBIAS[1][::-1], "vss", "ibias")),
        Row("n", 1, 2, mirror_row(NBIAS[0][::-1], "vss", "ibias")),
        # xncb
        Row("n", 2, 0.5, mirror_row(["cas_n"], "vss", "cas_n")),
        # xnsl and xnsr, ABBA in 3 um units
        Row("n", 1, 1.5, mirror_row(["sink_l", "sink_r", "sink_r", "sink_l"], "vss", "cas_l")),
        # xncl and xncr
        Row("n", 0.5, 1.5, cascode_row([("sink_l", "cas_l"), ("sink_r", "first"), ("sink_r", "first"), ("sink_l", "cas_l")], "cas_n", "vss")),
        # xnin and xnip, lvt
        Row("n", 0.5, 5, pair_row([("fold_l", "inn"), ("fold_r", "inp"), ("fold_r", "inp"), ("fold_l", "inn")], "tail_n", "vss"), lvt=True),
        # xpin and xpip
        Row("p", 0.5, 5, pair_row([("sink_l", "inn"), ("sink_r", "inp"), ("sink_r", "inp"), ("sink_l", "inn")], "tail_p", "vdd")),
        # xpcl and xpcr
        Row("p", 0.5, 2.5, cascode_row([("fold_l", "cas_l"), ("fold_r", "first"), ("fold_r", "first"), ("fold_l", "cas_l")], "cas_p", "vdd")),
        # xpcb
        Row("p", 2, 1, mirror_row(["cas_p"], "vdd", "cas_p")),
        Row("p", 1, 1.25, mirror_row(PBIAS, "vdd", "bias_p")),
        Row("p", 1, 1.25, mirror_row(PBIAS[::-1], "vdd", "bias_p")),
        # xpout
        Row("p", 0.25, 10, mirror_row(["out"] * 10, "vdd", "first")),
    ]


def main(path):
    canvas = Canvas("ota")
    buses, outlines, top = stack(canvas, rows(), y0=30.0)
    right = max(outline[2] for outline in outlines) + 1.5

    # Miller network under the rows: resistor on the left, 22 um capacitor beside it
    bottom, top_end = high_po_resistor(canvas, 1.5, 14.0, 1.41, 7.5)
    mim_capacitor(canvas, 5.0, 3.0, 22, 22)

    # comp: bottom plate tab to the resistor's top terminal
    canvas.box("met3", 3.2, 19.0, 5.0, 20.0)
    canvas.via2(3.2, 19.0, 4.0, 20.0)
    canvas.box("met2", top_end[0], 19.0, 4.0, 20.0)
    canvas.box("met2", top_end[0], top_end[1], top_end[2], 20.0)
    canvas.via1(top_end[0], top_end[1], top_end[2], top_end[3])

    # out: resistor's bottom terminal to its trunk on met2
    canvas.via1(bottom[0], bottom[1], bottom[2], bottom[3])
    buses.append(("out", bottom[0], 1.0, 2.0))
    canvas.box("met2", bottom[0], 1.0, bottom[2], bottom[3])

    # first: top plate out to its trunk on met4
    place, _ = trunks(canvas, buses, right, PORTS, extra=[("first", 12.0, 14.0)])
    t1, t2 = place["first"]
    canvas.box("met4", 26.5, 12.0, t2, 14.0)
    canvas.via3(t1, 12.0, t2, 14.0)
    canvas.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
