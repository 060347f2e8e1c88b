"""Operating points of the output stages"""

import argparse
import re
import sys
from pathlib import Path

from lumcsa.measure import MeasureError
from lumcsa.ranges import parse_figures, signoff_lines

CONFIG = "signoff/lumcsa.toml"
BENCH = "oppoint"
OUTPUT = Path("build/optable")
CORES = 4

# design idle of each output stage (uA); the oppoint deck prints its source and sink currents
DESIGN_IDLE = {"xstage": 22.0, "ota1": 8.0, "ota2": 10.0, "buffer": 6.0}

# a stage passes within this share of its design idle, a floating device at this current (uA) and margin (V)
IDLE_WINDOW = 0.30
FLOATING_CURRENT = 0.2
FLOATING_MARGIN = 0.0

# the level-shift replicas leave at most this share of the smaller OTA idle in either OTA output
RESIDUAL_SHARE = 0.2
OTAS = ("ota1", "ota2")

CORNERS = "tt,ss_cold,ff_hot,ss_lowrc,ff_lowvdd,ff_highrc,ss_cold_trim,ff_hot_trim"
CASES = [
    ("corners", CORNERS, None),
    ("codes", "tt,ss_lowrc", "code=0,1,2,3"),
    ("vpre", "tt", "vpre=1.1,1.5"),
]

SOURCE = re.compile(r"^ab_(\w+?)_source$")
FLOATING = re.compile(r"^fl_(\w+?)_(\w+)_id$")


def log(message):
    print(f"optable: {message}", file=sys.stderr, flush=True)


def simulate(name, corners, at, reuse):
    # run on the schematic, whose DC levels equal the C-only extraction's
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corners, "--schematic", "--samples", "0",
               "-j", str(CORES), "--out", str(OUTPUT / name)]
    if at:
        command += ["--at", at]
    if not reuse:
        log(f"running {BENCH} at {corners}" + (f", {at}" if at else ""))
    return signoff_lines(command, OUTPUT / f"{name}.log", reuse)


def case_label(corner, at):
    return " ".join([corner, *at])


def stage_rows(label, figures):
    """Return the table rows of one case and the misses among them."""
    rows = []
    misses = []
    idles = {}
    residuals = {}
    for name in sorted(figures):
        match = SOURCE.match(name)
        if not match:
            continue
        stage = match.group(1)
        source = figures[name]
        sink = figures.get(f"ab_{stage}_sink")
        if sink is None:
            raise MeasureError(f"{label}: {stage} has a source current but no sink current")
        idle = min(source, sink)
        idles[stage] = idle
        residuals[stage] = source - sink
        design = DESIGN_IDLE.get(stage)
        if design is None:
            raise MeasureError(f"{label}: no design idle for stage {stage}")
        share = idle / design - 1

        # floating devices of the stage's loop
        floating = []
        for key in sorted(figures):
            found = FLOATING.match(key)
            if not found or found.group(1) != stage:
                continue
            device = found.group(2)
            margin = figures.get(f"fl_{stage}_{device}_vov")
            if margin is None:
                raise MeasureError(f"{label}: {stage} {device} has a current but no Vds - Vdsat")
            floating.append((device, figures[key], margin))
            if figures[key] < FLOATING_CURRENT or margin < FLOATING_MARGIN:
                misses.append(f"{label}: {stage} {device} at {figures[key]:.3g} uA, Vds - Vdsat {margin:+.3f} V")
        if abs(share) > IDLE_WINDOW:
            misses.append(f"{label}: {stage} idles at {idle:.3g} uA against {design:g} uA ({100 * share:+.0f} %)")
        text = ", ".join(f"{device} {current:.2f} uA {margin:+.3f} V" for device, current, margin in floating)
        rows.append([label, stage, f"{idle:.2f}", f"{100 * share:+.0f}", f"{source - sink:+.2f}", text or "none"])

    # what the level-shift replicas leave in the OTA outputs
    if all(ota in idles for ota in OTAS):
        bound = RESIDUAL_SHARE * min(idles[ota] for ota in OTAS)
        for ota in OTAS:
            if abs(residuals[ota]) > bound:
                misses.append(f"{label}: {ota} output carries {residuals[ota]:+.3g} uA, over {bound:.3g} uA")
    return rows, misses


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.optable", description="Idle of every output stage.")
    parser.add_argument("--reuse", action="store_true", help="read the last runs' output instead of simulating")
    arguments = parser.parse_args(argv)
    OUTPUT.mkdir(parents=True, exist_ok=True)

    # run every case and read its figure lines
    cases = []
    problems = []
    for name, corners, at in CASES:
        found = 0
        for line in simulate(name, corners, at, arguments.reuse):
            if not line.startswith(f"{BENCH} "):
                continue
            try:
                _, corner, settings, figures = parse_figures(line)
            except MeasureError as error:
                problems.append(f"{name}: {error}")
                continue
            cases.append((case_label(corner, settings), figures))
            found += 1
        expected = len(corners.split(",")) * (len(at.split(",")) if at else 1)
        if found != expected:
            problems.append(f"{name}: {found} figure lines of {expected}")

    # tabulate
    rows = []
    misses = []
    for label, figures in cases:
        try:
            case_rows, case_misses = stage_rows(label, figures)
        except MeasureError as error:
            problems.append(str(error))
            continue
        rows += case_rows
        misses += case_misses
    header = ["Case", "Stage", "Idle (uA)", "From design (%)", "Output (uA)", "Floating devices: current, Vds - Vdsat"]
    table = rst_table(header, rows)
    (OUTPUT / "table.rst").write_text(table + "\n")
    print(table)
    for miss in misses:
        print(f"miss: {miss}")
    for problem in problems:
        print(f"problem: {problem}")
    log(f"{len(rows)} rows, {len(misses)} misses, {len(problems)} problems; table in {OUTPUT / 'table.rst'}")
    return 1 if misses or problems else 0


if __name__ == "__main__":
    sys.exit(main())
