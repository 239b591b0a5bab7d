from pathlib import Path

import pytest

from layout.bias import SLOTS, chains, segments
from layout.devices import read_netlist

NETLIST = Path(__file__).resolve().parent.parent / "spice/bias.spice"


def test_every_segment_enters_where_the_last_one_left():
    names, placed = segments(read_netlist(NETLIST))
    upper, lower = chains(read_netlist(NETLIST))
    for chain, start in ((upper, "VDD"), (lower, "VOCM")):
        node, side = start, 0 if start == "VDD" else 1
        for name in chain:
            ends = placed[name][0][:2]
            assert ends[side] == node
            node, side = ends[1 - side], 1 - side
    assert node == "VSS"


def test_slots_hold_each_half_and_dummies_at_the_ends():
    names, placed = segments(read_netlist(NETLIST))
    upper, lower = chains(read_netlist(NETLIST))
    assert names[0] == names[-1] == "dummy"
    assert placed["dummy"][0] == ("VSS", "VSS", "VSS")
    inner = names[1:-1]
    assert [("U" if name in upper else "L") for name in inner] == list(SLOTS)
    assert sorted(inner) == sorted(upper + lower)

    # the two segments at vocm stand side by side
    assert abs(inner.index(upper[-1]) - inner.index(lower[0])) == 1


def test_a_broken_divider_is_refused(tmp_path):
    text = NETLIST.read_text().replace("xrb4 bottom3 bottom4", "xrb4 bottom3 open")
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(ValueError, match="one chain"):
        chains(read_netlist(path))
