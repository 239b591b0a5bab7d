import pytest

from measure import common, spice
from measure.wrdata import DataError

CASE = spice.ROOT / "tests/cases/compose.sp"


def test_fixture_lines_follow_the_configured_cells(configured):
    header, netlist = configured
    spice.use_fixture("benches/mixer_fixture.inc")
    lines = spice.compose(CASE).splitlines()
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    leaves = [f".include {spice.ROOT / name}" for name in
              ("spice/lo_driver.spice", "spice/bias.spice", "build/extracted/ota.merged.spice")]
    assert [lines.index(line) for line in leaves] == [4, 5, 6]
    assert lines.index(f".include {spice.ROOT / 'spice/tia.spice'}") > 6


def test_no_fixture_leaves_the_deck_as_it_was(configured):
    lines = spice.compose(CASE).splitlines()
    assert not any("lo_driver" in line for line in lines)


def test_missing_fixture_fails(configured):
    with pytest.raises(DataError, match="missing"):
        spice.use_fixture("benches/nothing.inc")


@pytest.mark.parametrize("arguments", [["--fixture"], ["--fixture", "benches/nothing.inc"]])
def test_command_refuses_a_bad_fixture(configured, arguments):
    def never(folder):
        raise AssertionError("ran without its fixture")
    assert common.command(never, never, arguments) == 2


def test_command_takes_a_fixture_before_analyse(configured):
    seen = []

    def measure(folder):
        seen.append(list(spice.FIXTURES))
        return common.Figures()
    assert common.command(measure, None, ["--fixture", "benches/mixer_fixture.inc", "analyse"]) == 0
    assert seen == [[spice.ROOT / "benches/mixer_fixture.inc"]]
