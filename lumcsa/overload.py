"""Overload, ENC against Cdet, power by block"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from lumcsa import measure
from lumcsa.measure import MeasureError
from lumcsa.plot import figure, save

CONFIG = "signoff/lumcsa.toml"
BUILD = Path("build")
CORNERS = ["tt", "ss_cold", "ff_hot"]
CHARGES = ["4", "10"]
CAPACITANCES = ["5p", "10p", "20p", "30p", "40p"]
BLOCKS = ["preamp", "shaper1", "shaper2", "buffer", "bias"]
FULL_SCALE = 1.0
POWER_MATCH = 0.5


def log(message):
    print(f"overload: {message}", file=sys.stderr, flush=True)


# reading the node record
def read_nodes(path):
    """Read a wrdata file of many vectors, whose scale ngspice repeats between column groups."""
    names, table = measure.read_table(path)
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, expected 'time'")

    # check each copy of the scale, then keep the node voltages
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    nodes = {}
    for index, name in enumerate(names[1:], 1):
        if name == "time":
            if not np.array_equal(table[:, index], time):
                raise MeasureError(f"{path}: time column {index + 1} differs from the first")
            continue
        if name.endswith("#branch"):
            continue
        if name in nodes:
            raise MeasureError(f"{path}: node {name} appears twice")
        nodes[name] = table[:, index]
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return time, nodes


def node_shifts(time, nodes, before, last):
    """Return each node's mean over the final span less its mean over the window before the pulse."""
    time = np.asarray(time, dtype=float)
    start, end = before
    if not end > start:
        raise MeasureError(f"empty window before the pulse, {start:g} to {end:g} s")
    if not last > 0:
        raise MeasureError("final span must be positive")
    early = (time >= start) & (time < end)
    late = time >= time[-1] - last
    if np.count_nonzero(early) < 2:
        raise MeasureError(f"fewer than 2 samples from {start:g} to {end:g} s")
    if time[-1] - last <= end:
        raise MeasureError(f"record ends at {time[-1]:g} s, too soon for a final span of {last:g} s")
    return {name: float(np.mean(value[late]) - np.mean(value[early])) for name, value in nodes.items()}


def latched(shifts, tolerance):
    """Return (node, shift) of every node left beyond the tolerance, largest first."""
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    off = [(name, shift) for name, shift in shifts.items() if abs(shift) > tolerance]
    return sorted(off, key=lambda item: -abs(item[1]))


def fit_line(x, y):
    """Return slope and intercept of a least-squares straight line."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("x and y must be 1-D arrays of one length")
    if x.size < 3:
        raise MeasureError(f"{x.size} points, need at least 3")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("non-finite point")
    if np.unique(x).size != x.size:
        raise MeasureError("x values must be distinct")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def picofarads(text):
    match = re.fullmatch(r"([0-9.]+)p", text)
    if not match:
        raise MeasureError(f"{text} is not a capacitance in pF")
    return float(match.group(1))


# running signoff
def simulate(benches, corner, folder, at=None):
    """Run benches at one corner, two simulations at a time, and return the figures of each run."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "-j", "2", "--out", str(folder)]
    if at:
        command += ["--at", at]
    log("running " + " ".join(command))
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    runs = {}
    for line in process.stdout:
        line = line.rstrip()
        log(f"  {line}")
        run = parse_summary(line, benches, corner)
        if run:
            runs[run[0]] = run[1]
    process.wait()
    return runs


def parse_summary(line, benches, corner):
    """Return ((bench, setting), figures) from a line such as 'noise tt cdet=5p: enc=1329.5, ...'."""
    match = re.fullmatch(r"(\S+) (\S+)(?: (\S+=\S+))?: (.*)", line)
    if not match or match.group(1) not in benches or match.group(2) != corner:
        return None
    figures = {}
    for item in match.group(4).split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            return None
        try:
            figures[name] = float(value)
        except ValueError:
            return None
    return (match.group(1), match.group(3) or ""), figures


def need(runs, key, names):
    figures = runs.get(key)
    if figures is None:
        raise MeasureError(f"no figures from {' '.join(key)}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{' '.join(key)} printed no {', '.join(missing)}")
    return figures


# writing results
def write_table(folder, name, header, rows, notes=()):
    with open(folder / f"{name}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    if notes:
        lines += [""] + list(notes)
    (folder / f"{name}.md").write_text("\n".join(lines) + "\n")
    log(f"wrote {folder / name}.md and .csv")
    print("\n".join(lines))


def number(value):
    return f"{value:g}"


def recovery(time, recovered):
    return number(time) if recovered else f"not by 40 (last exit at {number(time)})"


# overload recovery
def overload():
    folder = BUILD / "overload"
    folder.mkdir(parents=True, exist_ok=True)
    names = ["recovery_us", "recovered", "excursion_mv", "out_min", "out_max", "x_min", "x_recovery_us",
             "x_recovered", "in_max", "latched", "largest_shift_mv"]
    header = ["Corner", "Charge (pC)", "OUT recovery (us)", "Largest excursion (mV)", "OUT low (V)",
              "OUT high (V)", "X low (V)", "X recovery (us)", "IN high (V)", "Nodes off by 10 mV at 40 us",
              "Largest shift at 40 us (mV)", "Node"]
    rows = []
    failures = []
    for corner in CORNERS:
        runs = simulate(["overload"], corner, folder / corner, at="qpc=" + ",".join(CHARGES))
        for charge in CHARGES:
            key = ("overload", f"qpc={float(charge)}")
            try:
                figures = need(runs, key, names)
            except MeasureError as error:
                failures.append(f"{corner}: {error}")
                rows.append([corner, charge] + ["failed"] * (len(header) - 2))
                continue
            if figures["latched"]:
                failures.append(f"{corner}, {charge} pC: {figures['latched']:g} nodes left off their level")
            post = folder / corner / "spec" / "overload" / f"{corner}_qpc_{float(charge)}" / "post.log"
            match = re.search(r"largest shift (\S+) ", post.read_text()) if post.is_file() else None
            rows.append([
                corner, charge,
                recovery(figures["recovery_us"], figures["recovered"]),
                number(figures["excursion_mv"]),
                number(figures["out_min"]), number(figures["out_max"]), number(figures["x_min"]),
                recovery(figures["x_recovery_us"], figures["x_recovered"]),
                number(figures["in_max"]), number(figures["latched"]), number(figures["largest_shift_mv"]),
                match.group(1) if match else "not logged",
            ])
    notes = [f"Recovery is from the injection at 2 us until OUT stays within 10 mV "
             f"(1 % of the {FULL_SCALE:g} V full scale) of its level before the pulse, and X within 10 mV of its "
             f"own. The run ends at 40 us. A node is off when its mean over the last 2 us differs from its mean "
             f"from 1 to 2 us by more than 10 mV."]
    write_table(folder, "overload", header, rows, notes)

    # OUT for both charges at tt
    fig, axes = figure("OUT after 4 and 10 pC at tt", "time (us)", "OUT (V)")
    for charge in CHARGES:
        path = folder / "tt" / "spec" / "overload" / f"tt_qpc_{float(charge)}" / "overload.dat"
        if not path.is_file():
            failures.append(f"tt: no {path}")
            continue
        data = np.loadtxt(path, skiprows=1)
        axes.plot(data[:, 0] * 1e6, data[:, 1], lw=1.2, label=f"{charge} pC")
    axes.set_xlim(0, 12)
    axes.legend(fontsize=8)
    save(fig, folder / "overload_tt.png")
    return failures


# ENC against detector capacitance
def enc_cdet():
    folder = BUILD / "enc_cdet"
    folder.mkdir(parents=True, exist_ok=True)
    runs = simulate(["noise"], "tt", folder / "tt", at="cdet=" + ",".join(CAPACITANCES))
    rows = []
    points = []
    failures = []
    for capacitance in CAPACITANCES:
        try:
            figures = need(runs, ("noise", f"cdet={capacitance}"), ["enc", "noise_gain"])
        except MeasureError as error:
            failures.append(f"tt: {error}")
            rows.append([picofarads(capacitance)] + ["failed"] * 8)
            continue
        points.append((picofarads(capacitance), figures["enc"], figures.get("enc_preamp", math.nan)))
        rows.append([number(picofarads(capacitance))] + [number(figures.get(name, math.nan)) for name in
                    ["enc", "noise_gain", "enc_preamp", "enc_shaper1", "enc_shaper2", "enc_buffer", "enc_bias",
                     "enc_other"]])
    header = ["Cdet (pF)", "ENC (e-)", "Gain (V/pC)", "Preamp (e-)", "Shaper1 (e-)", "Shaper2 (e-)",
              "Buffer (e-)", "Bias (e-)", "Other (e-)"]

    # straight lines through the total and through the preamp's share
    notes = []
    fits = []
    if len(points) == len(CAPACITANCES):
        cdet = [point[0] for point in points]
        for label, column in [("ENC", 1), ("preamp share", 2)]:
            values = [point[column] for point in points]
            slope, intercept = fit_line(cdet, values)
            residual = max(abs(value - (slope * x + intercept)) for x, value in zip(cdet, values))
            fits.append((label, slope, intercept, residual))
            notes.append(f"Straight-line fit of the {label}: {slope:.1f} e-/pF, intercept {intercept:.0f} e- "
                         f"at 0 pF, largest residual {residual:.0f} e-.")
        with open(folder / "enc_cdet_fit.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["figure", "slope_e_per_pf", "intercept_e", "largest_residual_e"])
            writer.writerows([[label, f"{slope:.4g}", f"{intercept:.4g}", f"{residual:.4g}"]
                              for label, slope, intercept, residual in fits])
    write_table(folder, "enc_cdet", header, rows, notes)

    # ENC and fit against Cdet
    if points:
        cdet, enc, preamp = (np.array(values) for values in zip(*points))
        fig, axes = figure("ENC against detector capacitance, tt", "Cdet (pF)", "ENC (e- rms)")
        axes.plot(cdet, enc, "o", label="noise bench")
        axes.plot(cdet, preamp, "s", ms=4, label="preamp share")
        if fits:
            _, slope, intercept, _ = fits[0]
            span = np.linspace(0, cdet.max(), 50)
            axes.plot(span, slope * span + intercept, lw=1, label=f"{slope:.1f} e-/pF + {intercept:.0f} e-")
        axes.set_xlim(0, None)
        axes.set_ylim(0, None)
        axes.legend(fontsize=8)
        save(fig, folder / "enc_cdet.png")
    return failures


# power by block
def power_blocks():
    folder = BUILD / "power_blocks"
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"power_{block}" for block in BLOCKS] + ["power_sum", "power_channel"]
    header = ["Corner"] + [f"{block.capitalize()} (uW)" for block in BLOCKS] + \
             ["Sum (uW)", "Power bench (mW)", "Difference (%)", "Within 0.5 %"]
    rows = []
    split = {}
    failures = []
    for corner in CORNERS:
        runs = simulate(["power_blocks", "power"], corner, folder / corner)
        try:
            blocks = need(runs, ("power_blocks", ""), names)
            total = need(runs, ("power", ""), ["power"])["power"]
        except MeasureError as error:
            failures.append(f"{corner}: {error}")
            rows.append([corner] + ["failed"] * (len(header) - 1))
            continue
        difference = 100 * (blocks["power_sum"] / (1000 * total) - 1)
        agrees = abs(difference) <= POWER_MATCH
        if not agrees:
            failures.append(f"{corner}: block sum {blocks['power_sum']:g} uW against {total:g} mW")
        split[corner] = [blocks[f"power_{block}"] for block in BLOCKS]
        rows.append([corner] + [number(blocks[name]) for name in names[:-1]] +
                    [number(total), f"{difference:+.3f}", "yes" if agrees else "no"])
    write_table(folder, "power_blocks", header, rows)

    # stacked bars by corner
    if split:
        fig, axes = figure("Idle power by block", "corner", "power (uW)")
        bottom = np.zeros(len(split))
        for index, block in enumerate(BLOCKS):
            values = np.array([split[corner][index] for corner in split])
            axes.bar(list(split), values, bottom=bottom, width=0.5, label=block)
            bottom += values
        axes.set_xlim(-0.5, len(split) + 0.6)
        axes.legend(fontsize=7, loc="center right")
        save(fig, folder / "power_blocks.png")
    return failures


# bench post-processing: nodes left off their level
def nodes(arguments):
    folder = Path(arguments.dir or os.environ.get("SIGNOFF_DIR", "."))
    path = folder / arguments.file
    log(f"reading {path}")
    time, voltages = read_nodes(path)
    for name in arguments.ignore:
        voltages.pop(name, None)
    shifts = node_shifts(time, voltages, arguments.before, arguments.last)
    off = latched(shifts, arguments.tolerance)
    largest = max(shifts, key=lambda name: abs(shifts[name]))
    log(f"{len(shifts)} nodes, largest shift {largest} {1000 * shifts[largest]:+.3g} mV")
    for name, shift in off:
        log(f"latched: {name} {1000 * shift:+.4g} mV")
    print(f"latched = {len(off)}")
    print(f"largest_shift_mv = {1000 * abs(shifts[largest]):.4g}")


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.overload")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("overload", help="recovery from 4 and 10 pC at every corner")
    commands.add_parser("enc_cdet", help="ENC at tt against the detector capacitance")
    commands.add_parser("power_blocks", help="idle power of each block at every corner")
    command = commands.add_parser("nodes", help="nodes left off their level after the pulse")
    command.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    command.add_argument("--file", required=True)
    command.add_argument("--before", nargs=2, type=float, required=True, help="window before the pulse (s)")
    command.add_argument("--last", type=float, required=True, help="final span (s)")
    command.add_argument("--tolerance", type=float, required=True, help="largest shift (V)")
    command.add_argument("--ignore", nargs="*", default=[], help="fixture nodes that hold the pulse")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        if arguments.command == "nodes":
            nodes(arguments)
            return 0
        failures = {"overload": overload, "enc_cdet": enc_cdet, "power_blocks": power_blocks}[arguments.command]()
    except (OSError, MeasureError) as error:
        log(f"error: {error}")
        return 1
    for failure in failures:
        log(f"failed: {failure}")
    log(f"{arguments.command} done" + (f", {len(failures)} failed" if failures else ""))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
