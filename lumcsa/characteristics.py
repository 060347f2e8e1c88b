"""Datasheet tables from a sign-off run"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from lumcsa.measure import MeasureError

CONFIG = Path("signoff/lumcsa.toml")
RUN = Path("build/signoff/lumcsa")
OUTPUT = Path("doc/characteristics.rst")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# rows at every corner, in datasheet order: row, label, digits
CORNER_ROWS = [
    ("gain", "Gain at 1 pC", 3),
    ("gain_small", "Gain at 5 fC", 3),
    ("fwhm", "FWHM at 1 pC", 0),
    ("undershoot", "Undershoot at 2 pC", 2),
    ("inl", "INL, 0.25 to 2 pC", 2),
    ("power_max", "Power", 3),
    ("pm_preamp", "Phase margin, preamp", 0),
    ("pm_shaper1", "Phase margin, shaper1", 0),
    ("pm_shaper2", "Phase margin, shaper2", 0),
    ("pm_buffer", "Phase margin, buffer", 0),
    ("startup", "Settling after a 10 us ramp", 0),
    ("model_agreement", "Model peak against transistors at 1 pC", 2),
    ("pileup", "Baseline shift, 2 pC every 100 us (model, stretch)", 3),
]

# rows at tt alone or under mismatch
TYPICAL_ROWS = [
    ("function_tt", "Gain at 1 pC, main function", 3),
    ("enc", "ENC with 10 pF", 0),
    ("enc_stretch", "ENC with 10 pF, stretch", 0),
    ("power", "Power", 3),
    ("undershoot_mismatch", "Undershoot at 2 pC, worst of 30 mismatch samples", 2),
    ("baseline_sigma", "Baseline sigma, 30 mismatch samples", 1),
    ("mos_ratio_spread", "MOS resistor ratio spread, 30 mismatch samples (stretch)", 4),
]

# printed figures that no row holds: bench, figure, label, digits
FIGURES = [
    ("pulse", "code", "Trim code chosen", 0),
    ("pulse", "p_offset", "P - V_in (mV)", 2),
    ("pulse", "vref_offset", "VREF - V_in (mV)", 2),
    ("pulse", "tau1", "tau1 from the decay of X (us)", 2),
    ("pulse", "baseline", "OUT at rest (V)", 4),
    ("linearity", "gain_0p02", "Gain at 0.02 pC (V/pC)", 3),
    ("linearity", "gain_0p1", "Gain at 0.1 pC (V/pC)", 3),
    ("linearity", "gain_0p6", "Gain at 0.6 pC (V/pC)", 3),
    ("linearity", "gain_0p8", "Gain at 0.8 pC (V/pC)", 3),
    ("linearity", "gain_2", "Gain at 2 pC (V/pC)", 3),
    ("undershoot", "tail", "Same-side tail 1 to 20 us after the peak (%)", 3),
]


def log(message):
    print(f"characteristics: {message}", file=sys.stderr, flush=True)


def corner_names(config):
    limits = tomllib.loads(Path(config["include"]).read_text())
    return [corner["name"] for corner in limits.get("corner", []) + config.get("corner", [])]


def spec_rows(config):
    limits = tomllib.loads(Path(config["include"]).read_text())
    return {row["name"]: row for row in limits.get("spec", []) + config.get("spec", [])}


def read_values(run):
    path = run / "spec" / "values.csv"
    log(f"reading {path}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise MeasureError(f"{path}: {record} has no numeric value") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {record['row']} at {record['where']} is not finite")
            values[(record["row"], record["where"])] = value
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def read_figures(run, bench, corner):
    """Return the figures that a bench printed at a corner, from its run folder's logs."""
    folder = run / "spec" / bench / corner
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"{row['max']:g}{unit} or less"
    if "min" in row:
        return f"{row['min']:g}{unit} or more"
    return "none"


def margin(row, values):
    """Return the distance to the nearer limit at the worst corner, and that corner."""
    worst = None
    for where, value in values.items():
        distances = [value - row["min"]] if "min" in row else []
        distances += [row["max"] - value] if "max" in row else []
        if distances and (worst is None or min(distances) < worst[0]):
            worst = (min(distances), where)
    return worst


def number(value, digits):
    if value is None:
        return "not run"
    text = f"{value:,.{digits}f}"
    return text


def list_table(header, rows, indent="   "):
    lines = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"{indent}* - {row[0]}")
        lines += [f"{indent}  - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def corner_table(rows, corners, values, specs, codes):
    table = []
    for name, label, digits in rows:
        row = specs[name]
        found = {corner: values[(name, corner)] for corner in corners if (name, corner) in values}
        cells = []
        for corner in corners:
            text = number(found.get(corner), digits)
            if name == "gain" and corner in found and corner in codes:
                text += f" ({codes[corner]})"
            cells.append(text)
        worst = margin(row, found)
        status = "stretch, " if row.get("stretch") else ""
        if worst is None:
            status += "recorded"
        elif worst[0] < 0:
            status += f"missed by {number(-worst[0], digits)} at {worst[1]}"
        else:
            status += f"{number(worst[0], digits)} at {worst[1]}"
        table.append([label, *cells, limit_text(row), status])
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.characteristics", description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="output folder of the sign-off run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--source", default="signoff run signoff/lumcsa.toml",
                        help="the command that made the run, for the file's heading")
    arguments = parser.parse_args(argv)

    try:
        config = tomllib.loads(CONFIG.read_text())
        corners = corner_names(config)
        specs = spec_rows(config)
        values = read_values(arguments.run)
    except (OSError, MeasureError) as error:
        log(f"error: {error}")
        return 1

    # printed figures of every corner
    printed = {(bench, corner): read_figures(arguments.run, bench, corner)
               for bench in {bench for bench, *_ in FIGURES} for corner in corners}
    codes = {corner: int(printed[("pulse", corner)]["code"]) for corner in corners
             if "code" in printed[("pulse", corner)]}
    missing = [corner for corner in corners if corner not in codes]
    if missing:
        log(f"error: no trim code printed by the pulse bench at {', '.join(missing)}")
        return 1

    # tables
    header = ["Row", *corners, "Limit", "Margin"]
    sections = [
        ".. Generated by python3 -m lumcsa.characteristics from the output of "
        f"``{arguments.source}``; rerun it rather than editing this file.",
        "",
        list_table(header, corner_table(CORNER_ROWS, corners, values, specs, codes)),
    ]
    typical = []
    for name, label, digits in TYPICAL_ROWS:
        row = specs[name]
        found = {where: value for (row_name, where), value in values.items() if row_name == name}
        worst = margin(row, found)
        value = found[worst[1]] if worst else next(iter(found.values()), None)
        status = "stretch, " if row.get("stretch") else ""
        if worst is None:
            status += "recorded"
        elif worst[0] < 0:
            status += f"missed by {number(-worst[0], digits)}"
        else:
            status += number(worst[0], digits)
        typical.append([label, number(value, digits), limit_text(row), status])
    sections += ["", "The rows that the specification holds at tt, or under mismatch at tt:", "",
                 list_table(["Row", "tt", "Limit", "Margin"], typical)]
    others = []
    for bench, name, label, digits in FIGURES:
        others.append([label, bench, *[number(printed[(bench, corner)].get(name), digits) for corner in corners]])
    sections += ["", "Other figures from the same run:", "", list_table(["Figure", "Bench", *corners], others)]

    arguments.output.write_text("\n".join(sections) + "\n")
    log(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
