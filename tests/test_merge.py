import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_fingers.spice"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_merge_and_dummies_drop():
    merged = devices(merge.merge(CASE.read_text()))
    mirror = [d for d in merged if d[1:4] == ["out", "in", "vss"] and d[-1] == "l=1"]
    assert len(mirror) == 1
    values = dict(field.split("=") for field in mirror[0][6:])
    # the flipped finger's source area belongs to the merged drain
    assert float(values["w"]) == pytest.approx(4)
    assert float(values["ad"]) == pytest.approx(1.0)
    assert float(values["as"]) == pytest.approx(0.6)
    assert float(values["pd"]) == pytest.approx(6)
    # the shorter device, the diode and the resistor stay, the all-vss dummy goes
    assert any(d[-1] == "l=0.5" for d in merged)
    assert any(d[1:4] == ["in", "in", "vss"] for d in merged)
    assert any("res_high_po" in " ".join(d) for d in merged)
    assert not any(d[1:5] == ["vss"] * 4 for d in merged)
    assert len(merged) == 4


def test_capacitors_kept():
    text = merge.merge(CASE.read_text())
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert sum(float(c[3]) for c in caps) == pytest.approx(3e-15)


def test_unknown_parameter_and_empty_netlist_fail():
    with pytest.raises(SystemExit):
        merge.merge(CASE.read_text().replace("w=2 l=1\nX1", "w=2 l=1 m=2\nX1", 1))
    with pytest.raises(SystemExit):
        merge.merge(".subckt empty a b\nCw0 a b 1e-15\n.ends empty\n")
