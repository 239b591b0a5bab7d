import numpy as np
import pytest

from measure import sndr
from measure.wrdata import DataError

PERIOD = 1 / 102.4e6
COUNT = 32768


def record(tones=(0.3, 0.28), product=None, noise_rms=0.0, seed=5):
    time = np.arange(COUNT) * PERIOD
    values = 0.1 + tones[0] * np.cos(2 * np.pi * 3e6 * time + 0.2) + tones[1] * np.cos(2 * np.pi * 5e6 * time)
    if product is not None:
        hz, amplitude = product
        values = values + amplitude * np.cos(2 * np.pi * hz * time + 1.0)
    if noise_rms:
        # white noise whose in-band share is known
        values = values + np.random.default_rng(seed).normal(0, noise_rms, COUNT)
    return values


def test_tones_products_and_noise_are_split():
    parts = sndr.split(record(product=(7e6, 3e-4)), PERIOD)
    assert parts["tones"] == pytest.approx([0.3, 0.28], rel=1e-9)
    assert parts["signal"] == pytest.approx((0.3 ** 2 + 0.28 ** 2) / 2, rel=1e-9)
    assert parts["distortion"] == pytest.approx(3e-4 ** 2 / 2, rel=1e-6)
    assert parts["noise"] < 1e-20


@pytest.mark.parametrize("hz, counted", [(1e6, True), (2e6, True), (10e6, True), (11e6, False), (0.05e6, False)])
def test_only_in_band_products_count(hz, counted):
    parts = sndr.split(record(product=(hz, 1e-3)), PERIOD)
    assert (parts["distortion"] > 1e-8) is counted


def test_noise_in_band_share():
    rms = 1e-3
    parts = sndr.split(record(noise_rms=rms), PERIOD)
    share = (1e7 - 1e5) / (0.5 / PERIOD)
    assert parts["noise"] == pytest.approx(rms ** 2 * share, rel=0.05)
    assert sndr.ratio_db(parts) == pytest.approx(10 * np.log10(parts["signal"] / (rms ** 2 * share)), abs=0.25)


def test_noise_and_distortion_both_lower_the_ratio():
    clean = sndr.ratio_db(sndr.split(record(noise_rms=1e-4), PERIOD))
    both = sndr.ratio_db(sndr.split(record(noise_rms=1e-4, product=(1e6, 2e-4)), PERIOD))
    assert both < clean - 1


def test_record_off_the_tone_bins_fails():
    with pytest.raises(DataError, match="not on a bin"):
        sndr.split(record()[:30000], PERIOD)


def test_thesis_formula():
    # a3 = -0.0024 per V^2 puts the intercept at 23.6 V peak; with 224 uV of noise
    intercept = np.sqrt(4 / (3 * 0.0024))
    expected = 2 / 3 * 10 * np.log10(intercept ** 2 / 2 / 224e-6 ** 2)
    assert sndr.thesis(-0.0024, 224e-6) == pytest.approx(expected)
    assert sndr.thesis(-0.0048, 224e-6) == pytest.approx(expected - 2 / 3 * 10 * np.log10(2))


def test_record_reading(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("\n".join(f"{value:.15e}" for value in record()[:100]) + "\n")
    assert len(sndr.read_record(path, 100)) == 100
    with pytest.raises(DataError, match="expected 200"):
        sndr.read_record(path, 200)
    path.write_text("1.0\nnan\n")
    with pytest.raises(DataError, match="not finite"):
        sndr.read_record(path, 2)
    path.write_text("1.0\nabc\n")
    with pytest.raises(DataError):
        sndr.read_record(path, 2)
    with pytest.raises(DataError):
        sndr.read_record(tmp_path / "missing.txt", 2)
