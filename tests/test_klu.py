import pytest

from measure import klu
from measure.wrdata import DataError

HEADER = "row,where,value,unit,netlist\n"


def write(path, rows):
    path.write_text(HEADER + "".join(f'{name},"{where}",{value},{unit},layout\n' for name, where, value, unit in rows))
    return path


def test_same_rows_read_the_same(tmp_path):
    rows = [("conversion_gain", "tt", 24.2952, "dB"), ("power", "tt", 30.7048, "mW")]
    lines, moved = klu.compare(klu.read(write(tmp_path / "a.csv", rows)), klu.read(write(tmp_path / "b.csv", rows)))
    assert moved == 0
    assert all(line.endswith(": same") for line in lines)


@pytest.mark.parametrize("row, first, second, same", [
    ("conversion_gain", 24.300, 24.292, True), ("conversion_gain", 24.292, 24.304, False),
    ("cancellation", 25.96, 26.05, True), ("cancellation", 26.05, 25.90, False),
    ("power", 30.70, 30.72, True), ("power", 30.70, 30.74, False),
    ("downconversion", 77.0, 78.4, True), ("downconversion", 79.6, 77.9, False)])
def test_each_row_takes_its_own_tolerance_in_both_orders(tmp_path, row, first, second, same):
    unit = "dB" if row != "power" else "mW"
    lines, moved = klu.compare(klu.read(write(tmp_path / "a.csv", [(row, "tt", first, unit)])),
                               klu.read(write(tmp_path / "b.csv", [(row, "tt", second, unit)])))
    assert moved == (0 if same else 1)


def test_both_bounds_of_a_3_sigma_row_are_compared(tmp_path):
    where = "tt, 3sigma of 30 samples"
    first = [("downconversion_mismatch", where, 43.76, "dB"), ("downconversion_mismatch", where, 72.29, "dB")]
    second = [("downconversion_mismatch", where, 41.0, "dB"), ("downconversion_mismatch", where, 72.29, "dB")]
    lines, moved = klu.compare(klu.read(write(tmp_path / "a.csv", first)), klu.read(write(tmp_path / "b.csv", second)))
    assert moved == 1
    assert lines[0].startswith("downconversion_mismatch at tt, 3sigma of 30 samples, value 1: klu 43.7600")
    assert lines[0].endswith("moved") and lines[1].endswith("same")


def test_a_bound_read_by_one_solver_only_counts_as_moved(tmp_path):
    where = "tt, 3sigma of 30 samples"
    first = [("downconversion_mismatch", where, 43.76, "dB"), ("downconversion_mismatch", where, 72.29, "dB")]
    lines, moved = klu.compare(klu.read(write(tmp_path / "a.csv", first)), klu.read(write(tmp_path / "b.csv", first[:1])))
    assert moved == 1
    assert "value 2: read by one solver only" in lines[1]


def test_a_row_read_by_one_solver_only_counts_as_moved(tmp_path):
    lines, moved = klu.compare(klu.read(write(tmp_path / "a.csv", [("startup", "tt", 0.22, "us")])),
                               klu.read(write(tmp_path / "b.csv", [("startup", "ss_cold", 0.35, "us")])))
    assert moved == 2
    assert any("one solver only" in line for line in lines)


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "power,tt,about 30,mW,layout\n", "name,value\npower,30\n"])
def test_empty_or_garbled_table_fails(tmp_path, text):
    path = tmp_path / "a.csv"
    path.write_text(text)
    with pytest.raises(DataError):
        klu.read(path)
    assert klu.main([str(path), str(path)]) == 1


def test_missing_table_fails(tmp_path):
    assert klu.main([str(tmp_path / "a.csv"), str(tmp_path / "b.csv")]) == 1
    assert klu.main([str(tmp_path / "a.csv")]) == 2
