import pytest

from measure import headroom


def block(entries):
    width = 22
    entries = [entry if len(entry) == 5 else entry + ("1e-4",) for entry in entries]
    devices = "".join(f"{('m.' + entry[0] + '.msky')[:21]:>{width}}" for entry in entries)
    models = "".join(f"{(entry[0] + ':' + entry[1])[:21]:>{width}}" for entry in entries)
    vds, vdsat, current = ("".join(f"{entry[column]:>{width}}" for entry in entries) for column in (2, 3, 4))
    return (" BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
            f"     device{devices}\n      model{models}\n        vds{vds}\n      vdsat{vdsat}\n"
            f"         id{current}\n\n")


def write(path, *blocks):
    path.write_text("".join(block(entries) for entries in blocks))
    return path


TAIL = ("xdut.xota.xm1t", "pshort", "-0.41", "-0.29")
PAIR = ("xdut.xota.xm1p", "plowvt", "-0.55", "-0.12")
SINK = ("xdut.xota.xmck", "nshort", "0.66", "0.24")
BIAS = ("xbias.xnpi1", "nshort", "0.30", "0.25")
CALM = ("xdut.xota.xm3pp", "pshort", "-0.90", "-0.15")
SQUEEZED = ("xdut.xota.xm3nn", "nlowvt", "0.24", "0.16")


@pytest.mark.parametrize("order", [(TAIL, PAIR, SINK), (SINK, PAIR, TAIL)])
def test_worst_device_is_taken(tmp_path, run_measure, order):
    write(tmp_path / "show.txt", order[:2], order[2:] + (BIAS,))
    write(tmp_path / "show_peak.txt", [CALM])
    run = run_measure("headroom", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["vds_margin_v"] == pytest.approx(0.12, abs=1e-6)
    assert "xm1t" in run.stderr


def test_devices_outside_the_ota_are_left_out(tmp_path):
    write(tmp_path / "show.txt", [BIAS, PAIR])
    write(tmp_path / "show_peak.txt", [CALM])
    figures = headroom.measure(tmp_path)
    assert figures.values["vds_margin_v"] == pytest.approx(0.43, abs=1e-6)


def test_device_in_triode_reads_negative(tmp_path):
    write(tmp_path / "show.txt", [PAIR, ("xdut.xota.xm2p", "nlowvt", "0.05", "0.11")])
    write(tmp_path / "show_peak.txt", [CALM])
    figures = headroom.measure(tmp_path)
    assert figures.values["vds_margin_v"] == pytest.approx(-0.06, abs=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_idle_dummy_is_left_out(tmp_path, order):
    dummy = ("xdut.xota.x17", "plowvt", "0", "-0.12", "2e-15")
    entries = [PAIR, dummy]
    write(tmp_path / "show.txt", [entries[order[0]], entries[order[1]]])
    write(tmp_path / "show_peak.txt", [CALM])
    figures = headroom.measure(tmp_path)
    assert figures.values["vds_margin_v"] == pytest.approx(0.43, abs=1e-6)


def test_every_device_idle_fails(tmp_path, run_measure):
    write(tmp_path / "show.txt", [("xdut.xota.x3", "nshort", "0", "0.2", "0")])
    write(tmp_path / "show_peak.txt", [CALM])
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert "idle" in run.stderr


def test_missing_file_fails(tmp_path, run_measure):
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "missing" in run.stderr


def test_garbled_value_fails(tmp_path, run_measure):
    write(tmp_path / "show.txt", [PAIR, ("xdut.xota.xm2p", "nlowvt", "0.3x", "0.11")])
    write(tmp_path / "show_peak.txt", [CALM])
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert run.figures == {}


def test_truncated_block_fails(tmp_path, run_measure):
    text = block([PAIR, TAIL]).replace("         id", "      other")
    (tmp_path / "show.txt").write_text(text)
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert "lacks id" in run.stderr


def test_no_ota_device_fails(tmp_path, run_measure):
    write(tmp_path / "show.txt", [BIAS])
    write(tmp_path / "show_peak.txt", [CALM])
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert run.figures == {}


@pytest.mark.parametrize("peak, expected, rest_worst", [([SQUEEZED, CALM], 0.08, False), ([CALM], 0.43, True)])
def test_lower_of_rest_and_peak_is_taken(tmp_path, run_measure, peak, expected, rest_worst):
    write(tmp_path / "show.txt", [PAIR, CALM])
    write(tmp_path / "show_peak.txt", peak)
    run = run_measure("headroom", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["vds_margin_v"] == pytest.approx(expected, abs=1e-6)
    assert run.figures["vds_margin_rest_v"] == pytest.approx(0.43, abs=1e-6)
    assert (run.figures["vds_margin_peak_v"] > run.figures["vds_margin_rest_v"]) == rest_worst


def test_missing_peak_file_fails(tmp_path, run_measure):
    write(tmp_path / "show.txt", [PAIR, CALM])
    run = run_measure("headroom", tmp_path)
    assert run.code == 1
    assert "vds_margin_v" not in run.figures
    assert "show_peak.txt" in run.stderr
