import pytest

from layout.lo_driver import chain

INVERTER = "sky130_fd_pr__{}fet_01v8"


def stage(devs, k, net, out):
    devs[f"xn{k}"] = ([out, net, "VSS", "VSS"], INVERTER.format("n"), {"w": 1.0, "l": 0.15})
    devs[f"xp{k}"] = ([out, net, "VDD", "VDD"], INVERTER.format("p"), {"w": 2.0, "l": 0.15})


def test_stages_follow_the_wiring_not_the_file_order():
    devs = {}
    stage(devs, 3, "b", "LO")
    stage(devs, 1, "CK", "a")
    stage(devs, 2, "a", "b")
    assert chain(devs, "CK", "LO") == [("CK", "a", "xn1", "xp1"), ("a", "b", "xn2", "xp2"),
                                       ("b", "LO", "xn3", "xp3")]


def test_a_stage_without_its_pmos_fails():
    devs = {}
    stage(devs, 1, "CK", "a")
    stage(devs, 2, "a", "LO")
    del devs["xp2"]
    with pytest.raises(ValueError, match="exactly one inverter"):
        chain(devs, "CK", "LO")


def test_two_nmos_on_one_input_fail():
    devs = {}
    stage(devs, 1, "CK", "LO")
    devs["xn9"] = (["LO", "CK", "VSS", "VSS"], INVERTER.format("n"), {"w": 1.0, "l": 0.15})
    with pytest.raises(ValueError, match="exactly one inverter"):
        chain(devs, "CK", "LO")


def test_split_outputs_fail():
    devs = {}
    stage(devs, 1, "CK", "a")
    devs["xp1"][0][0] = "b"
    with pytest.raises(ValueError, match="no common output"):
        chain(devs, "CK", "LO")


def test_a_device_off_the_chain_fails():
    devs = {}
    stage(devs, 1, "CK", "LO")
    stage(devs, 2, "x", "y")
    with pytest.raises(ValueError, match="not in the chain: xn2 xp2"):
        chain(devs, "CK", "LO")


def test_a_loop_fails():
    devs = {}
    stage(devs, 1, "CK", "a")
    stage(devs, 2, "a", "b")
    stage(devs, 3, "b", "a")
    with pytest.raises(ValueError, match="loops back to a"):
        chain(devs, "CK", "LO")
