"""Gain trim search at 1 pC"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lumcsa import measure, post  # noqa: E402

CODES = [0, 1, 2, 3]
TARGET = 0.50
CHARGE = 1e-12
SMALL_CHARGE = 5e-15
START = 2e-6


def log(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def overrides(fixture, extra=()):
    # fixture parameters set with --at, except the code that the search sweeps, then any extra lines
    names = [word.split("=")[0].lower() for line in fixture.splitlines() if line.lower().startswith(".param")
             for word in line.split()[1:]]
    lines = [f".param {name}={os.environ[f'SIGNOFF_{name.upper()}']}" for name in names
             if name != "code" and f"SIGNOFF_{name.upper()}" in os.environ] + list(extra)

    # ngspice can lose one of the last parameters defined twice, so spares follow them as in signoff's own decks
    if lines:
        lines.append(".param " + " ".join(f"trim_spare{index}=0" for index in range(100)))
    return lines


def deck(header, netlist, title, charge, codes, prefix):
    fixture = (ROOT / "benches" / "fixture.sp").read_text().replace("$ROOT", str(ROOT))
    lines = [f"lumcsa {title}", f".include {header}", netlist.read_text(), f".param qpc={charge / 1e-12:g} t0=2u",
             fixture, *overrides(fixture), ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=9", "save v(out) v(in) v(xdut.vref) v(xdut.xcsa.x) v(xdut.p)"]
    for code in codes:
        lines += [f"* code {code}", f"alterparam code = {code}", "reset", "tran 0.5n 6u",
                  "let out = v(out)", "let vin = v(in)", "let vref = v(xdut.vref)", "let x = v(xdut.xcsa.x)",
                  "let p = v(xdut.p)", f"wrdata {prefix}_{code}.dat out vin vref x p"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise SystemExit(f"trim: ngspice failed, see {name}.log")


def sample(time, value, at):
    return float(np.interp(at, time, value))


def measure_code(folder, code):
    data = post.load(folder, f"pulse_{code}.dat", "time", ["out", "vin", "vref", "x", "p"])
    time = data["time"]
    base, peak, _ = post.find_pulse(time, data["out"], START)
    tau1 = measure.decay_time([sample(time, data["x"], t) for t in (1.9e-6, 3e-6, 5e-6)], (3e-6, 5e-6))
    vin = sample(time, data["vin"], 1.9e-6)
    return {
        "gain": abs(peak) / CHARGE * 1e-12,
        "fwhm": measure.fwhm(time, data["out"], base) / 1e-9,
        "baseline": base,
        "vref_offset": 1000 * (sample(time, data["vref"], 1.9e-6) - vin),
        "p_offset": 1000 * (sample(time, data["p"], 1.9e-6) - vin),
        "tau1": tau1 / 1e-6,
    }


def small_gain(folder, code):
    data = post.load(folder, f"small_{code}.dat", "time", ["out"])
    _, peak, _ = post.find_pulse(data["time"], data["out"], START)
    return abs(peak) / SMALL_CHARGE * 1e-12


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # every code in one run
    log(f"running codes {', '.join(map(str, CODES))}")
    simulate(folder, "trim", deck(header, netlist, "trim search, 1 pC", CHARGE, CODES, "pulse"))

    # keep the code nearest the target, as a production test would
    figures = [measure_code(folder, code) for code in CODES]
    chosen = measure.nearest_code([figure["gain"] for figure in figures], TARGET)
    for code, figure in zip(CODES, figures):
        log(f"code {code}: {figure['gain']:.4f} V/pC, {figure['fwhm']:.1f} ns, baseline {figure['baseline']:.4f} V")
    (folder / "pulse.dat").write_text((folder / f"pulse_{CODES[chosen]}.dat").read_text())

    # a corner that runs its other benches at a set code must agree with the search
    preset = os.environ.get("SIGNOFF_CODE")
    if preset is not None and int(float(preset)) != CODES[chosen]:
        raise SystemExit(f"trim: the search chose code {CODES[chosen]}, but this corner runs at code {preset}")

    # small-signal gain at the chosen code
    log(f"running 5 fC at code {CODES[chosen]}")
    simulate(folder, "small", deck(header, netlist, "small-signal gain, 5 fC", SMALL_CHARGE, [CODES[chosen]], "small"))
    gain_small = small_gain(folder, CODES[chosen])
    log(f"code {CODES[chosen]}: {gain_small:.4f} V/pC at 5 fC")

    print(f"code = {CODES[chosen]}")
    for name in ("gain", "fwhm", "baseline", "vref_offset", "p_offset", "tau1"):
        print(f"{name} = {figures[chosen][name]:.6g}")
    print(f"gain_small = {gain_small:.6g}")
    for code, figure in zip(CODES, figures):
        for name in ("gain", "fwhm", "baseline"):
            print(f"{name}_code{code} = {figure[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"trim: {error}")
