import klayout.db as db
import pytest

from devices import LAYERS, read_netlist
from layout.mixer import PORTS, build, check

NETLIST = "spice/mixer.spice"


def pins(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = {}
    for shape in top.shapes(layout.layer(*LAYERS["m3txt"])).each():
        found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    return found


def test_the_schematic_fits_the_floorplan():
    check(read_netlist(NETLIST))


def test_a_column_with_two_lo_lines_is_refused():
    devs = read_netlist(NETLIST)
    nodes, model, params = devs["xs1n"]
    devs["xs1n"] = ([nodes[0], "LO2", *nodes[2:]], model, params)
    with pytest.raises(ValueError, match="lo line"):
        check(devs)


def test_a_missing_switch_is_refused():
    devs = read_netlist(NETLIST)
    del devs["xs3p"]
    with pytest.raises(ValueError, match="floorplan"):
        check(devs)


def test_one_pin_per_port_and_lo_pins_in_phase_order_on_the_bottom_edge(tmp_path):
    build(NETLIST, tmp_path / "mixer.gds")
    found = pins(tmp_path / "mixer.gds")
    assert sorted(found) == sorted(PORTS)
    lo = [found[f"LO{k}"] for k in range(4)]
    assert [x for x, _ in lo] == sorted(x for x, _ in lo)
    assert len({y for _, y in lo}) == 1
    assert lo[0][1] < min(y for name, (_, y) in found.items() if not name.startswith("LO"))
