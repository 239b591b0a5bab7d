import numpy as np
import pytest

from measure import blocks, chain, model
from measure.common import Figures
from measure.wrdata import DataError


def test_input_network_from_the_tia_impedance():
    frequency = np.logspace(5, 9.7, 190)
    omega = 2 * np.pi * frequency
    lossy_cap = 1 / (1j * omega * 4.3e-12 + 1 / 150)
    lossy_coil = 2.0 + 1j * omega * 100e-9
    impedance = np.where(frequency > 1e8, lossy_cap, lossy_coil)
    network = blocks.input_network(frequency, impedance)
    assert network["cin"] == pytest.approx(4.3e-12, rel=1e-9)
    assert network["rin"] == pytest.approx(150, rel=1e-9)
    assert network["rvg"] == pytest.approx(2.0, rel=1e-9)
    assert network["lvg"] == pytest.approx(100e-9, rel=1e-9)


def test_input_network_refuses_a_wrong_sign():
    frequency = np.logspace(5, 9.7, 190)
    impedance = np.full(frequency.shape, 2.0 - 5j)
    with pytest.raises(DataError, match="5 MHz"):
        blocks.input_network(frequency, np.where(frequency > 1e8, 1 / (1j * 2 * np.pi * frequency * 4e-12 + 1e-2),
                                                 impedance))


def test_input_network_needs_its_frequencies():
    with pytest.raises(DataError, match="no point"):
        blocks.input_network(np.logspace(5, 7, 20), np.ones(20, dtype=complex))


@pytest.mark.parametrize("conductance", [3.4e-3, 6.8e-3])
def test_conversion_is_baseband_current_over_rf_emf(tmp_path, write_table, conductance):
    generator = np.random.default_rng(4)
    time = np.cumsum(generator.uniform(2e-12, 5e-12, 90000))
    time = time[time < 0.3e-6]
    emf = 6e-3 * np.sin(2 * np.pi * 905e6 * time + 0.3)
    current = conductance * 6e-3 * np.cos(2 * np.pi * 5e6 * time) + 1e-4 * np.cos(2 * np.pi * 1.8e9 * time)
    write_table(tmp_path / "mixer.dat", ["time", "ibb", "vemf"], [time, current, emf])
    assert blocks.conversion(tmp_path) == pytest.approx(conductance, rel=1e-3)


def test_conversion_needs_the_whole_window(tmp_path, write_table):
    time = np.linspace(0.2e-6, 0.3e-6, 40000)
    write_table(tmp_path / "mixer.dat", ["time", "ibb", "vemf"], [time, np.cos(time), np.sin(time)])
    with pytest.raises(DataError, match="needs the last 0.2 us"):
        blocks.conversion(tmp_path)


def chain_record(cube, tone=0.25):
    time = 1e-6 + np.linspace(0, 2e-6, 40001)
    x = tone * (np.cos(2 * np.pi * 3e6 * time) + np.cos(2 * np.pi * 5e6 * time))
    return time, x + cube * x ** 3


@pytest.mark.parametrize("cube", [-2.4e-3, -4.8e-3, 2.4e-3])
def test_chain_cubic_coefficient(cube):
    figures = Figures()
    chain.analyse(*chain_record(cube), figures)
    assert figures.values["cube_per_v2"] == pytest.approx(abs(cube), rel=1e-2)
    assert figures.values["im3_dbc"] == pytest.approx(20 * np.log10(0.75 * abs(cube) * 0.25 ** 2), abs=0.05)
    assert figures.values["tone_mv"] == pytest.approx(250, rel=1e-2)


def test_chain_missing_record_fails(tmp_path):
    figures = chain.measure(tmp_path)
    assert not figures.ok and "missing" in figures.problems[0]


def stepped_record(tail):
    time = np.linspace(4e-6, 6e-6, 2001)
    x = 0.075 * (np.cos(2 * np.pi * 3e6 * time + 0.4) + np.cos(2 * np.pi * 5e6 * time - 0.9))
    product = 1e-6 * np.cos(2 * np.pi * 1e6 * time + 1.1) - 2e-6 * np.cos(2 * np.pi * 7e6 * time)
    return time, -0.09 + x + product + tail * np.exp(-(time - 4e-6) / 1.5e-6)


@pytest.mark.parametrize("tail", [0.0, 8e-6, -1.5e-5])
def test_step_phasors_take_out_a_settling_tail(tail):
    # the tail alone would read larger than the product in the 1 MHz bin of an fft
    time = np.linspace(4e-6, 5e-6, 4097)[:-1]
    leak = 2 * abs(np.fft.fft(tail * np.exp(-(time - 4e-6) / 1.5e-6))[1]) / len(time)
    assert leak > 1e-6 or tail == 0

    found = blocks.phasors(*stepped_record(tail), [0.0, 1e6, 3e6, 7e6])
    assert abs(found[3e6]) == pytest.approx(0.075, rel=1e-6)
    assert found[1e6] == pytest.approx(1e-6 * np.exp(1.1j), abs=1e-8)
    assert found[7e6] == pytest.approx(-2e-6, abs=1e-8)
    assert found[0.0].real == pytest.approx(-0.09, abs=0.3 * abs(tail) + 1e-9)


def test_step_phasors_refuse_a_short_record_and_a_high_harmonic():
    time, values = stepped_record(0.0)
    with pytest.raises(DataError, match="needs the last"):
        blocks.phasors(time[1000:], values[1000:], [3e6])
    with pytest.raises(DataError, match="harmonic"):
        blocks.phasors(time, values, [(blocks.HARMONICS + 1) * 1e6])


def test_stepped_deck_runs_every_listed_level():
    deck = (blocks.ROOT / "benches/model/tia_steps.sp").read_text()
    levels = [line.split()[2:] for line in deck.splitlines() if line.strip().startswith("foreach peak")]
    assert levels == [list(blocks.STEP_PEAKS)]


@pytest.mark.parametrize("chain_levels, model_levels, worst", [({"": -70.0, "_half": -82.0}, {"": -71.5, "_half": -82.5}, 1.5),
                                                               ({"": -70.0, "_half": -82.0}, {"": -70.5, "_half": -80.4}, 1.6)])
def test_chain_agreement_takes_the_worse_level(chain_levels, model_levels, worst):
    figures = Figures()
    chain.compare(chain_levels, model_levels, figures)
    assert figures.values["agreement_db"] == pytest.approx(worst, abs=1e-9)
    assert figures.values["third_slope_db"] == pytest.approx(12.0, abs=1e-9)
    assert figures.values["third_error_db"] == pytest.approx(model_levels[""] - chain_levels[""], abs=1e-9)


@pytest.mark.parametrize("model_levels", [{"": -67.5, "_half": -82.0}, {"": -70.0, "_half": -84.5}])
def test_chain_disagreement_fails(model_levels):
    figures = Figures()
    chain.compare({"": -70.0, "_half": -82.0}, model_levels, figures)
    assert "agreement_db" not in figures.values
    assert not figures.ok and figures.problems[0].startswith("agreement_db:")


def test_model_third_reads_known_products():
    time = np.arange(model.SAMPLES) / model.SAMPLE_HZ
    record = (0.4 * np.cos(2 * np.pi * 3e6 * time) + 0.4 * np.cos(2 * np.pi * 5e6 * time)
              + 0.004 * np.cos(2 * np.pi * 1e6 * time) + 0.002 * np.cos(2 * np.pi * 7e6 * time))
    expected = 10 * np.log10((0.004 ** 2 + 0.002 ** 2) / (2 * 0.4 ** 2))
    assert chain.model_third(record) == pytest.approx(expected, abs=1e-6)


def test_model_third_without_tones_fails():
    with pytest.raises(DataError, match="no tone"):
        chain.model_third(np.zeros(model.SAMPLES))

