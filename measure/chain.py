import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, fit, hdl, im3, model, sndr, spice, wrdata
from .common import Figures, command
from .wrdata import DataError

TONES_HZ = (3e6, 5e6)
PRODUCTS_HZ = tuple(k * 1e6 for k in (1, 2, 4, 6, 7, 8, 9, 10))
DRIVE_OHM = 120
AGREEMENT_DB = 2

# a 3 us transient takes 50 to 60 minutes on one core beside the other corners
CHAIN_MINUTES = 150

# the optimum level and 6 dB under it, as emf per tone
LEVELS = (("", 1.0), ("_half", 0.5))


def analyse(time, vout, figures, suffix=""):
    # two periods of the tones with the settling tail fitted out, as the stepped bench
    found = blocks.phasors(time, vout, (*TONES_HZ, *PRODUCTS_HZ))
    first, second = (abs(found[hz]) for hz in TONES_HZ)
    if min(first, second) == 0:
        raise DataError("chain.dat: a tone is missing")
    signal = first ** 2 + second ** 2
    third = (abs(found[1e6]) ** 2 + abs(found[7e6]) ** 2) / signal
    even = sum(abs(found[hz]) ** 2 for hz in PRODUCTS_HZ if not round(hz / 1e6) % 2) / signal
    tone = min(first, second)
    figures.add(f"tone{suffix}_mv", 1e3 * tone)
    figures.add(f"tone_3{suffix}_mv", 1e3 * first)
    figures.add(f"tone_5{suffix}_mv", 1e3 * second)
    figures.add(f"im3{suffix}_dbc", 20 * np.log10(max(abs(found[1e6]), abs(found[7e6])) / tone))
    figures.add(f"im3_1{suffix}_dbc", 20 * np.log10(abs(found[1e6]) / tone))
    figures.add(f"im3_7{suffix}_dbc", 20 * np.log10(abs(found[7e6]) / tone))
    figures.add(f"third{suffix}_dbc", 10 * np.log10(third))
    figures.add(f"even{suffix}_dbc", 10 * np.log10(even))

    # output-referred cubic coefficient that gives both third-order products
    # their measured power at the measured tones
    figures.add(f"cube{suffix}_per_v2", np.sqrt(third) / (0.75 * first * second))
    return 10 * np.log10(third)


def measure(folder):
    figures = Figures()
    try:
        table = wrdata.read(folder / "chain.dat")
        analyse(table.scale, table.take(1)[0], figures)
    except DataError as error:
        figures.fail("third_dbc", str(error))
    return figures


def model_third(record):
    power = np.abs(np.fft.rfft(record)) ** 2

    def at(hz):
        return power[round(hz * model.SAMPLES / model.SAMPLE_HZ)]

    tones = at(TONES_HZ[0]) + at(TONES_HZ[1])
    if tones == 0:
        raise DataError("the model record holds no tone")
    return 10 * np.log10((at(1e6) + at(7e6)) / tones)


def compare(chain, modelled, figures):
    # the model's odd-order products against the chain's, at every level
    worst = 0.0
    for suffix, _ in LEVELS:
        error = modelled[suffix] - chain[suffix]
        figures.add(f"third_model{suffix}_dbc", modelled[suffix])
        figures.add(f"third_error{suffix}_db", error)
        worst = max(worst, abs(error))
    figures.add("third_slope_db", chain[""] - chain["_half"])
    if worst > AGREEMENT_DB:
        figures.fail("agreement_db", f"the model's odd-order products miss the chain's by {worst:.1f} dB, "
                                     f"more than {AGREEMENT_DB} dB")
    else:
        figures.add("agreement_db", worst)


def run(folder):
    figures = Figures()
    folder = Path(folder)
    try:
        # the model's blocks at this corner, its characteristic from steps without the offset
        tia, arguments = model.linear_parameters(folder / "blocks", Figures())
        steps = blocks.run_steps(folder / "blocks", [k / blocks.STEP_PERIOD_S for k in range(blocks.HARMONICS + 1)],
                                 params={"voff": 0.0})
        bend, _, _, _, _ = model.nonlinear_parameters(steps[DRIVE_OHM], Figures(), DRIVE_OHM, folder / "blocks")
        zt = abs(fit.transimpedance((arguments["transimpedance"], arguments["pole_frequency"], arguments["pole_q"]),
                                    np.array([TONES_HZ[1]]))[0])
        emf = im3.optimum_peak() / (arguments["conversion"] * zt)
        figures.add("emf_mv", 1e3 * emf)

        # both levels of the chain side by side, one ngspice each
        def chain_run(level):
            suffix, scale = level
            target = folder / f"chain{suffix}"
            spice.run(spice.ROOT / "benches/chain_im3.sp", target, params={"emf": scale * emf},
                      outputs=("chain.dat",), minutes=CHAIN_MINUTES)
            table = wrdata.read(target / "chain.dat")
            return table.scale, table.take(1)[0]

        with ThreadPoolExecutor(len(LEVELS)) as pool:
            records = list(pool.map(chain_run, LEVELS))
        chain = {suffix: analyse(*record, figures, suffix) for (suffix, _), record in zip(LEVELS, records)}

        simulator = hdl.Icarus(folder / "icarus")
        quiet = {**arguments, **bend, "noise_density": 0.0, "flicker_zero": 1e5, "flicker_pole": 1e5,
                 "first_tone": TONES_HZ[0], "second_tone": TONES_HZ[1]}
        modelled = {}
        for suffix, scale in LEVELS:
            record = hdl.simulate(simulator, {**quiet, "level": scale * emf}, folder / f"model{suffix}.txt")
            modelled[suffix] = model_third(sndr.read_record(record, model.SAMPLES))
        compare(chain, modelled, figures)
    except DataError as error:
        figures.fail("agreement_db", str(error))
    return figures


def main(arguments=None):
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
