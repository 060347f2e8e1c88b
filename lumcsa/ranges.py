"""Operating ranges of the pins"""

import argparse
import csv
import datetime
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lumcsa import measure
from lumcsa.measure import MeasureError
from lumcsa.plot import figure, plt, save

CONFIG = "signoff/lumcsa.toml"
LIMITS = Path("signoff/lumcsa.limits.toml")
FIXTURE = Path("benches/fixture.sp")
CORNER = "tt"
CORES = 2
OUTPUT = Path("build/ranges")
RUNS = OUTPUT / "runs"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.I)
FIGURE_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<body>.*)$")
PAIR = re.compile(r"^(\w+)=(\S+)$")


@dataclass
class Row:
    label: str
    bench: str
    name: str
    unit: str
    limit: dict = None
    digits: int = 3


@dataclass
class Sweep:
    key: str
    title: str
    parameter: str
    values: list
    unit: str
    scale: float
    rows: list
    note: str = ""
    labels: list = None


def log(message):
    print(f"ranges: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MeasureError(f"{text!r} is not finite")
    return value


def parse_figures(line):
    """Split a figure line of signoff sim into its bench, corner, settings and figures."""
    match = FIGURE_LINE.match(line.strip())
    if not match:
        raise MeasureError(f"not a figure line: {line.strip()!r}")
    at = tuple(match.group("at").split())
    figures = {}
    for part in match.group("body").split(", "):
        pair = PAIR.match(part.strip())
        if not pair:
            raise MeasureError(f"{match.group('bench')} {' '.join(at)}: {part.strip()!r} is not name=number")
        name, text = pair.groups()
        if name in figures:
            raise MeasureError(f"{match.group('bench')} {' '.join(at)}: {name} printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise MeasureError(f"{match.group('bench')} {' '.join(at)}: {name}={text} is not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{match.group('bench')} {' '.join(at)}: {name} is not finite")
    return match.group("bench"), match.group("corner"), at, figures


def fixture_defaults(path=FIXTURE):
    defaults = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                name, _, text = word.partition("=")
                defaults[name.lower()] = text
    return defaults


def limit(name):
    spec = next((row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row["name"] == name), None)
    if spec is None:
        raise MeasureError(f"{LIMITS} has no row {name}")
    return {key: spec[key] for key in ("min", "max") if key in spec}


def limit_text(spec):
    if not spec:
        return ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "max" in spec:
        return f"{spec['max']:g} or less"
    return f"{spec['min']:g} or more"


def misses(spec, value):
    return bool(spec) and (value < spec.get("min", -math.inf) or value > spec.get("max", math.inf))


def sweeps():
    gain = Row("Gain at 1 pC, code 0", "pulse", "gain_code0", "V/pC", limit("gain"), 4)
    width = Row("FWHM at 1 pC, code 0", "pulse", "fwhm_code0", "ns", limit("fwhm"), 1)
    code = Row("Code the gain search chose", "pulse", "code", "", None, 0)
    noise = Row("ENC with 10 pF", "noise", "enc", "e-", limit("enc"), 0)
    power = Row("Power", "power", "power", "mW", limit("power"), 3)
    tau = Row("Preamp decay time tau1, chosen code", "pulse", "tau1", "us", None, 3)
    inl = Row("INL, 0.25 to 2 pC", "linearity", "inl", "%", limit("inl"), 2)
    undershoot = Row("Undershoot at 2 pC", "undershoot", "undershoot", "%", limit("undershoot"), 3)
    baseline = Row("OUT baseline, code 0", "pulse", "baseline_code0", "V", None, 4)
    shift = Row("Baseline shift from 0 nA", "pulse", "baseline_shift", "mV", None, 1)
    settle = Row("Settling, from the start of the ramp", "startup", "settle", "us", limit("startup"), 1)
    settle_end = Row("Settling, from the end of the ramp", "startup", "settle_after_ramp", "us", None, 1)
    gain_after = Row("Gain after the ramp, 1 pC", "startup", "gain_after", "V/pC", None, 4)
    gain_reference = Row("Gain from the operating point, 1 pC", "startup", "gain_reference", "V/pC", None, 4)
    baseline_after = Row("OUT baseline after the ramp", "startup", "baseline_after", "V", None, 4)
    return [
        Sweep("ibias", "Bias current IBIAS", "ibias", ["8u", "9u", "10u", "11u", "12u"], "uA", 1e-6,
              [gain, width, code, noise, power]),
        Sweep("vfb", "Feedback gate VFB", "vfb_drop", ["0.05", "0.075", "0.1", "0.125", "0.15"], "V", 1,
              [gain, width, code, tau, noise, power],
              "The columns give VDD - VFB, so 0.05 V puts VFB closest to VDD."),
        Sweep("vpre", "Baseline pin VPRE", "vpre", ["1.1", "1.2", "1.3", "1.4", "1.5"], "V", 1,
              [gain, width, code, noise, power, inl],
              "INL was run at 1.1 V and 1.5 V only."),
        Sweep("leakage", "Detector leakage into IN", "ileak", ["0", "1n", "2n", "5n", "10n"], "nA", 1e-9,
              [undershoot, baseline, shift],
              "The pulse bench prints the baseline to 0.1 mV, which sets the resolution of the shift."),
        Sweep("startup", "Power-up after a supply ramp", "tramp", ["1u", "10u", "1m"], "us", 1e-6,
              [settle, settle_end, gain_after, gain_reference, baseline_after],
              "Settling is counted from the start of the ramp as the start-up bench prints it, and also from "
              "the end of the ramp. The start-up limit is set for the 10 us ramp, so the 1 ms ramp misses it "
              "by its own length.", ["1 us", "10 us", "1 ms"]),
    ]


def runs(ranges):
    # one signoff call per parameter and bench group, the pin defaults once without --at
    defaults = fixture_defaults()
    plan = [("nominal", ["pulse", "noise", "power", "undershoot", "startup"], None, [])]
    groups = {"ibias": [["pulse", "noise", "power"]], "vfb": [["pulse", "noise", "power"]],
              "vpre": [["pulse", "noise", "power"], ["linearity"]], "leakage": [["undershoot", "pulse"]],
              "startup": [["startup"]]}
    for sweep in ranges:
        nominal = spice_number(defaults[sweep.parameter])
        for benches in groups[sweep.key]:
            values = [value for value in sweep.values if spice_number(value) != nominal]
            if benches == ["linearity"]:
                values = [sweep.values[0], sweep.values[-1]]
            plan.append((f"{sweep.key}_{benches[0]}", benches, sweep.parameter, values))
    return plan


def signoff_lines(command, path, reuse):
    """Run a signoff command, echoing its lines, and keep them in path; with reuse, read path instead."""
    if reuse:
        log(f"reading {path}")
        return path.read_text().splitlines()
    lines = []
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line.rstrip("\n"))
            log(f"  {line.rstrip()}")
    # a missed row exits non-zero, and every point is still read from the lines
    if process.returncode != 0:
        log(f"signoff exited with {process.returncode}")
    path.write_text("\n".join(lines) + "\n")
    return lines


def simulate(name, benches, parameter, values, reuse):
    # --samples 0 leaves out the mismatch rows, because the undershoot bench would otherwise draw 30 samples
    command = ["signoff", "sim", CONFIG, *benches, "--corner", CORNER, "--samples", "0", "-j", str(CORES),
               "--out", str(RUNS / name)]
    if parameter:
        command += ["--at", f"{parameter}={','.join(values)}"]
    if not reuse:
        log(f"running {' '.join(benches)} at {CORNER}" + (f", {parameter} = {', '.join(values)}" if parameter else ""))
    return signoff_lines(command, RUNS / f"{name}.log", reuse)


def collect(plan, reuse):
    results = {}
    problems = []
    for name, benches, parameter, values in plan:
        for line in simulate(name, benches, parameter, values, reuse):
            words = line.split(" ", 1)
            if words[0] not in benches or len(words) < 2 or not words[1].startswith(CORNER):
                continue
            try:
                bench, corner, at, figures = parse_figures(line)
            except MeasureError as error:
                problems.append(f"{name}: {error}")
                continue
            results[(bench, at)] = (name, figures)
    return results, problems


def cell(results, sweep, row, value, defaults):
    # figures at the pin default come from the run without --at
    nominal = spice_number(defaults[sweep.parameter]) == spice_number(value)
    at = () if nominal else (f"{sweep.parameter}={value}",)
    if row.name == "baseline_shift":
        here = cell(results, sweep, Row("", "pulse", "baseline_code0", ""), value, defaults)
        zero = cell(results, sweep, Row("", "pulse", "baseline_code0", ""), sweep.values[0], defaults)
        return None if here is None or zero is None else 1000 * (here - zero)
    if row.name == "settle_after_ramp":
        settle = cell(results, sweep, Row("", "startup", "settle", ""), value, defaults)
        return None if settle is None else settle - spice_number(value) / 1e-6
    entry = results.get((row.bench, at))
    if entry is None or row.name not in entry[1]:
        return None
    return entry[1][row.name]


def planned(plan, sweep, row, value, defaults):
    nominal = spice_number(defaults[sweep.parameter]) == spice_number(value)
    return any(row.bench in benches and (parameter is None if nominal else parameter == sweep.parameter and value in values)
               for _, benches, parameter, values in plan)


def number_text(value, digits, ran=True, spec=None):
    if value is None:
        return "failed" if ran else ""
    text = f"{value:,.{digits}f}" if abs(value) >= 1000 else f"{value:.{digits}f}"
    return f"{text} (miss)" if misses(spec, value) else text


def column_label(sweep, value):
    if sweep.labels:
        return sweep.labels[sweep.values.index(value)]
    return f"{spice_number(value) / sweep.scale:g} {sweep.unit}"


def write_tables(ranges, plan, results, problems, defaults):
    OUTPUT.mkdir(parents=True, exist_ok=True)
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")

    # long table for the datasheet scripts
    with open(OUTPUT / "ranges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "parameter", "setting", "figure", "bench", "corner", "value", "unit", "status"])
        for sweep in ranges:
            for value in sweep.values:
                for row in sweep.rows:
                    result = cell(results, sweep, row, value, defaults)
                    if result is None:
                        status = "failed" if planned(plan, sweep, row, value, defaults) else "not run"
                    else:
                        status = "miss" if misses(row.limit, result) else ("met" if row.limit else "")
                    writer.writerow([sweep.key, sweep.parameter, value, row.name, row.bench, CORNER,
                                     "" if result is None else f"{result:.6g}", row.unit, status])
    log(f"wrote {OUTPUT / 'ranges.csv'}")

    # one markdown table for each range
    lines = ["# Operating ranges of the pins", "",
             f"Each figure is from `signoff sim {CONFIG} BENCH --corner {CORNER}` with one pin parameter set by "
             "`--at`, on the extracted core with the other blocks from their schematics, at trim code 0 unless "
             f"the row says otherwise. The figures at the default of each pin are from one run without `--at`. "
             f"The runs were made on {today}.", ""]
    for sweep in ranges:
        lines += [f"## {sweep.title}", ""]
        if sweep.note:
            lines += [sweep.note, ""]
        header = ["Figure", "Unit", "Bench", "Corner", "Limit", *(column_label(sweep, value) for value in sweep.values)]
        lines += ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
        for row in sweep.rows:
            cells = [number_text(cell(results, sweep, row, value, defaults), row.digits,
                                 planned(plan, sweep, row, value, defaults), row.limit) for value in sweep.values]
            lines.append("| " + " | ".join([row.label, row.unit, row.bench, CORNER, limit_text(row.limit), *cells]) + " |")
        lines.append("")
    if problems:
        lines += ["## Runs that printed no figures", "", *(f"- {problem}" for problem in problems), ""]
    (OUTPUT / "ranges.md").write_text("\n".join(lines))
    log(f"wrote {OUTPUT / 'ranges.md'}")


def plot_sweep(sweep, results, defaults):
    rows = [row for row in sweep.rows if row.name != "code"]
    columns = max(2, math.ceil(len(rows) / 2))
    fig, grid = plt.subplots(2, columns, figsize=(3.2 * columns, 4.4), dpi=100)
    for axes, row in zip(grid.flat, rows):
        points = [(spice_number(value) / sweep.scale, cell(results, sweep, row, value, defaults)) for value in sweep.values]
        points = [(x, y) for x, y in points if y is not None]
        # a row run at a few settings gets bare points
        style = "o-" if len(points) == len(sweep.values) else "o"
        axes.plot([x for x, _ in points], [y for _, y in points], style, lw=1.2, ms=4)
        axes.set_title(row.label, fontsize=9)
        axes.set_xlabel(f"{sweep.parameter} ({sweep.unit})", fontsize=8)
        axes.set_ylabel(row.unit, fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, alpha=0.3)
    for axes in list(grid.flat)[len(rows):]:
        axes.set_visible(False)
    fig.suptitle(f"{sweep.title}, {CORNER}", fontsize=10)
    save(fig, OUTPUT / f"ranges_{sweep.key}.png")


def plot_startup(sweep, defaults):
    # OUT against time from the end of each ramp
    fig, axes = figure(f"OUT after a supply ramp, {CORNER}", "time after the end of the ramp (us)", "OUT (V)")
    nominal = spice_number(defaults[sweep.parameter])
    for value in sweep.values:
        if spice_number(value) == nominal:
            folder = RUNS / "nominal" / "spec" / "startup" / CORNER
        else:
            folder = RUNS / "startup_startup" / "spec" / "startup" / f"{CORNER}_{sweep.parameter}_{value}"
        try:
            data = measure.read_wrdata(folder / "startup.dat")
        except (OSError, MeasureError) as error:
            log(f"no start-up record for {value}: {error}")
            continue
        time = data["time"] - spice_number(value)
        axes.plot(time / 1e-6, data["out"], lw=1.0, label=f"{column_label(sweep, value)} ramp")
    axes.set_xlim(-100, 520)
    axes.legend(fontsize=8)
    save(fig, OUTPUT / f"ranges_{sweep.key}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.ranges", description="Operating ranges of the pins at tt.")
    parser.add_argument("--reuse", action="store_true", help="read the figures of the last runs instead of simulating")
    arguments = parser.parse_args(argv)

    ranges = sweeps()
    defaults = fixture_defaults()
    RUNS.mkdir(parents=True, exist_ok=True)
    plan = runs(ranges)
    log(f"{len(plan)} signoff calls")
    results, problems = collect(plan, arguments.reuse)
    for problem in problems:
        log(f"problem: {problem}")

    # tables and plots
    write_tables(ranges, plan, results, problems, defaults)
    for sweep in ranges:
        if sweep.key == "startup":
            plot_startup(sweep, defaults)
        else:
            plot_sweep(sweep, results, defaults)
    return 0


if __name__ == "__main__":
    sys.exit(main())
