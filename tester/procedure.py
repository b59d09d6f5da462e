# ============================================================================
# procedure.py  residual offset and droop of each half from captures
# ============================================================================
# A capture is one record of the differential output (outp - outn, volts)
# taken by the tester in one held mode, starting at the moment the held half
# is online and its input is steady. In a file it reads
#
#     mode 01
#     interval 5e-08
#     start 0.00125
#     0.000131
#     0.000129
#     ...
#
# with the mode as the two bits of mode[1:0], the sample interval in seconds,
# the tester's time of the first sample in seconds, and one sample a line.
# Lines starting with # are comments. An offset read needs no start time. A
# droop read needs two captures of each held mode a known time apart.

import dataclasses
import math
import numbers
import sys
from pathlib import Path

# held modes and the half that each holds online
HALVES = {"01": "A1", "10": "A2"}

# Inputs tied to their common mode through 1 kohm a side, as in every bench.
# Each summing node also sees 1 Mohm to sum_cm, the mid-point of the
# auto-zero tie, which is still for a differential offset, so the output is
# the offset times 1 + Rf / (Rin + 1 kohm) + Rf / 1 Mohm, with Rf = 420 kohm
# and Rin = 20 kohm.
NOISE_GAIN = 1 + 420e3 / 21e3 + 420e3 / 1e6

# The closed loop crosses over near 175 kHz at tt (loops bench), a time
# constant of 0.9 us. 8 us is nine of them, so a 21 mV output step has
# settled to under 3 uV before the stretch starts.
SETTLE = 8e-6

# The averaged stretch. 4 us of the online path's white noise e_n (at most
# 30 nV/rtHz) leaves e_n / sqrt(2 x 4 us), up to 11 uV rms, on a read. The
# held correction also carries the noise sampled at its last hold, sigma_s
# at the input (the model bench's sampled_sigma), which no averaging inside
# one hold removes, so one read scatters by sqrt(sigma_s^2 + e_n^2 / 8 us).
AVERAGE = 4e-6

# A tester digitiser slower than 2 MS/s would leave fewer than 8 points in
# the stretch, and such a capture is refused rather than read from a few.
MINIMUM_POINTS = 8

# Each output sits at the input common mode, at least 0.40 V. The output
# drivers keep 0.36 V of saturation margin there at tt (loops bench at
# 0.40 V), so a side may fall by a quarter volt and the differential output
# stays linear within 0.5 V. A sample beyond it means the half has left
# its linear range and its read means nothing.
SATURATION = 0.5


class CaptureError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Capture:
    mode: str
    interval: float
    samples: tuple
    start: float = None


# ----------------------------------------------------------------------------
# Capture files
# ----------------------------------------------------------------------------

def read_capture(path):
    path = Path(path)
    if not path.is_file():
        raise CaptureError(f"{path}: no such capture")
    mode, interval, start, samples = None, None, None, []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        if words[0] == "mode" and len(words) == 2:
            mode = words[1]
        elif words[0] == "interval" and len(words) == 2:
            interval = number_of(words[1], path, number)
        elif words[0] == "start" and len(words) == 2:
            start = number_of(words[1], path, number)
        elif len(words) == 1:
            samples.append(number_of(words[0], path, number))
        else:
            raise CaptureError(f"{path} line {number}: '{line[:40]}' is not a sample")
    if mode is None:
        raise CaptureError(f"{path}: no mode line")
    if interval is None:
        raise CaptureError(f"{path}: no interval line")
    return Capture(mode, interval, tuple(samples), start)


def number_of(word, path, number):
    try:
        return float(word)
    except ValueError:
        raise CaptureError(f"{path} line {number}: '{word[:40]}' is not a number") from None


def write_capture(path, capture):
    lines = [f"mode {capture.mode}", f"interval {capture.interval:.6g}"]
    if capture.start is not None:
        lines.append(f"start {capture.start:.12g}")
    lines += [f"{value:.9g}" for value in capture.samples]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Reading an offset
# ----------------------------------------------------------------------------

def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def settled_stretch(capture):
    """The held half, the mean output over the settled stretch, and the
    stretch's middle in seconds after the capture's first sample."""
    if not isinstance(capture, Capture):
        raise CaptureError("no capture")
    if capture.mode not in HALVES:
        raise CaptureError(f"mode '{capture.mode}' is not a held mode (01 or 10)")
    interval = capture.interval
    if not is_number(interval) or not math.isfinite(interval) or interval <= 0:
        raise CaptureError(f"mode {capture.mode}: sample interval {interval!r} is not a positive number")

    samples = capture.samples
    for index, value in enumerate(samples):
        if not is_number(value):
            raise CaptureError(f"mode {capture.mode}: sample {index} ({value!r}) is not a number")
        if not math.isfinite(value):
            raise CaptureError(f"mode {capture.mode}: sample {index} is {value}")

    first = math.ceil(SETTLE / interval - 1e-9)
    count = int(round(AVERAGE / interval))
    if count < MINIMUM_POINTS:
        raise CaptureError(f"mode {capture.mode}: {interval:.3g} s between samples leaves {count} points in the stretch")
    if len(samples) < first + count:
        raise CaptureError(f"mode {capture.mode}: {len(samples)} samples, too short for the settled stretch "
                           f"({first + count} needed)")

    worst = max(samples, key=abs)
    if abs(worst) > SATURATION:
        raise CaptureError(f"mode {capture.mode}: output reaches {worst:.3g} V, saturated beyond {SATURATION} V")

    stretch = samples[first:first + count]
    return HALVES[capture.mode], sum(stretch) / count, (first + (count - 1) / 2) * interval


def half_offset(capture):
    """The held half and its input-referred offset in volts."""
    half, level, _ = settled_stretch(capture)
    return half, level / NOISE_GAIN


def residual_offsets(captures):
    """Each half's input-referred offset, from one capture in each held mode."""
    found = {}
    for capture in captures:
        half, offset = half_offset(capture)
        if half in found:
            raise CaptureError(f"two captures in mode {capture.mode}")
        found[half] = offset
    for mode, half in HALVES.items():
        if half not in found:
            raise CaptureError(f"no capture in mode {mode} ({half} held)")
    return found


# ----------------------------------------------------------------------------
# Reading a droop
# ----------------------------------------------------------------------------
# The held half stays online on its correction, so leakage off its hold
# pair moves its offset at a steady rate. Each pair of captures gives the
# change of the settled level between them, divided by the noise gain and
# by the time between the two stretches.

def start_of(capture):
    start = capture.start if isinstance(capture, Capture) else None
    if not is_number(start) or not math.isfinite(start) or start < 0:
        raise CaptureError(f"mode {getattr(capture, 'mode', '?')}: start time {start!r} is not a time, "
                           "so the interval is unknown")
    return start


def droop_rates(captures):
    """Each half's input-referred droop rate in V/s, with its sign, from two
    captures in its held mode, in the order taken."""
    reads = {half: [] for half in HALVES.values()}
    for capture in captures:
        half, level, middle = settled_stretch(capture)
        start = start_of(capture)
        if reads[half]:
            earlier, earlier_end = reads[half][-1][2], reads[half][-1][3]
            if start < earlier_end:
                raise CaptureError(f"mode {capture.mode}: capture at {start:.6g} s starts before the one at "
                                   f"{earlier:.6g} s has ended, out of order in time")
        reads[half].append((level, start + middle, start, start + len(capture.samples) * capture.interval))

    found = {}
    for mode, half in HALVES.items():
        if len(reads[half]) != 2:
            raise CaptureError(f"{len(reads[half])} captures in mode {mode} ({half} held), where a droop needs two")
        (first, first_time, _, _), (second, second_time, _, _) = reads[half]
        found[half] = (second - first) / NOISE_GAIN / (second_time - first_time)
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(paths, droop=False):
    try:
        captures = [read_capture(path) for path in paths]
        found = droop_rates(captures) if droop else residual_offsets(captures)
    except CaptureError as error:
        print(f"Error: {error}")
        return 1
    for half, value in sorted(found.items()):
        if droop:
            print(f"droop_{half.lower()}_uv_per_ms = {value * 1e3:.4f}")
        else:
            print(f"offset_{half.lower()}_uv = {value * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    sys.exit(main([word for word in arguments if word != "--droop"], droop="--droop" in arguments))
