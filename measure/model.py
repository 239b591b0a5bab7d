import json
import sys
from pathlib import Path

import numpy as np

from . import blocks, fit, hdl, sndr
from .common import Figures, data_dir
from .wrdata import DataError

SAMPLE_HZ = 102.4e6
SAMPLES = 32768
SETTLE = 4096
SEED = 1
MATCHED_HZ = 5e6
LEVEL_STEP_DB = 0.5
LEVELS_BELOW, LEVELS_ABOVE = 12, 8
LEVELS_EXTRA = 8
LOW_PEAK_V = 0.15
SIMULATOR_TOLERANCE_V = 1e-9
WORST_FIT_DB = 3.0
WORST_ZT_DB = 0.5


def linear_parameters(folder, figures):
    tia = blocks.run_small(folder)
    network = blocks.input_network(*tia["zin"])
    conversion, duty = blocks.run_mixer(folder, network)
    frequency, response = tia["zt_open"]
    gain, pole, q = fit.fit_transimpedance(frequency, response)
    error_db, error_deg = fit.fit_error((gain, pole, q), frequency, response)
    figures.add("zt_fit_error_deg", error_deg)
    if error_db > WORST_ZT_DB:
        raise DataError(f"the two-pole transimpedance misses the ac response by {error_db:.2f} dB in band, "
                        f"more than {WORST_ZT_DB:g} dB")
    figures.add("conversion_ms", 1e3 * conversion)
    figures.add("duty_pct", duty)
    figures.add("zt_dbohm", 20 * np.log10(abs(gain)))
    figures.add("pole_mhz", pole / 1e6)
    figures.add("pole_q", q)
    figures.add("zt_fit_error_db", error_db)
    figures.add("input_cap_pf", 1e12 * network["cin"])
    arguments = {"period": 1 / SAMPLE_HZ, "samples": SAMPLES, "settle": SETTLE, "seed": SEED,
                 "conversion": conversion, "transimpedance": gain, "pole_frequency": pole, "pole_q": q,
                 "matched_frequency": MATCHED_HZ}
    return tia, arguments


def silent(arguments, folder):
    linear = fit.polynomial(0.0, 0.0).write(Path(folder) / "linear_characteristic.txt")
    return {**arguments, "noise_density": 0.0, "flicker_zero": 1e5, "flicker_pole": 1e5,
            "characteristic": str(linear), "offset": 0.0}


def gain_db(simulator, arguments, folder):
    # one small tone at 5 MHz, no noise, no bend
    record = hdl.simulate(simulator, {**silent(arguments, folder), "level": 1e-3, "first_tone": MATCHED_HZ,
                                      "second_tone": 0.0}, Path(folder) / "gain.txt")
    values = sndr.read_record(record, SAMPLES)
    tone = round(MATCHED_HZ * SAMPLES / SAMPLE_HZ)
    return 20 * np.log10(2 * abs(np.fft.rfft(values)[tone]) / SAMPLES / 1e-3)


def judge(figures, drive_ohm, message):
    # the 500 Ohm figures are printed for design, so a poor fit there earns a note
    if drive_ohm == blocks.DRIVES[0]:
        raise DataError(message)
    figures.note(f"at {drive_ohm} Ohm {message}")


def nonlinear_parameters(steps, figures, drive_ohm, folder):
    suffix = "" if drive_ohm == blocks.DRIVES[0] else f"_{drive_ohm}"
    # a third-order product rises 3 dB per dB of tone, so 2 dB against the tones
    low = [step for step in steps if step[0] <= LOW_PEAK_V]
    if len(low) < 2:
        raise DataError(f"fewer than two stepped levels at or under {LOW_PEAK_V} V")
    (first, first_phasors), (last, last_phasors) = low[0], low[-1]
    slope = (third(last_phasors) - third(first_phasors)) / (20 * np.log10(last / first))
    figures.add(f"im3_slope{suffix}_db_per_db", slope)
    if not 1.5 <= slope <= 2.5:
        judge(figures, drive_ohm, f"the product moves {slope:.2f} dB per dB of tone against the tones, not third-order")

    # the characteristic is about the output's own dc at the lowest level, offset applied
    offset = first_phasors[0.0].real
    characteristic, square, cube, worst, knots = fit.fit_characteristic(steps)
    figures.add(f"offset{suffix}_mv", 1e3 * offset)
    figures.add(f"square{suffix}_per_v", square)
    figures.add(f"cube{suffix}_per_v2", cube)
    figures.add(f"knots{suffix}", 2 * knots)
    figures.add(f"bend_fit_error{suffix}_db", worst)
    if worst > WORST_FIT_DB:
        judge(figures, drive_ohm, f"the characteristic misses the stepped products by {worst:.1f} dB, "
                                  f"more than {WORST_FIT_DB:g} dB")
    ends = (-characteristic.starts[0], characteristic.starts[-1])
    if characteristic.coefficients[0, 1] == 0 or characteristic.coefficients[-1, 1] == 0:
        figures.add(f"hold{suffix}_v", min(ends))
    else:
        figures.add(f"reach{suffix}_v", min(ends))
    highest = max(min(abs(phasors[fit.FIRST_HZ]), abs(phasors[fit.SECOND_HZ])) for _, phasors in steps)
    onset = fit.clipping_onset(characteristic, square, cube, max(peak for peak, _ in steps))
    if onset is None:
        figures.note(f"no clipping{suffix} up to the highest stepped level")
    else:
        figures.add(f"clip_onset{suffix}_mv", 1e3 * onset)
    spice_250 = [third(phasors) for peak, phasors in steps if abs(peak - 0.25) < 1e-9]
    bend = {"characteristic": str(characteristic.write(folder / f"characteristic{suffix}.txt")), "offset": offset}
    cubic = str(fit.polynomial(square, cube).write(folder / f"cubic_characteristic{suffix}.txt"))
    return bend, characteristic, (cube, cubic), spice_250, highest


def third(phasors):
    return 10 * np.log10((abs(phasors[1e6]) ** 2 + abs(phasors[7e6]) ** 2) /
                         (abs(phasors[3e6]) ** 2 + abs(phasors[5e6]) ** 2))


def predicted_peak(characteristic, noise_rms, highest):
    peaks = np.linspace(0.05, 1.2 * highest, 111)
    ratio = [peak ** 2 / (noise_rms ** 2 + peak ** 2 * sum(fit.model_powers(peak, characteristic)))
             for peak in peaks]
    return peaks[int(np.argmax(ratio))]


def sweep(simulators, arguments, bend, characteristic, highest, noise, folder, name):
    zt = abs(fit.transimpedance((arguments["transimpedance"], arguments["pole_frequency"], arguments["pole_q"]),
                                np.array([fit.FIRST_HZ]))[0])
    centre = predicted_peak(characteristic, noise["total"], highest) / (arguments["conversion"] * zt)
    full = {**arguments, **bend, "noise_density": noise["floor"], "flicker_zero": noise["zero"],
            "flicker_pole": noise["pole"], "first_tone": fit.FIRST_HZ, "second_tone": fit.SECOND_HZ}
    results, difference = [], 0.0

    def run(step):
        nonlocal difference
        level = centre * 10 ** (step * LEVEL_STEP_DB / 20)
        records = [sndr.read_record(hdl.simulate(simulator, {**full, "level": level},
                                                 folder / f"{name}_{simulator.name}_{step:+d}.txt"), SAMPLES)
                   for simulator in simulators]
        for other in records[1:]:
            difference = max(difference, float(np.max(np.abs(other - records[0]))))
        parts = sndr.split(records[0], 1 / SAMPLE_HZ)
        return level, parts, sndr.ratio_db(parts)

    # the sweep grows past an edge that holds the best level, a step at a time
    low, high = -LEVELS_BELOW, LEVELS_ABOVE
    results = [run(step) for step in range(low, high + 1)]
    while True:
        best = max(range(len(results)), key=lambda index: results[index][2])
        if best == len(results) - 1 and high < LEVELS_ABOVE + LEVELS_EXTRA:
            high += 1
            results.append(run(high))
        elif best == 0 and low > -LEVELS_BELOW - LEVELS_EXTRA:
            low -= 1
            results.insert(0, run(low))
        else:
            break
    if best in (0, len(results) - 1):
        raise DataError(f"{name}: the best S/(N+D) lies at the edge of the swept levels")
    return results, best, full, difference


def optimum_split(simulator, full, cubic_path, level, folder, name):
    quiet = {**full, "level": level, "noise_density": 0.0}
    bent = sndr.split(sndr.read_record(hdl.simulate(simulator, quiet, folder / f"{name}_bent.txt"), SAMPLES),
                      1 / SAMPLE_HZ)
    cubic = {**quiet, "characteristic": cubic_path}
    record = sndr.read_record(hdl.simulate(simulator, cubic, folder / f"{name}_cubic.txt"), SAMPLES)
    return bent, sndr.split(record, 1 / SAMPLE_HZ), record


def odd_even(values, period):
    count = len(values)
    spectrum = np.abs(np.fft.rfft(values)) ** 2 * 2 / count ** 2
    power = {hz: spectrum[round(hz * count * period)] for hz in fit.PRODUCTS_HZ}
    odd = sum(value for hz, value in power.items() if round(hz / 1e6) % 2)
    return odd, sum(power.values()) - odd


def drive(simulators, arguments, tia, steps, folder, figures, drive_ohm):
    suffix = "" if drive_ohm == blocks.DRIVES[0] else f"_{drive_ohm}"
    frequency, density = tia[f"noise_{drive_ohm}"]
    total = tia[f"noise_{drive_ohm}_total"]
    integrated = fit.integrate(frequency, density)
    if abs(integrated / total - 1) > 0.02:
        raise DataError(f".noise at {drive_ohm} Ohm integrates to {1e6 * integrated:.2f} uV against its own "
                        f"total of {1e6 * total:.2f} uV")
    floor, zero, pole, shape_db = fit.fit_noise(frequency, density,
                                                (arguments["transimpedance"], arguments["pole_frequency"],
                                                 arguments["pole_q"]), total)
    noise = {"floor": floor, "zero": zero, "pole": pole, "total": total}
    figures.add(f"noise_spice{suffix}_uv", 1e6 * total)
    figures.add(f"noise_shape_error{suffix}_db", shape_db)

    if shape_db > WORST_FIT_DB:
        judge(figures, drive_ohm, f"the noise shape misses the .noise density by {shape_db:.1f} dB, "
                                  f"more than {WORST_FIT_DB:g} dB")
    bend, characteristic, (cube, cubic_path), spice_250, highest = nonlinear_parameters(
        steps[drive_ohm], figures, drive_ohm, folder)

    try:
        results, best, full, difference = sweep(simulators, arguments, bend, characteristic, highest, noise, folder,
                                                f"sweep{suffix}")
    except DataError as error:
        # the 500 Ohm optimum is a design figure, so a sweep that cannot hold it earns a note
        judge(figures, drive_ohm, str(error))
        return 0.0
    rows = [(level, min(parts["tones"]), ratio, parts["noise"] / parts["signal"], parts["distortion"] / parts["signal"])
            for level, parts, ratio in results]
    np.savetxt(folder / f"sweep{suffix}.csv", rows, delimiter=",", header="emf_v,tone_v,sndr_db,noise_rel,distortion_rel")
    rows = [(peak, *fit.order_powers(phasors)) for peak, phasors in steps[drive_ohm]]
    np.savetxt(folder / f"steps{suffix}.csv", rows, delimiter=",", header="peak_v,odd_rel,even_rel")
    (folder / f"parameters{suffix}.json").write_text(json.dumps(full, indent=1) + "\n")
    level, parts, ratio = results[best]
    tone = min(parts["tones"])
    if tone > highest:
        judge(figures, drive_ohm, f"the best S/(N+D) lies at {1e3 * tone:.0f} mV per tone, past the highest "
                                  f"stepped level of {1e3 * highest:.0f} mV")
    figures.add(f"sndr_opt{suffix}_db", ratio)
    figures.add(f"level_opt{suffix}_mv", 1e3 * tone)
    figures.add(f"emf_opt{suffix}_mv", 1e3 * level)
    figures.add(f"noise_model{suffix}_uv", 1e6 * np.sqrt(parts["noise"]))
    figures.add(f"noise_opt{suffix}_dbc", 10 * np.log10(parts["noise"] / parts["signal"]))

    bent, cubic, values = optimum_split(simulators[0], full, cubic_path, level, folder, f"opt{suffix}")
    odd, even = odd_even(values, 1 / SAMPLE_HZ)
    clipping = max(bent["distortion"] - cubic["distortion"], 1e-30)
    figures.add(f"im3_opt{suffix}_dbc", 10 * np.log10(odd / cubic["signal"]))
    figures.add(f"even_opt{suffix}_dbc", 10 * np.log10(even / cubic["signal"]))
    figures.add(f"clip_opt{suffix}_dbc", 10 * np.log10(clipping / bent["signal"]))
    figures.add(f"thesis{suffix}_db", sndr.thesis(cube, total))

    # second reading of the distortion: the model against the stepped deck at 250 mV per tone
    if spice_250:
        zt = abs(fit.transimpedance((arguments["transimpedance"], arguments["pole_frequency"],
                                     arguments["pole_q"]), np.array([fit.FIRST_HZ]))[0])
        check = {**full, "noise_density": 0.0, "level": 0.25 / (arguments["conversion"] * zt)}
        record = sndr.read_record(hdl.simulate(simulators[0], check, folder / f"check{suffix}.txt"), SAMPLES)
        power = np.abs(np.fft.rfft(record)) ** 2
        products, tones = (sum(power[round(hz * SAMPLES / SAMPLE_HZ)] for hz in pair) for pair in ((1e6, 7e6), (3e6, 5e6)))
        model = 10 * np.log10(products / tones)
        figures.add(f"third_250_model{suffix}_dbc", model)
        figures.add(f"third_250_spice{suffix}_dbc", spice_250[0])
    return difference


def measure(folder):
    figures = Figures()
    folder = Path(folder)
    try:
        tia, arguments = linear_parameters(folder, figures)
        steps = blocks.run_steps(folder, [k / blocks.STEP_PERIOD_S for k in range(blocks.HARMONICS + 1)])
        simulators = [hdl.Icarus(folder / "icarus"), hdl.Verilator(folder / "verilator")]
        gains = [gain_db(simulator, arguments, folder / simulator.name) for simulator in simulators]
        figures.add("gain_db", gains[0])
        if abs(gains[1] - gains[0]) > 1e-6:
            raise DataError(f"Icarus and Verilator give gains of {gains[0]:.6f} and {gains[1]:.6f} dB")
        (folder / "records").mkdir(exist_ok=True)
        difference = 0.0
        for drive_ohm in blocks.DRIVES:
            difference = max(difference, drive(simulators, arguments, tia, steps, folder / "records",
                                               figures, drive_ohm))
        figures.add("simulator_difference_nv", 1e9 * difference)
        if difference > SIMULATOR_TOLERANCE_V:
            figures.fail("sndr_opt_db", f"Icarus and Verilator records differ by {difference:.3g} V, "
                                        f"more than {SIMULATOR_TOLERANCE_V:g} V")
    except DataError as error:
        figures.fail("sndr_opt_db", str(error))
    return figures


def main():
    return measure(data_dir()).emit()


if __name__ == "__main__":
    sys.exit(main())
