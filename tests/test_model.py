import numpy as np
import pytest

from measure import fit, hdl, model, sndr
from measure.wrdata import DataError

LINEAR = {"period": 1 / model.SAMPLE_HZ, "samples": model.SAMPLES, "settle": model.SETTLE, "seed": 3,
          "conversion": 3.4e-3, "transimpedance": -5000.0, "pole_frequency": 40e6, "pole_q": 0.3,
          "matched_frequency": 5e6}


@pytest.fixture(scope="module")
def simulators(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return [hdl.Icarus(folder / "icarus"), hdl.Verilator(folder / "verilator")]


def run(simulator, arguments, path):
    return sndr.read_record(hdl.simulate(simulator, arguments, path), model.SAMPLES)


def amplitude(values, hz):
    return 2 * abs(np.fft.rfft(values)[round(hz * model.SAMPLES / model.SAMPLE_HZ)]) / model.SAMPLES


def test_gain_is_the_mixer_times_the_transimpedance(simulators, tmp_path):
    analog = abs(fit.transimpedance((-5000.0, 40e6, 0.3), np.array([5e6, 3e6])))
    for simulator in simulators:
        assert model.gain_db(simulator, model.silent(LINEAR, tmp_path), tmp_path) == pytest.approx(
            20 * np.log10(3.4e-3 * analog[0]), abs=1e-6)
        values = run(simulator, {**model.silent(LINEAR, tmp_path), "level": 1e-3, "first_tone": 3e6, "second_tone": 0.0},
                     tmp_path / "three.txt")
        assert amplitude(values, 3e6) == pytest.approx(1e-3 * 3.4e-3 * analog[1], rel=2e-3)


def test_noise_density_and_shelf(simulators, tmp_path):
    density = 20e-12
    quiet = {**model.silent(LINEAR, tmp_path), "level": 0.0, "first_tone": 3e6, "second_tone": 5e6,
             "noise_density": density}
    frequency = np.fft.rfftfreq(model.SAMPLES, 1 / model.SAMPLE_HZ)
    band = (frequency >= 1e5) & (frequency <= 1e7)
    shape = np.abs(fit.transimpedance((-5000.0, 40e6, 0.3), frequency[band]))
    expected = density * np.sqrt(np.sum(shape ** 2) * frequency[1])
    values = run(simulators[0], quiet, tmp_path / "white.txt")
    power = np.abs(np.fft.rfft(values)) ** 2 * 2 / model.SAMPLES ** 2
    assert np.sqrt(np.sum(power[band])) == pytest.approx(expected, rel=0.05)

    # a shelf four times up at low frequency lifts the density below its pole
    shelved = run(simulators[0], {**quiet, "flicker_zero": 400e3, "flicker_pole": 100e3}, tmp_path / "shelf.txt")
    low = (frequency >= 1e4) & (frequency <= 5e4)
    high = (frequency >= 5e6) & (frequency <= 6e6)
    lift = [np.sqrt(np.mean(np.abs(np.fft.rfft(record))[mask] ** 2)) for record in (shelved, values)
            for mask in (low, high)]
    assert lift[0] / lift[2] == pytest.approx(4 / np.sqrt(1 + (0.03 / 0.4) ** 2) * 1, rel=0.3)
    assert lift[1] / lift[3] == pytest.approx(1, rel=0.1)


def test_square_term_and_hold(simulators, tmp_path):
    tone = {**model.silent(LINEAR, tmp_path), "first_tone": 5e6, "second_tone": 0.0}
    peak = 0.2 / (3.4e-3 * abs(fit.transimpedance((-5000.0, 40e6, 0.3), np.array([5e6]))[0]))
    square = fit.polynomial(0.05, 0.0).write(tmp_path / "square_characteristic.txt")
    values = run(simulators[0], {**tone, "level": peak, "characteristic": str(square)}, tmp_path / "square.txt")
    assert amplitude(values, 5e6) == pytest.approx(0.2, rel=1e-3)
    assert amplitude(values, 10e6) == pytest.approx(0.05 * 0.2 ** 2 / 2, rel=1e-2)

    # flat from 0.15 V up, linear below
    held = fit.Characteristic([0.0, 0.15], [[0.0, 1.0, 0.0, 0.0], [0.15, 0.0, 0.0, 0.0]]).write(tmp_path / "held_characteristic.txt")
    values = run(simulators[0], {**tone, "level": peak, "characteristic": str(held), "offset": 0.01},
                 tmp_path / "held.txt")
    assert values.max() == pytest.approx(0.16, abs=1e-12)
    assert values.min() == pytest.approx(-0.19, abs=2e-3)


def test_pieces_match_the_python_characteristic(simulators, tmp_path):
    # the same table through the model and through fit.Characteristic
    knots = [0.3, -0.3, 0.6, -0.6]
    characteristic = fit.tabulate(knots, [4e-3, -2e-2, -0.3, 0.2, -0.5, 0.4], 0.8)
    assert len(characteristic.starts) == 7
    tones = {**model.silent(LINEAR, tmp_path), "first_tone": 3e6, "second_tone": 5e6, "level": 0.03}
    linear = run(simulators[0], tones, tmp_path / "straight.txt")
    assert 0.85 < np.max(np.abs(linear)) < 1.2
    path = characteristic.write(tmp_path / "bent_characteristic.txt")
    for simulator in simulators:
        bent = run(simulator, {**tones, "characteristic": str(path), "offset": -0.08},
                   tmp_path / f"bent_{simulator.name}.txt")
        assert np.max(np.abs(bent - (characteristic(linear) - 0.08))) < model.SIMULATOR_TOLERANCE_V
        assert np.max(np.abs(bent - linear)) > 1e-2


def test_both_simulators_write_the_same_record(simulators, tmp_path):
    characteristic = fit.tabulate([0.5, -0.5], [7e-4, -2.4e-3, -0.05, 0.03], 1.0).write(tmp_path / "bend_characteristic.txt")
    arguments = {**LINEAR, "level": 20e-3, "first_tone": 3e6, "second_tone": 5e6, "noise_density": 16e-12,
                 "flicker_zero": 3e5, "flicker_pole": 1.8e5, "characteristic": str(characteristic), "offset": 0.095}
    records = [run(simulator, arguments, tmp_path / f"{simulator.name}.txt") for simulator in simulators]
    assert np.max(np.abs(records[0] - records[1])) < model.SIMULATOR_TOLERANCE_V
    assert np.std(records[0]) > 0.1


def test_missing_argument_fails(simulators, tmp_path):
    arguments = dict(model.silent(LINEAR, tmp_path))
    del arguments["pole_q"]
    for simulator in simulators:
        with pytest.raises(DataError, match="pole_q"):
            hdl.simulate(simulator, {**arguments, "level": 1e-3, "first_tone": 5e6, "second_tone": 0.0},
                         tmp_path / "missing.txt")


@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("2\n0 0 1 0 0\n", "fewer than 2 whole pieces"),
    ("0 0 1 0 0\n", "count of 1 to 16"),
    ("2\n0.1 0 1 0 0\n0 0 1 0 0\n", "out of order"),
    ("1\n0 0 one 0 0\n", "fewer than 1 whole pieces"),
])
def test_broken_characteristic_fails(simulators, tmp_path, text, message):
    path = tmp_path / "broken_characteristic.txt"
    if text is not None:
        path.write_text(text)
    arguments = {**model.silent(LINEAR, tmp_path), "characteristic": str(path), "level": 1e-3,
                 "first_tone": 5e6, "second_tone": 0.0}
    for simulator in simulators:
        with pytest.raises(DataError, match=message):
            hdl.simulate(simulator, arguments, tmp_path / "broken.txt")
