import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import receiver, spice, vm, vm_cancel, vm_ctrl, wrdata
from .common import Figures, command, down, grid_size, tones
from .gates import LO_HZ
from .wrdata import DataError

# records from time zero of the receive mode and of the cancel mode's three codes,
# for the settling times that the receiver and vm_cancel take
RECORD_S = 600e-9
CODE_S = 250e-9
SLIDE_S = 5e-9
GAIN_TOLERANCE_DB = 0.02
PHASOR_TOLERANCE = 1e-2
IMAGE_MARGIN_DB = 2
FIGURES = ("gain_settle_ns", "image_settle_ns", "cancel_settle_ns", "step_settle_ns")


def starts(first, last, length):
    return np.arange(first, last - length + 1e-15, SLIDE_S)


def receive_window(time, vi, vq, vemf, start):
    # gain and image rejection over one receiver window
    stop = start + receiver.WINDOW_S
    count = grid_size(time, start, stop)
    phasor_i = tones(time, vi, start, stop, receiver.BASEBAND_HZ, count)[0][0]
    phasor_q = tones(time, vq, start, stop, receiver.BASEBAND_HZ, count)[0][0]
    emf = tones(time, vemf, start, stop, (LO_HZ + receiver.TONE_HZ,), count)[0][0]
    wanted, image = down(phasor_i, phasor_q)
    return 20 * np.log10(abs(phasor_i) / abs(emf)), 20 * np.log10(abs(wanted) / abs(image))


def settled(delays, errors, tolerance):
    # the first delay after which every later window stays within the tolerance
    # of the last window, which is left out as the reference itself; a record that
    # wanders back and forth could look settled near its end, so the settled part
    # must hold a third of the windows
    inside = np.asarray(errors[:-1]) <= tolerance
    last_out = np.flatnonzero(~inside)
    first = 0 if not len(last_out) else last_out[-1] + 1
    if first > 2 * len(inside) // 3:
        raise DataError("the record never settles in its first two thirds")
    return delays[first]


def receive(path, figures):
    table = wrdata.read(path)
    time, vi, vq, vemf = table.scale, *table.take(3)
    begins = starts(SLIDE_S, time[-1], receiver.WINDOW_S)
    found = [receive_window(time, vi, vq, vemf, start) for start in begins]
    gains, images = [gain for gain, _ in found], [image for _, image in found]
    figures.add("gain_settle_ns", 1e9 * settled(begins, [abs(gain - gains[-1]) for gain in gains],
                                                 GAIN_TOLERANCE_DB))

    # the image rejection wanders from window to window once settled, so a window
    # counts as settled when it reads no lower than the last third's lowest
    floor = min(images[2 * len(images) // 3:]) - IMAGE_MARGIN_DB
    shortfall = [max(floor - image, 0.0) for image in images]
    figures.add("image_settle_ns", 1e9 * settled(begins, shortfall + [0.0], 0.0))
    for start, gain, image in zip(begins[:-1], gains, images):
        figures.note(f"receive window from {1e9 * start:5.1f} ns: gain {gain:.4f} dB, image rejection {image:.1f} dB")


def output_phasor(time, vi, vq, start):
    stop = start + vm_cancel.WINDOW_S
    count = grid_size(time, start, stop)
    return down(tones(time, vi, start, stop, (vm_cancel.TONE_HZ,), count)[0][0],
                tones(time, vq, start, stop, (vm_cancel.TONE_HZ,), count)[0][0])[0]


def cancel(path, figures):
    table = wrdata.read(path)
    time, vi, vq, _, _ = table.scale, *table.take(4)
    if 3 * CODE_S > time[-1] + np.max(np.diff(time)):
        raise DataError(f"{path.name} ends before the third code does")
    # errors against the largest code's output, the scale of the vectors that the pair gives
    delays = starts(SLIDE_S, CODE_S, vm_cancel.WINDOW_S)
    found = [[output_phasor(time, vi, vq, k * CODE_S + delay) for delay in delays] for k in range(3)]
    scale = max(abs(values[-1]) for values in found)
    worst = []
    for k, values in enumerate(found):
        errors = [abs(value - values[-1]) / scale for value in values]
        worst.append(settled(delays, errors, PHASOR_TOLERANCE))
        for delay, error in zip(delays[:-1], errors):
            figures.note(f"code {k} window from {1e9 * delay:5.1f} ns after its start: {error:.1e} of the largest output")
    figures.add("cancel_settle_ns", 1e9 * worst[0])
    figures.add("step_settle_ns", 1e9 * max(worst[1:]))


def measure(folder):
    figures = Figures()
    try:
        receive(folder / "receiver" / "receiver.dat", figures)
    except DataError as error:
        for name in FIGURES[:2]:
            figures.fail(name, str(error))
    try:
        cancel(folder / "cancel" / "cancel.dat", figures)
    except DataError as error:
        for name in FIGURES[2:]:
            figures.fail(name, str(error))
    return figures


def run(folder):
    figures = Figures()
    try:
        wanted = vm.nearest(vm_cancel.CELL)
        codes = [vm.code(point) for point in (wanted, -wanted, 1j * wanted)]
        selects = vm_ctrl.selects([(u, v, 1) for u, v in codes], folder / "vm_ctrl")
        emf, angle = vm_cancel.first_placement(folder)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(spice.run, spice.ROOT / "benches/receiver.sp", folder / "receiver",
                                params={"settle": 0.0, "window": RECORD_S},
                                outputs=("receiver.dat",), minutes=3 * receiver.RECEIVER_MINUTES),
                    pool.submit(spice.run, spice.ROOT / "benches/vm_cancel.sp", folder / "cancel",
                                params={"emf": emf, "angle": angle, "xemf": vm_cancel.REFERENCE_EMF,
                                        "settle": 0.0, "window": CODE_S, "step": 0.0,
                                        **vm_cancel.levels(selects)},
                                outputs=("cancel.dat",), minutes=3 * vm_cancel.CANCEL_MINUTES)]
            for job in jobs:
                job.result()
    except DataError as error:
        for name in FIGURES:
            figures.fail(name, str(error))
        return figures
    return measure(folder)


def main(arguments=None):
    return command(measure, run, arguments)


if __name__ == "__main__":
    sys.exit(main())
