"""Waveform plots"""

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lumcsa import measure

CONFIG = "signoff/lumcsa.toml"
RUNS = Path("build/signoff")
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_lowrc", "ff_lowvdd", "ff_highrc"]
BLOCKS = ["preamp", "shaper1", "shaper2", "buffer", "bias", "other"]
STUDIES = [("build/enc_cdet/enc_cdet.png", "enc_cdet.png"), ("build/overload/overload_tt.png", "overload_tt.png")]
CHARGES = ["0.25", "0.5", "1", "1.5", "2"]


def log(message):
    print(f"plot: {message}", file=sys.stderr, flush=True)


def figure(title, xlabel, ylabel):
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    log(f"wrote {path}")


def simulate(bench, corners):
    # run one bench and return its run folder and the figures it printed at each corner
    # a missed row exits non-zero, so the run is judged by its data files instead
    log(f"simulating {bench} at {corners}")
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corners, "--samples", "0", "-j", "4"],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            corner = line[len(bench) + 1:].split(":", 1)[0]
            pairs = [item.split("=", 1) for item in line.split(": ", 1)[1].split(", ") if "=" in item]
            figures[corner] = {name.strip(): float(value) for name, value in pairs}
    return RUNS / f"lumcsa.sim.{bench}" / "spec" / bench, figures


def pulse(source, target):
    data = measure.read_wrdata(source)
    time, value = data["time"], data["out"]
    fig, axes = figure("lumcsa output, 1 pC at tt", "time (us)", "OUT (V)")
    axes.plot(time * 1e6, value, lw=1.2)
    save(fig, target)


LAYERS = [
    ("diffusion", (65, 20), "#3b8f3b"),
    ("poly", (66, 20), "#c03030"),
    ("metal1", (68, 20), "#3050c0"),
    ("metal2", (69, 20), "#b040b0"),
    ("metal3", (70, 20), "#30a0a0"),
    ("MIM", (89, 44), "#d09020"),
    ("metal5", (72, 20), "#606060"),
]


def layout(source, target):
    import klayout.db as db
    from matplotlib.patches import Polygon

    # flatten each drawn layer and fill its merged shapes
    gds = db.Layout()
    gds.read(str(source))
    top = gds.top_cell()
    fig, axes = plt.subplots(figsize=(6.0, 4.4), dpi=100)
    for name, (layer, datatype), colour in LAYERS:
        index = gds.find_layer(layer, datatype)
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        for polygon in region.each():
            points = [(point.x * gds.dbu, point.y * gds.dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=0.35))
        axes.plot([], [], color=colour, lw=6, alpha=0.5, label=name)
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("csa_core layout", fontsize=10)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    save(fig, target)


def datasheet(folder):
    folder = Path(folder)

    # drawn core
    layout("build/layout/csa_core.gds", folder / "csa_core_layout.png")

    # pulse at each corner, at the code the gain search chose
    runs, figures = simulate("pulse", ",".join(CORNERS))
    fig, axes = figure("Output for 1 pC", "time after injection (ns)", "OUT - baseline (mV)")
    for corner in CORNERS:
        data = measure.read_wrdata(runs / corner / "pulse.dat")
        time, value = data["time"], data["out"]
        base = measure.baseline(time, value, 2e-6)
        shown = (time > 1.9e-6) & (time < 3.5e-6)
        code = int(figures[corner]["code"])
        axes.plot((time[shown] - 2e-6) * 1e9, (value[shown] - base) * 1e3, lw=1.2, label=f"{corner}, code {code}")
    axes.legend(fontsize=8)
    save(fig, folder / "pulse_corners.png")

    # pulses at the linearity charges, tt
    runs, figures = simulate("linearity", "tt")
    fig, axes = figure("Output for 0.25 to 2 pC at tt", "time after injection (ns)", "OUT (V)")
    for charge in CHARGES:
        data = measure.read_wrdata(runs / "tt" / f"lin_{charge}.dat")
        time, value = data["time"], data["out"]
        shown = (time > 1.9e-6) & (time < 3.5e-6)
        axes.plot((time[shown] - 2e-6) * 1e9, value[shown], lw=1.2, label=f"{charge} pC")
    axes.legend(fontsize=8)
    save(fig, folder / "pulse_charges.png")

    # INL, the model's fine sweep at each corner and the transistor points at tt
    chain = [(float(charge), figures["tt"][f"gain_{charge.replace('.', 'p')}"] * float(charge)) for charge in CHARGES]
    fine, _ = simulate("fine_linearity", ",".join(CORNERS))
    fig, axes = figure("Linearity, residual from a straight line", "charge (pC)", "residual (% of full scale)")
    for corner in CORNERS:
        rows = np.loadtxt(fine / corner / "fine_linearity.csv", delimiter=",", skiprows=1)
        charges, peaks = np.concatenate([[0.0], rows[:, 0]]), np.concatenate([[0.0], rows[:, 1]])
        axes.plot(charges, residual(charges, peaks), lw=1.0, label=f"model, {corner}")
    charges, peaks = np.array([point[0] for point in chain]), np.array([point[1] for point in chain])
    axes.plot(charges, residual(charges, peaks), "ko", ms=4, label="transistors, tt")
    axes.legend(fontsize=7, ncol=2)
    save(fig, folder / "inl.png")

    # model against transistors at 1 pC, tt
    runs, figures = simulate("model", "tt")
    code = int(figures["tt"]["code"])
    fig, axes = figure("Model against transistors, 1 pC at tt", "time after injection (ns)", "OUT - baseline (mV)")
    for name, label, column in ((f"pulse_{code}.dat", "transistors", "out"), ("model_pulse_0.dat", "model", "out")):
        data = measure.read_wrdata(runs / "tt" / name)
        time, value = data["time"], data[column]
        base = measure.baseline(time, value, 2e-6)
        shown = (time > 1.9e-6) & (time < 3.5e-6)
        axes.plot((time[shown] - 2e-6) * 1e9, (value[shown] - base) * 1e3, lw=1.2, label=label)
    axes.legend(fontsize=8)
    save(fig, folder / "model_tt.png")

    # output noise density, tt, with the ENC of each block
    runs, figures = simulate("noise", "tt")
    data = measure.read_wrdata(runs / "tt" / "noise.dat")
    fig, axes = figure("Output noise density at tt", "frequency (Hz)", "noise (nV/rtHz)")
    axes.loglog(data["frequency"], data["onoise_spectrum"] * 1e9, lw=1.2)
    enc = figures["tt"]
    lines = [f"ENC {enc['enc']:.0f} e-"] + [f"{block} {enc[f'enc_{block}']:.0f}" for block in BLOCKS]
    axes.text(0.03, 0.05, "\n".join(lines), transform=axes.transAxes, fontsize=7, family="monospace")
    save(fig, folder / "noise_tt.png")

    # studies that their own make targets ran
    for source, name in STUDIES:
        if not Path(source).is_file():
            raise SystemExit(f"plot: {source} is missing, run its make target first")
        shutil.copyfile(source, folder / name)
        log(f"copied {source} to {folder / name}")


def residual(charges, peaks):
    slope, offset = np.polyfit(charges, peaks, 1)
    return 100 * (peaks - (slope * charges + offset)) / (slope * charges.max() + offset)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lumcsa.plot")
    plots = parser.add_subparsers(dest="plot", required=True)
    one = plots.add_parser("pulse", help="plot one pulse record")
    one.add_argument("source")
    one.add_argument("target")
    drawn = plots.add_parser("layout", help="draw a GDS file")
    drawn.add_argument("source")
    drawn.add_argument("target")
    sheet = plots.add_parser("datasheet", help="simulate and plot the datasheet curves")
    sheet.add_argument("folder")
    arguments = parser.parse_args(argv)
    if arguments.plot == "pulse":
        pulse(arguments.source, arguments.target)
    elif arguments.plot == "layout":
        layout(arguments.source, arguments.target)
    else:
        datasheet(arguments.folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
