"""Waveform measurements."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

ELECTRON_CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    pass


def read_table(path):
    """Read an ngspice wrdata file into its column names and a finite numeric table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = path.read_text().splitlines()

    # find the header
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    header_line, names = numbered[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: line {header_line} is not a header of vector names")

    # parse the rows
    rows = []
    for number, fields in numbered[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.nonzero(~np.all(np.isfinite(table), axis=1))[0][0])
        raise MeasureError(f"{path}: non-finite value in data row {row + 1}")
    return names, table


def read_wrdata(path):
    names, table = read_table(path)
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {names}")

    # check the scale
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.nonzero(steps <= 0)[0][0])
        raise MeasureError(f"{path}: {names[0]} does not increase at data row {row + 2}")

    return {name: table[:, index] for index, name in enumerate(names)}


def read_number(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 1 or not _is_number(fields[0]):
        raise MeasureError(f"{path}: expected one number, found {' '.join(fields)[:60]!r}")
    return _finite(fields[0], str(path))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be 1-D arrays of one length")
    if time.size < 3:
        raise MeasureError(f"{time.size} samples, need at least 3")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def _finite(number, name):
    number = float(number)
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def baseline(time, value, before):
    time, value = _waveform(time, value)
    before = _finite(before, "before")
    selected = time < before
    if not np.any(selected):
        raise MeasureError(f"no samples before {before:g} s")
    return float(np.mean(value[selected]))


def final_mean(time, value, last):
    time, value = _waveform(time, value)
    last = _finite(last, "last")
    if last <= 0:
        raise MeasureError("averaging span must be positive")
    if time[-1] - time[0] < last:
        raise MeasureError(f"record spans {time[-1] - time[0]:g} s, shorter than {last:g} s")
    return float(np.mean(value[time >= time[-1] - last]))


def absolute_peak(time, value, base):
    """Return (value - base, time) at the largest |value - base|."""
    time, value = _waveform(time, value)
    deviation = value - _finite(base, "base")
    index = int(np.argmax(np.abs(deviation)))
    if deviation[index] == 0:
        raise MeasureError("signal never leaves the baseline")
    if index == 0 or index == time.size - 1:
        raise MeasureError(f"peak at the edge of the record (t = {time[index]:g} s)")

    # fit a parabola through three samples
    centre = time[index]
    span = time[index + 1] - time[index - 1]
    offsets = (time[index - 1:index + 2] - centre) / span
    values = deviation[index - 1:index + 2]
    curvature, slope, offset = np.polyfit(offsets, values, 2)
    if curvature == 0 or curvature * deviation[index] > 0:
        return float(deviation[index]), float(centre)
    vertex = -slope / (2 * curvature)
    if not offsets[0] <= vertex <= offsets[2]:
        return float(deviation[index]), float(centre)
    peak = offset + slope * vertex + curvature * vertex**2
    return float(peak), float(centre + vertex * span)


def fwhm(time, value, base):
    time, value = _waveform(time, value)
    base = _finite(base, "base")
    peak, _ = absolute_peak(time, value, base)
    index = int(np.argmax(np.abs(value - base)))
    height = np.sign(peak) * (value - base)
    half = abs(peak) / 2

    # find the leading crossing
    below = np.nonzero(height[:index] < half)[0]
    if below.size == 0:
        raise MeasureError("no half-height crossing before the peak")
    left = int(below[-1])
    rise = _crossing(time[left], time[left + 1], height[left], height[left + 1], half)

    # find the trailing crossing
    below = np.nonzero(height[index + 1:] < half)[0]
    if below.size == 0:
        raise MeasureError("no half-height crossing after the peak")
    right = index + 1 + int(below[0])
    fall = _crossing(time[right - 1], time[right], height[right - 1], height[right], half)

    return float(fall - rise)


def _crossing(time_a, time_b, value_a, value_b, level):
    return time_a + (level - value_a) * (time_b - time_a) / (value_b - value_a)


def _excursion_after_peak(time, value, base, delay, window, side):
    """Return the largest excursion on one side of base (side +1: the peak's, -1: the far one)
    from delay to window after the peak, in % of |peak|."""
    time, value = _waveform(time, value)
    delay = _finite(delay, "delay")
    window = _finite(window, "window")
    if window <= 0 or not 0 <= delay < window:
        raise MeasureError("the span must start at or after the peak and before the window closes")
    base = _finite(base, "base")
    peak, peak_time = absolute_peak(time, value, base)
    if time[-1] < peak_time + window:
        raise MeasureError(
            f"record ends at {time[-1]:g} s, before the window closes at {peak_time + window:g} s"
        )

    # take the chosen side only
    selected = (time > peak_time) & (time >= peak_time + delay) & (time <= peak_time + window)
    if not np.any(selected):
        raise MeasureError("no samples in the span")
    largest = float(np.max(side * np.sign(peak) * (value[selected] - base)))
    if largest <= 0:
        return 0.0
    return 100 * largest / abs(peak)


def undershoot(time, value, base, window):
    """Return the far-side excursion after the peak in % of |peak|."""
    return _excursion_after_peak(time, value, base, 0.0, window, -1)


def same_side_tail(time, value, base, delay, window):
    """Return the largest excursion on the peak's side from delay to window after the peak, in % of |peak|."""
    if not _finite(delay, "delay") > 0:
        raise MeasureError("the tail span must start after the peak")
    return _excursion_after_peak(time, value, base, delay, window, 1)


def inl(charges, peaks):
    """Return the largest fit residual in % of the fitted full scale."""
    charges = np.asarray(charges, dtype=float)
    outputs = np.abs(np.asarray(peaks, dtype=float))
    if charges.ndim != 1 or charges.shape != outputs.shape:
        raise MeasureError("charges and peaks must be 1-D arrays of one length")
    if charges.size < 3:
        raise MeasureError(f"{charges.size} points, need at least 3")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(outputs))):
        raise MeasureError("non-finite charge or peak")
    if np.unique(charges).size != charges.size:
        raise MeasureError("charges must be distinct")

    # fit a straight line
    slope, offset = np.polyfit(charges, outputs, 1)
    fitted = slope * charges + offset
    full_scale = slope * charges.max() + offset
    if full_scale <= 0:
        raise MeasureError("fitted full-scale output is not positive")
    return float(100 * np.max(np.abs(outputs - fitted)) / full_scale)


def enc(frequency, density, gain):
    """Return the equivalent noise charge in electrons rms."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    gain = _finite(gain, "gain")
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise MeasureError("frequency and density must be 1-D arrays of one length")
    if frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequency points, need at least 2")
    if gain <= 0:
        raise MeasureError(f"gain must be positive, got {gain:g} V/C")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasureError("non-finite frequency or density")
    if np.any(density < 0):
        raise MeasureError("negative noise density")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency does not increase")

    # integrate the power density
    voltage = math.sqrt(trapezoid(density**2, frequency))
    return voltage / gain / ELECTRON_CHARGE


def settle_time(time, value, reference, tolerance, until):
    """Return the time after which value stays within tolerance of reference up to until."""
    time, value = _waveform(time, value)
    reference = _finite(reference, "reference")
    tolerance = _finite(tolerance, "tolerance")
    until = _finite(until, "until")
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    if time[-1] < until:
        raise MeasureError(f"record ends at {time[-1]:g} s, before {until:g} s")
    selected = time <= until
    outside = np.nonzero(np.abs(value[selected] - reference) > tolerance)[0]
    if outside.size == 0:
        return float(time[0])
    last = int(outside[-1])
    if last + 1 >= np.count_nonzero(selected):
        raise MeasureError(f"still {value[last] - reference:+.4g} from the reference at {time[last]:g} s")
    return float(time[last + 1])


def read_raw_ascii(path):
    """Read the single-point vectors of an ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    text = path.read_text()
    if "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasureError(f"{path}: no Variables or Values section")
    head, values = text.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].splitlines():
        fields = line.split()
        if len(fields) >= 2:
            name = fields[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    numbers = values.split()
    if not names or len(numbers) != len(names) + 1:
        raise MeasureError(f"{path}: {len(names)} variables but {max(len(numbers) - 1, 0)} values")
    try:
        data = [float(number) for number in numbers[1:]]
    except ValueError:
        raise MeasureError(f"{path}: values are not numeric") from None
    return dict(zip(names, data))


def noise_contributors(totals, prefix="onoise_total"):
    """Return (device, rms output noise) of each device, largest first."""
    devices = {name[len(prefix) + 1:]: value for name, value in totals.items()
               if name.startswith(prefix) and len(name) > len(prefix) + 1}
    if not devices:
        raise MeasureError(f"no {prefix} contributions")

    # drop the parts of each device
    parts = {name for name in devices
             if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in devices)}
    result = [(name, value) for name, value in devices.items() if name not in parts]
    for name, value in result:
        _finite(value, name)
    return sorted(result, key=lambda item: -item[1])


def block_noise(contributors, blocks, top="xdut"):
    """Return the rms output noise of each block, summing its devices in quadrature.

    blocks maps a block name to its instance under top (buffer: xbuf). A device outside every
    named block goes to "other".
    """
    powers = {name: 0.0 for name in blocks}
    powers["other"] = 0.0
    found = {name: 0 for name in blocks}
    instances = {instance.lower(): name for name, instance in blocks.items()}
    for device, noise in contributors:
        path = device.lower().split(".")
        block = "other"
        if top in path:
            below = path.index(top) + 1
            if below < len(path):
                block = instances.get(path[below], "other")
        powers[block] += _finite(noise, device) ** 2
        if block in found:
            found[block] += 1
    empty = [name for name, count in found.items() if count == 0]
    if empty:
        raise MeasureError(f"no noise contributor in {', '.join(empty)}")
    return {name: math.sqrt(power) for name, power in powers.items()}


def nearest_code(gains, target):
    """Return the index of the gain nearest the target; a tie keeps the lower code."""
    gains = np.asarray(gains, dtype=float)
    target = _finite(target, "target")
    if gains.ndim != 1 or gains.size == 0:
        raise MeasureError("no gains to choose from")
    if not np.all(np.isfinite(gains)):
        raise MeasureError("non-finite gain")
    return int(np.argmin(np.abs(gains - target)))


def decay_time(values, times):
    """Return the time constant of an exponential decay toward values[0] from two later samples."""
    base, first, second = (_finite(value, "sample") for value in values)
    start, end = (_finite(value, "time") for value in times)
    if end <= start:
        raise MeasureError("samples are not in time order")
    ratio = (base - first) / (base - second) if base != second else math.inf
    if not math.isfinite(ratio) or ratio <= 1:
        raise MeasureError(f"no decay between the samples (ratio {ratio:g})")
    return (end - start) / math.log(ratio)


def baseline_shifts(time, value, pulses, before):
    """Return the level just before each pulse after the first, and at the end, less the level before the first."""
    time, value = _waveform(time, value)
    before = _finite(before, "before")
    pulses = [_finite(pulse, "pulse time") for pulse in pulses]
    if len(pulses) < 2 or any(later <= earlier for earlier, later in zip(pulses, pulses[1:])):
        raise MeasureError("need two or more pulse times in order")
    if before <= 0 or pulses[0] - before < time[0]:
        raise MeasureError("no record before the first pulse")
    period = pulses[-1] - pulses[-2]
    if time[-1] < pulses[-1] + period - before:
        raise MeasureError(f"record ends at {time[-1]:g} s, before the last period does")
    reference = float(np.interp(pulses[0] - before, time, value))
    marks = [pulse - before for pulse in pulses[1:]] + [pulses[-1] + period - before]
    return [float(np.interp(mark, time, value)) - reference for mark in marks]
