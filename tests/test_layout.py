import pytest

from layout.merge import merge, number
from layout.ota import QUIET, shielded

FINGERS = """\
* ota, extracted by Magic
.subckt ota A B
X0 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.5
X1 s g d b sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=2 l=0.5
X2 d g s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X3 d h s b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X4 a b VSS sky130_fd_pr__res_high_po_0p35 l=22
C0 d VSS 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text if line.startswith("Xm")]


def test_parallel_fingers_join_with_their_areas_swapped_into_place():
    out = merge(FINGERS.splitlines(True))
    joined = [f for f in devices(out) if f[2] == "g" and "l=0.5" in f]
    assert len(joined) == 1
    params = dict(p.split("=") for p in joined[0][6:])
    assert joined[0][1:4] == ["d", "g", "s"]
    assert float(params["w"]) == pytest.approx(4)
    assert params["nf"] == "2"
    assert float(params["ad"]) == pytest.approx(1 + 5)
    assert float(params["as"]) == pytest.approx(2 + 3)
    assert float(params["pd"]) == pytest.approx(4 + 12)
    assert float(params["ps"]) == pytest.approx(6 + 8)


def test_other_lengths_gates_and_elements_stay_apart():
    out = merge(FINGERS.splitlines(True))
    assert len(devices(out)) == 3
    assert "X4 a b VSS sky130_fd_pr__res_high_po_0p35 l=22" in out
    assert "C0 d VSS 1.5f" in out
    assert out[-1] == ".ends"


def test_spice_suffixes():
    assert number("1.0041k") == pytest.approx(1004.1)
    assert number("2.5f") == pytest.approx(2.5e-15)
    assert number("3meg") == pytest.approx(3e6)
    assert number("0.29") == pytest.approx(0.29)


def test_signal_tracks_never_touch():
    seq = shielded(["o1p", "o1n", "o2p", "VDD", "OUTP"])
    for left, right in zip(seq, seq[1:]):
        assert left in QUIET or right in QUIET
    assert sorted(n for n in seq if n != "VSS") == sorted(["o1p", "o1n", "o2p", "VDD", "OUTP"])
