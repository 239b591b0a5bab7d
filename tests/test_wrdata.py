from pathlib import Path

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import DataError

CASES = Path(__file__).parent / "cases"


def test_ngspice_ac_file_reads_as_complex():
    table = wrdata.read(CASES / "rc_ac.dat")
    assert table.names == ["t"]
    (ratio,) = table.take(1, complex_ok=True)
    assert np.iscomplexobj(ratio)

    # single-pole rc of 1 kOhm and 10 pF
    expected = 1 / (1 + 2j * np.pi * table.scale * 1e3 * 10e-12)
    assert np.allclose(ratio, expected, rtol=1e-6, atol=1e-9)


def test_ngspice_transient_file_reads_as_real():
    table = wrdata.read(CASES / "rc_tran.dat")
    assert table.names == ["v(in)", "v(out)"]
    source, output = table.take(2)
    assert table.scale[0] == 0 and np.all(np.diff(table.scale) > 0)
    assert source.max() == pytest.approx(1.0)
    assert 0 < output.max() < 1


def test_complex_vector_refused_where_real_expected():
    with pytest.raises(DataError, match="complex"):
        wrdata.read(CASES / "rc_ac.dat").take(1)


def test_wrong_vector_count_fails():
    with pytest.raises(DataError, match="expected 3"):
        wrdata.read(CASES / "rc_tran.dat").take(3)


GOOD = " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v(a)\n", "fewer than two"),
    (" time v(a)\n 0 1\n", "fewer than two"),
    (" 0 1\n 1e-9 2\n 2e-9 3\n", "no header"),
    (" time v(a)\n 0 1\n 1e-9 2 5\n 2e-9 3\n", "line 3 has 3 columns"),
    (" time v(a)\n 0 1\n 1e-9\n 2e-9 3\n", "line 3 has 1 columns"),
    (" time v(a)\n 0 1\n 1e-9 2.0.1\n 2e-9 3\n", "line 3 does not parse"),
    (" time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n", "line 3 holds nan"),
    (" time v(a)\n 0 1\n 1e-9 -inf\n 2e-9 3\n", "line 3 holds -inf"),
    (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not increase at line 4"),
    (" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n", "repeats at line 4 .write it with set numdgt=15."),
    (" time v(a)\n 0 1\n 1e-9 2\n\n 0 1\n 1e-9 2\n", "does not increase"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        wrdata.read(path)


def test_good_text_reads(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text(GOOD)
    table = wrdata.read(path)
    assert list(table.take(1)[0]) == [1, 2, 3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="missing"):
        wrdata.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("text, value", [("0.95\n", 0.95), ("vt = 9.5e-01\n", 0.95), (" 1.02 ", 1.02)])
def test_number_file(tmp_path, text, value):
    path = tmp_path / "turnon.txt"
    path.write_text(text)
    assert wrdata.read_number(path) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "0.9 1.0\n", "volts\n", "nan\n", "vt = \n"])
def test_bad_number_file_fails(tmp_path, text):
    path = tmp_path / "turnon.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        wrdata.read_number(path)


def test_ngspice_default_precision_repeats_times():
    with pytest.raises(DataError, match="repeats at line 5"):
        wrdata.read(CASES / "repeated_time.dat")
