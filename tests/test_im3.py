import numpy as np
import pytest

from measure import im3
from measure.wrdata import DataError

START = 4e-6


def record(tones=(0.25, 0.25), products=(None, None), span=1e-6, seed=7, extra=None, even=((-80, 8e6),)):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.4e-9, 1.6e-9, 4000)
    time = START + np.concatenate(([0], np.cumsum(steps)))
    time = np.append(time[time < START + span], START + span)
    vout = 0.01 + sum(amplitude * np.cos(2 * np.pi * hz * time + phase)
                      for amplitude, hz, phase in zip(tones, (3e6, 5e6), (0.3, 1.1)))
    for level_dbc, hz, phase in zip(products, (1e6, 7e6), (2.0, 0.5)):
        if level_dbc is not None:
            vout = vout + min(tones) * 10 ** (level_dbc / 20) * np.cos(2 * np.pi * hz * time + phase)

    for level_dbc, hz in even:
        vout = vout + min(tones) * 10 ** (level_dbc / 20) * np.cos(2 * np.pi * hz * time + 0.7)

    # a fifth-order product that must not count
    vout = vout + 1e-3 * np.cos(2 * np.pi * 9e6 * time)
    if extra is not None:
        vout = vout + extra(time - START)
    return time, vout


def cubic_pair(peak=0.25, products=(-62, -57), extra=None, half_extra=None, even=((-80, 8e6),)):
    full = record(tones=(peak, peak), products=products, extra=extra, even=even)
    half = record(tones=(peak / 2, peak / 2), products=tuple(level - 12 for level in products),
                  extra=half_extra, even=tuple((level - 6, hz) for level, hz in even))
    return full, half


def write_case(folder, write_table, name, pair):
    write_table(folder / f"{name}.dat", ["time", "vout"], pair[0])
    write_table(folder / f"{name}_half.dat", ["time", "vout"], pair[1])


def write_all(folder, write_table, **overrides):
    levels = {"im3": (0.25, (-62, -57)), "im3_120": (0.25, (-49, -52)), "im3_120_300": (0.3, (-70, -66)),
              "im3_120_opt": (im3.optimum_peak(), (-75, -78))}
    for name, (peak, products) in levels.items():
        write_case(folder, write_table, name, overrides.get(name) or cubic_pair(peak, products))


@pytest.mark.parametrize("products, expected", [((-55, -65), -55), ((-66, -58), -58)])
def test_larger_product_is_taken(products, expected):
    level, tone, _ = im3.analyse(*record(products=products), 0.25)
    assert level == pytest.approx(expected, abs=0.05)
    assert 1e3 * tone == pytest.approx(250, abs=0.1)


@pytest.mark.parametrize("tones", [(0.27, 0.24), (0.24, 0.27)])
def test_smaller_tone_is_the_reference(tones):
    level, tone, _ = im3.analyse(*record(tones=tones, products=(-60, -70)), 0.25)
    assert 1e3 * tone == pytest.approx(240, abs=0.1)
    assert level == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("tones", [(0.2, 0.25), (0.25, 0.29)])
def test_tone_off_level_fails(tones):
    with pytest.raises(DataError, match="more than 1 dB"):
        im3.analyse(*record(tones=tones, products=(-60, -70)), 0.25)


def test_script_reads_every_case(tmp_path, write_table, run_measure):
    write_all(tmp_path, write_table)
    run = run_measure("im3", tmp_path)
    assert run.code == 0, run.stderr
    assert set(run.figures) == {"im3_dbc", "tone_mv", "im3_slope_db"}
    assert run.figures["im3_dbc"] == pytest.approx(-57, abs=0.05)
    assert run.figures["im3_slope_db"] == pytest.approx(12, abs=0.1)
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 0, run.stderr
    assert "im3_dbc" not in run.figures
    assert run.figures["im3_120_dbc"] == pytest.approx(-49, abs=0.05)
    assert run.figures["im3_120_300_dbc"] == pytest.approx(-66, abs=0.05)
    assert run.figures["tone_120_300_mv"] == pytest.approx(300, abs=0.1)
    assert run.figures["im3_120_opt_dbc"] == pytest.approx(-75, abs=0.05)
    assert run.figures["even_120_opt_dbc"] == pytest.approx(-80, abs=0.05)
    assert run.figures["even_120_opt_slope_db"] == pytest.approx(6, abs=0.1)
    assert "even_dbc" not in run.figures
    for suffix in ("_120", "_120_300", "_120_opt"):
        assert run.figures[f"im3{suffix}_slope_db"] == pytest.approx(12, abs=0.1)


@pytest.mark.parametrize("even, expected", [(((-74, 2e6), (-79, 10e6)), -74), (((-81, 6e6), (-73, 10e6)), -73)])
def test_largest_even_product_is_taken(tmp_path, write_table, run_measure, even, expected):
    write_all(tmp_path, write_table, im3_120_opt=cubic_pair(im3.optimum_peak(), (-75, -78), even=even))
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 0, run.stderr
    assert run.figures["even_120_opt_dbc"] == pytest.approx(expected, abs=0.05)


def test_even_product_that_does_not_scale_fails(tmp_path, write_table, run_measure):
    # a fixed 6 MHz line, as from a harmonic of the bench itself, keeps its
    # absolute size when the tones fall, so it rises against them
    peak = im3.optimum_peak()
    fixed = (record(tones=(peak, peak), products=(-75, -78), even=((-70, 6e6),)),
             record(tones=(peak / 2, peak / 2), products=(-87, -90), even=((-64, 6e6),)))
    write_all(tmp_path, write_table, im3_120_opt=fixed)
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 1
    assert "even_120_opt_dbc" not in run.figures
    assert "not second-order" in run.stderr
    assert run.figures["im3_120_opt_dbc"] == pytest.approx(-75, abs=0.05)


def test_missing_optimum_level_fails(tmp_path):
    deck = tmp_path / "tia_im3.inc"
    deck.write_text("* tia two-tone bench\n.control\nlet k = 0\n.endc\n")
    with pytest.raises(DataError, match="popt"):
        im3.optimum_peak(deck)


def test_distortion_free_record_fails(tmp_path, write_table, run_measure):
    clean = (record(), record(tones=(0.125, 0.125)))
    write_all(tmp_path, write_table, im3=clean)
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert "im3_dbc" not in run.figures
    assert "not third-order" in run.stderr
    assert run_measure("im3", tmp_path, "120").figures["im3_120_dbc"] == pytest.approx(-49, abs=0.05)


@pytest.mark.parametrize("scales_with_tones", [True, False])
def test_decaying_exponential_is_not_im3(tmp_path, write_table, run_measure, scales_with_tones):
    def step(height):
        return lambda t: height * np.exp(-t / 1.2e-6)

    settling = (record(extra=step(0.02)), record(tones=(0.125, 0.125), extra=step(0.01 if scales_with_tones else 0.02)))
    write_all(tmp_path, write_table, im3=settling)
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert "im3_dbc" not in run.figures
    assert run.figures["im3_slope_db"] < 7


def test_linear_ramp_is_not_im3(tmp_path, write_table, run_measure):
    def ramp(t):
        return 2e3 * t

    drifting = (record(extra=ramp), record(tones=(0.125, 0.125), extra=ramp))
    write_all(tmp_path, write_table, im3_120=drifting)
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 1
    assert "im3_120_dbc" not in run.figures
    assert "not third-order" in run.stderr


def test_exponential_under_real_products_still_reads(tmp_path, write_table, run_measure):
    def step(height):
        return lambda t: height * np.exp(-t / 0.05e-6)

    write_all(tmp_path, write_table, im3=cubic_pair(0.25, (-50, -55), extra=step(3e-4), half_extra=step(1.5e-4)))
    run = run_measure("im3", tmp_path)
    assert run.code == 0, run.stderr
    assert run.figures["im3_dbc"] == pytest.approx(-50, abs=0.4)


@pytest.mark.parametrize("span", [1.2e-6, 0.9e-6, 1e-6 + 5e-9])
def test_wrong_window_fails(tmp_path, write_table, run_measure, span):
    full = record(span=span, products=(-60, -60))
    write_all(tmp_path, write_table, im3=(full, record(tones=(0.125, 0.125), products=(-72, -72))))
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert "im3_dbc" not in run.figures
    assert "coherent window" in run.stderr


def test_missing_file_fails(tmp_path, run_measure):
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert run.figures == {}
    assert "missing" in run.stderr


def test_missing_half_level_fails(tmp_path, write_table, run_measure):
    write_all(tmp_path, write_table)
    (tmp_path / "im3_120_300_half.dat").unlink()
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 1
    assert "im3_120_300_dbc" not in run.figures
    assert "im3_120_300_half.dat" in run.stderr
    assert run.figures["im3_120_dbc"] == pytest.approx(-49, abs=0.05)
    assert run_measure("im3", tmp_path).figures["im3_dbc"] == pytest.approx(-57, abs=0.05)


def test_garbled_file_fails(tmp_path, write_table, run_measure):
    write_all(tmp_path, write_table)
    time, vout = record(products=(-60, -60))
    vout[100] = np.nan
    write_table(tmp_path / "im3.dat", ["time", "vout"], (time, vout))
    run = run_measure("im3", tmp_path)
    assert run.code == 1
    assert "im3_dbc" not in run.figures
    assert "nan" in run.stderr


def test_extra_column_fails(tmp_path, write_table, run_measure):
    write_all(tmp_path, write_table)
    time, vout = record(products=(-60, -60))
    write_table(tmp_path / "im3_120.dat", ["time", "vout", "vin"], (time, vout, vout))
    run = run_measure("im3", tmp_path, "120")
    assert run.code == 1
    assert "im3_120_dbc" not in run.figures


def test_headroom_deck_drives_the_same_optimum_level():
    deck = im3.DECK.parent / "tia_ac.sp"
    assert im3.optimum_peak(deck) == im3.optimum_peak()


def test_unknown_drive_is_refused(tmp_path, write_table, run_measure):
    write_all(tmp_path, write_table)
    run = run_measure("im3", tmp_path, "250")
    assert run.code == 2
    assert run.figures == {}


def test_both_decks_take_their_own_cases_from_one_body():
    text = {name: (im3.DECK.parent / name).read_text() for name in ("tia_im3.sp", "tia_im3_120.sp")}
    assert ".param first_case = 0\n.param last_case = 1" in text["tia_im3.sp"]
    assert ".param first_case = 2\n.param last_case = 7" in text["tia_im3_120.sp"]
    assert all(".include benches/tia_im3.inc" in deck for deck in text.values())
