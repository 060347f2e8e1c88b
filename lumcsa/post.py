"""Bench post-processing."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lumcsa import measure
from lumcsa.measure import MeasureError

PICO = 1e-12
MILLI = 1e-3
NANO = 1e-9

# A pulse must stand this many times above the largest pre-pulse ripple, so a dead
# channel or a record that misses the pulse fails instead of reporting its noise.
PULSE_MARGIN = 10


def log(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def load(folder, name, scale, columns):
    path = folder / name
    log(f"reading {path}")
    data = measure.read_wrdata(path)
    first = next(iter(data))
    if first != scale:
        raise MeasureError(f"{path}: first column is {first!r}, expected {scale!r}")
    missing = [column for column in columns if column not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (found {', '.join(data)})")
    return data


def load_transient(folder, name, node):
    data = load(folder, name, "time", [node])
    return data["time"], data[node]


def find_pulse(time, value, start):
    base = measure.baseline(time, value, start)
    peak, peak_time = measure.absolute_peak(time, value, base)
    if peak_time <= start:
        raise MeasureError(f"pulse not found: largest excursion at {peak_time:g} s, before the start {start:g} s")
    ripple = float(np.max(np.abs(value[time < start] - base)))
    if abs(peak) <= PULSE_MARGIN * ripple:
        raise MeasureError(f"pulse not found: peak {peak:g} V against a pre-pulse ripple of {ripple:g} V")
    log(f"baseline {base:.6g} V, peak {peak:.6g} V at {peak_time:.6g} s")
    return base, peak, peak_time


def charge_label(charge):
    return f"{charge / PICO:.6g}".replace(".", "p")


def run_pulse(arguments, folder):
    time, value = load_transient(folder, arguments.file, arguments.node)
    base, peak, _ = find_pulse(time, value, arguments.start)
    width = measure.fwhm(time, value, base)
    return [
        ("baseline", base),
        ("peak", peak),
        ("gain", abs(peak) / arguments.charge * PICO),
        ("fwhm", width / NANO),
    ]


def run_undershoot(arguments, folder):
    time, value = load_transient(folder, arguments.file, arguments.node)
    base, _, _ = find_pulse(time, value, arguments.start)
    figures = [("undershoot", measure.undershoot(time, value, base, arguments.window))]
    if arguments.tail_from is not None:
        figures.append(("tail", measure.same_side_tail(time, value, base, arguments.tail_from, arguments.window)))
    return figures


def run_linearity(arguments, folder):
    if len(arguments.files) != len(arguments.charges):
        raise MeasureError(f"{len(arguments.files)} files for {len(arguments.charges)} charges")
    labels = [charge_label(charge) for charge in arguments.charges]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"charges must be distinct, got {', '.join(labels)} pC")

    fitted = arguments.inl_charges or arguments.charges
    unknown = [charge_label(charge) for charge in fitted if charge_label(charge) not in labels]
    if unknown:
        raise MeasureError(f"INL charges {', '.join(unknown)} pC have no file")

    # measure each pulse
    peaks = []
    figures = []
    for name, charge, label in zip(arguments.files, arguments.charges, labels):
        time, value = load_transient(folder, name, arguments.node)
        _, peak, _ = find_pulse(time, value, arguments.start)
        peaks.append(peak)
        figures.append((f"gain_{label}", abs(peak) / charge * PICO))

    # check one polarity
    if len({math.copysign(1, peak) for peak in peaks}) != 1:
        raise MeasureError(f"pulses of both polarities: {', '.join(f'{peak:.4g}' for peak in peaks)} V")

    # fit the INL charges alone
    chosen = [labels.index(charge_label(charge)) for charge in fitted]
    inl = measure.inl([arguments.charges[index] for index in chosen], [peaks[index] for index in chosen])
    return [("inl", inl)] + figures


def run_noise(arguments, folder):
    spectrum = load(folder, arguments.spectrum, "frequency", [arguments.column])
    time, value = load_transient(folder, arguments.pulse, arguments.node)
    _, peak, _ = find_pulse(time, value, arguments.start)
    gain = abs(peak) / arguments.charge
    charge = measure.enc(spectrum["frequency"], spectrum[arguments.column], gain)
    figures = [("enc", charge), ("noise_gain", gain * PICO)]

    # list the largest contributors
    if arguments.contributions:
        path = folder / arguments.contributions
        log(f"reading {path}")
        totals = measure.read_raw_ascii(path)
        ranked = measure.noise_contributors(totals)
        for rank, (device, noise) in enumerate(ranked[: arguments.top], 1):
            electrons = noise / gain / measure.ELECTRON_CHARGE
            log(f"contributor {rank}: {device} {electrons:.0f} e-")

        # sum each block
        if arguments.blocks:
            for name, noise in measure.block_noise(ranked, dict(arguments.blocks)).items():
                figures.append((f"enc_{name}", noise / gain / measure.ELECTRON_CHARGE))
    return figures


def run_startup(arguments, folder):
    reference_time, reference = load_transient(folder, arguments.reference, arguments.node)
    time, value = load_transient(folder, arguments.file, arguments.node)

    # working baseline and gain from the operating-point start
    before = reference_time < arguments.reference_start
    level = measure.final_mean(reference_time[before], reference[before], arguments.last)
    _, reference_peak, _ = find_pulse(reference_time, reference, arguments.reference_start)
    reference_gain = abs(reference_peak) / arguments.charge * PICO
    log(f"working baseline {level:.6g} V, gain {reference_gain:.4g} V/pC")

    # settling before the pulse, which the deck may place after a longer ramp
    start = arguments.start
    if arguments.start_file:
        log(f"reading {folder / arguments.start_file}")
        start = measure.read_number(folder / arguments.start_file)
    settled = measure.settle_time(time, value, level, arguments.tolerance, start)

    # one pulse after the ramp, against the level just before it; a channel that settled in
    # another state shows another gain
    window = time >= start - arguments.last
    base, peak, _ = find_pulse(time[window], value[window], start)
    gain = abs(peak) / arguments.charge * PICO
    if abs(gain / reference_gain - 1) > arguments.match:
        raise MeasureError(f"gain {gain:.4g} V/pC after the ramp, {reference_gain:.4g} V/pC from the operating point")
    return [("settle", settled / 1e-6), ("gain_after", gain), ("gain_reference", reference_gain), ("baseline_after", base)]


def run_baseline(arguments, folder):
    time, value = load_transient(folder, arguments.file, arguments.node)
    return [("baseline", measure.final_mean(time, value, arguments.last) / MILLI)]


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def positive(text):
    value = number(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not positive")
    return value


def block_instance(text):
    name, _, instance = text.partition("=")
    if not name or not instance:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=INSTANCE")
    return name, instance


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.post", description="Print bench figures as 'name = number'.")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    benches = parser.add_subparsers(dest="bench", required=True)

    # pulse
    bench = benches.add_parser("pulse", help="gain, fwhm, peak and baseline of one pulse")
    bench.add_argument("--file", required=True)
    bench.add_argument("--node", required=True)
    bench.add_argument("--charge", type=positive, required=True, help="injected charge (C)")
    bench.add_argument("--start", type=number, required=True, help="pulse start (s)")
    bench.set_defaults(run=run_pulse)

    # undershoot
    bench = benches.add_parser("undershoot", help="far-side excursion after the peak")
    bench.add_argument("--file", required=True)
    bench.add_argument("--node", required=True)
    bench.add_argument("--start", type=number, required=True, help="pulse start (s)")
    bench.add_argument("--window", type=positive, required=True, help="search span after the peak (s)")
    bench.add_argument("--tail-from", type=positive, help="also print the same-side tail from this time after the peak (s)")
    bench.set_defaults(run=run_undershoot)

    # linearity
    bench = benches.add_parser("linearity", help="INL and gain of a set of pulses")
    bench.add_argument("--files", nargs="+", required=True)
    bench.add_argument("--charges", nargs="+", type=positive, required=True, help="charges in file order (C)")
    bench.add_argument("--inl-charges", nargs="+", type=positive, help="charges of the INL fit (default: all)")
    bench.add_argument("--node", required=True)
    bench.add_argument("--start", type=number, required=True, help="pulse start (s)")
    bench.set_defaults(run=run_linearity)

    # noise
    bench = benches.add_parser("noise", help="ENC from an output noise spectrum and a pulse")
    bench.add_argument("--spectrum", required=True)
    bench.add_argument("--column", default="onoise_spectrum", help="noise density column (V/rtHz)")
    bench.add_argument("--pulse", required=True)
    bench.add_argument("--node", required=True)
    bench.add_argument("--charge", type=positive, required=True, help="injected charge (C)")
    bench.add_argument("--start", type=number, required=True, help="pulse start (s)")
    bench.add_argument("--contributions", help="ASCII raw file of integrated noise per device")
    bench.add_argument("--top", type=int, default=12, help="contributors to list")
    bench.add_argument("--blocks", nargs="+", type=block_instance, help="NAME=INSTANCE under xdut, summed per block")
    bench.set_defaults(run=run_noise)

    # baseline
    bench = benches.add_parser("baseline", help="mean output at the end of a transient")
    bench.add_argument("--file", required=True)
    bench.add_argument("--node", required=True)
    bench.add_argument("--last", type=positive, required=True, help="averaging span at the end (s)")
    bench.set_defaults(run=run_baseline)

    # startup
    bench = benches.add_parser("startup", help="settling after a supply ramp, then the gain of one pulse")
    bench.add_argument("--file", required=True)
    bench.add_argument("--reference", required=True, help="record from the operating point")
    bench.add_argument("--node", required=True)
    bench.add_argument("--last", type=positive, required=True, help="averaging span of the reference (s)")
    bench.add_argument("--tolerance", type=positive, required=True, help="settling band (V)")
    start = bench.add_mutually_exclusive_group(required=True)
    start.add_argument("--start", type=number, help="pulse start after the ramp (s)")
    start.add_argument("--start-file", help="file holding the pulse start after the ramp (s)")
    bench.add_argument("--charge", type=positive, required=True, help="injected charge (C)")
    bench.add_argument("--reference-start", type=number, required=True, help="pulse start in the reference (s)")
    bench.add_argument("--match", type=positive, required=True, help="largest relative gain difference after the ramp")
    bench.set_defaults(run=run_startup)

    return parser


def main(argv=None):
    parser = build_parser()
    arguments = parser.parse_args(argv)

    # locate the run folder
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: set SIGNOFF_DIR or pass --dir")
    folder = Path(folder)
    if not folder.is_dir():
        parser.error(f"run folder {folder} does not exist")

    # measure
    log(f"{arguments.bench} in {folder}")
    try:
        figures = arguments.run(arguments, folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (OSError, MeasureError) as error:
        log(f"error: {error}")
        return 1

    # report
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    log(f"{arguments.bench} done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
