"""Behavioural model against the transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lumcsa import fit, measure, post  # noqa: E402
import trim_search  # noqa: E402

OSDI = ROOT / "build" / "lumcsa.osdi"
CODES = trim_search.CODES
CHARGE = 1e-12
START = 2e-6
BAND = (1e3, 8e6)
DECAY = (0.5e-6, 4e-6)
CHARGES = [(1, "medium", "0.5n", "4.6u"), (0.25, "small", "2n", "6.5u"), (2, "large", "2n", "6.5u")]
SPAN = (1.9e-6, 4.5e-6)
GRID = 0.5e-9
NOISE_BAND = (100, 100e6)

# model parameters as the bench prints them
PRINTED = [("cf", "pf", 1e12), ("tau1", "us", 1e6), ("tauz", "us", 1e6), ("kmos", "", 1), ("rin", "ohm", 1),
           ("lin", "uh", 1e6), ("taud", "ns", 1e9), ("g1", "", 1), ("tau_s1", "ns", 1e9), ("tau_o1", "ns", 1e9),
           ("g2", "", 1), ("tau_s2", "ns", 1e9), ("tau_o2", "ns", 1e9), ("gbuf", "", 1), ("tau_buf", "ns", 1e9),
           ("q_buf", "", 1), ("vbase", "mv", 1e3), ("a2", "", 1), ("en", "nv", 1e9), ("en2", "nv", 1e9)]

# pile-up record and fine linearity sweep
PILEUP_CHARGE = 2.0
PILEUP_PERIOD = 100e-6
PILEUP_PULSES = 10
FINE_CHARGES = [round(0.05 * step, 2) for step in range(1, 41)]


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def run(folder, name, text):
    (folder / name).write_text(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / name.replace(".sp", ".log")).write_text(output)
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise SystemExit(f"model: ngspice failed on {name}, see {name.replace('.sp', '.log')}")
    return output


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            *lines, ".endc", ".end"]


def pin_levels():
    # the fixture's pin levels, and any that the corner or --at sets
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    levels = next(line for line in fixture.splitlines() if line.startswith(".param ibias="))
    return [levels, *trim_search.overrides(levels)]


def pins():
    return ["* supply and shared pins",
            "Vdd VDD 0 {vdd}",
            "Vfb VFBS VDD {-vfb_drop}",
            "Rfb VFBS VFB 1k",
            "Cfb VFB VDD 10p",
            "Vpre PRE 0 {vpre}",
            "Rpre PRE VPRE 100"]


def trim_pins(code):
    return ("VDD" if code % 2 else "0"), ("VDD" if code // 2 else "0")


def preamp_deck(header, netlist, code):
    trim0, trim1 = trim_pins(code)
    lines = ["lumcsa model preamp block", f".include {header}", netlist.read_text(),
             f".include {ROOT}/spice/shaper1.spice", f".include {ROOT}/spice/shaper2.spice",
             ".param qpc=1", *pin_levels(), "", *pins(), "",
             "* preamp with its pole-zero network and shaper1, loaded by shaper2",
             "Ibias VDD IB {ibias}",
             "Xbias IB VREF VREFB IBCSA IBOTA1 IBOTA2 IBBUF VDD 0 VR bias",
             "Cdet IN 0 10p",
             "Vstep STEP 0 pwl(0 0 2u 0 2.005u {qpc}) ac 1",
             "Rstep STEP INJ 50",
             "Cinj INJ IN 1p",
             "Xcsa IN P VFB VDD 0 IBCSA VR csa_core",
             "Xsh1 P S1 VREF VDD 0 IBOTA1 shaper1",
             f"Xload2 S1 LOAD2 VPRE VREFB {trim0} {trim1} VDD 0 IBOTA2 shaper2",
             "Xloadbuf LOAD2 LOADOUT VDD 0 IBBUF buffer",
             "Cloadout LOADOUT 0 10p"]

    # 1 pC finely for the shapes, 0.25 and 2 pC coarsely for the decay of X
    run_lines = ["save v(xcsa.x) v(s1) v(in) v(vdd)"]
    for charge, name, step, stop in CHARGES:
        run_lines += [f"alterparam qpc = {charge}", "reset", f"tran {step} {stop}",
                      "let x = v(xcsa.x)", "let s1 = v(s1)", f"wrdata preamp_{name}.dat x s1"]
    run_lines += ["let sourcegate = v(vdd) - v(in)", "meas tran s1level find v(s1) at=1.9u",
                  "meas tran vsg find sourcegate at=1.9u"]

    # small-signal transfers
    run_lines += ["save v(xcsa.x) v(s1) v(step)", "ac dec 40 1k 300meg",
                  "let hx = v(xcsa.x)/v(step)", "let h1 = v(s1)/v(xcsa.x)"]
    names = ["hx", "h1"]
    for name in names:
        run_lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    run_lines += ["wrdata preamp_ac.dat " + " ".join(f"{name}_re {name}_im" for name in names)]
    return "\n".join(lines + [""] + control(run_lines)) + "\n"


def replica_level(vsg):
    # the core's V_in replica, which feeds the bias block's VREF filter, at the level the preamp block printed
    return ["* V_in replica of the core", f"Vvr VR 0 {{vdd - {vsg:.6f}}}"]


def shaper2_deck(header, netlist, code, level, vsg):
    lines = ["lumcsa model shaper2 block", f".include {header}", netlist.read_text(),
             f".include {ROOT}/spice/shaper2.spice",
             *pin_levels(), "", *pins(), *replica_level(vsg)]

    # shaper2 at every code, each at the level of S1 and loaded by a buffer and the digitizer load
    for index in CODES:
        trim0, trim1 = trim_pins(index)
        lines += ["", f"* code {index}",
                  f"Ibias{index} VDD IB{index} {{ibias}}",
                  f"Xbias{index} IB{index} VREF{index} VREFB{index} IBCSA{index} IBOTA1{index} "
                  f"IBOTA2{index} IBBUF{index} VDD 0 VR bias",
                  f"Vdrive{index} DRIVE{index} 0 dc {level:.6f} ac 1",
                  f"Rdrive{index} DRIVE{index} IN2_{index} 50",
                  f"Xsh2_{index} IN2_{index} S2_{index} VPRE VREFB{index} {trim0} {trim1} VDD 0 IBOTA2{index} shaper2",
                  f"Xbuf{index} S2_{index} OUT{index} VDD 0 IBBUF{index} buffer",
                  f"Cload{index} OUT{index} 0 10p"]

    # small-signal gain at every code
    nodes = [f"v(in2_{index})" for index in CODES] + [f"v(s2_{index})" for index in CODES]
    run_lines = ["save " + " ".join(nodes), "ac dec 40 1k 300meg"]
    names = []
    for index in CODES:
        run_lines += [f"let h2_{index} = v(s2_{index})/v(in2_{index})",
                      f"let h2_{index}_re = real(h2_{index})", f"let h2_{index}_im = imag(h2_{index})"]
        names += [f"h2_{index}"]
    run_lines += ["wrdata shaper2_ac.dat " + " ".join(f"{name}_re {name}_im" for name in names)]

    # output level at rest, then the static curve at the code
    run_lines += ["save all", "op", f"let level = v(out{code}) - v(vpre)", "print level"]
    run_lines += [f"dc vdrive{code} {level - 0.05:.6f} {level + 0.55:.6f} 0.005", f"let out = v(out{code})",
                  "wrdata backend_dc.dat out"]
    return "\n".join(lines + [""] + control(run_lines)) + "\n"


def back_end_deck(header, netlist, code, time, s1, vsg):
    # drive shaper2 with the S1 that the preamp block made at 1 pC; the recorded node voltage
    # already carries OTA1's own output impedance, so the source has none of its own
    trim0, trim1 = trim_pins(code)
    points = [f"+ {at:.6e} {level:.6e}" for at, level in zip(time, s1)]
    lines = ["lumcsa model back-end run", f".include {header}", netlist.read_text(),
             f".include {ROOT}/spice/shaper2.spice",
             *pin_levels(), "", *pins(), *replica_level(vsg), "",
             "* shaper2 at the code, loaded by the buffer and the digitizer load",
             "Ibias VDD IB {ibias}",
             "Xbias IB VREF VREFB IBCSA IBOTA1 IBOTA2 IBBUF VDD 0 VR bias",
             "Vdrive S1 0 pwl(", *points, "+ )",
             f"Xsh2 S1 S2 VPRE VREFB {trim0} {trim1} VDD 0 IBOTA2 shaper2",
             "Xbuf S2 OUT VDD 0 IBBUF buffer",
             "Cload OUT 0 10p"]
    run_lines = ["save v(s1) v(s2) v(out)", f"tran 0.5n {time[-1]:.6e}",
                 "let s1 = v(s1)", "let s2 = v(s2)", "let out = v(out)", "wrdata back_end.dat s1 s2 out"]
    return "\n".join(lines + [""] + control(run_lines)) + "\n"


def even(folder, name, columns, span):
    """Read a transient and put it on an even grid over span, each column less its level before START."""
    table = post.load(folder, name, "time", columns)
    time = np.arange(span[0], span[1], GRID)
    result = {}
    for column in columns:
        value = np.interp(time, table["time"], table[column])
        result[column] = value - float(np.interp(span[0], table["time"], table[column]))
    return time, result


def read_complex(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise measure.MeasureError(f"ngspice printed no {name}")
    return float(match.group(1))


def fit_blocks(folder, header, netlist, code):
    """Run the blocks on transistors and fit every model parameter but the noise."""
    log(f"preamp block: csa_core and shaper1, loaded by shaper2 at code {code}")
    output = run(folder, "preamp.sp", preamp_deck(header, netlist, code))
    params = {"vin_level": printed(output, "s1level"), "vsg": printed(output, "vsg")}
    log(f"shaper2 block at every code, driven at the S1 level of {params['vin_level']:.4f} V")
    output = run(folder, "shaper2.sp", shaper2_deck(header, netlist, code, params["vin_level"], params["vsg"]))
    params["vbase"] = printed(output, "level")
    data = measure.read_wrdata(folder / "preamp_ac.dat")
    data.update(measure.read_wrdata(folder / "shaper2_ac.dat"))
    frequency = data["frequency"]
    errors = {}

    # small signal: the decay of X and the zero, where the signal is slow and small
    hx = read_complex(data, "hx")
    mid = np.argmin(np.abs(frequency - 200e3))
    start = {"cf": fit.CINJ / abs(hx[mid]), "tau1": 4e-6, "rin": 1e3, "lin": 1e-6}
    small, errors["preamp_ac"] = fit.fit_transfer(fit.preamp, frequency, hx, start, BAND)
    start = {"g1": 3.9, "tauz": small["tau1"], "taud": 80e-9, "tau_s1": 75e-9, "tau_o1": 10e-9}
    small1, errors["shaper1_ac"] = fit.fit_transfer(fit.shaper1, frequency, read_complex(data, "h1"), start, BAND)
    params["tau1"], params["tauz"] = small["tau1"], small1["tauz"]
    log(f"small signal: tau1 {params['tau1'] * 1e6:.3f} us, tauz {params['tauz'] * 1e6:.3f} us, "
        f"cf {small['cf'] * 1e12:.3f} pF, g1 {small1['g1']:.4f}")

    # trim steps from the small-signal gain of shaper2 at each code
    gains = {}
    for index in CODES:
        values, errors[f"shaper2_code{index}"] = fit.fit_transfer(
            fit.shaper2, frequency, read_complex(data, f"h2_{index}"), {"g2": 2.2, "tau_s2": 80e-9, "tau_o2": 5e-9}, BAND)
        gains[index] = values["g2"]
    for index in CODES[1:]:
        params[f"step{index}"] = gains[index] / gains[0] - 1
    log("trim steps: " + ", ".join(f"code {index} {100 * params[f'step{index}']:+.2f} %" for index in CODES[1:]))

    # preamp at 1 pC: charge gain and collection from the first 300 ns of X
    time, wave = even(folder, "preamp_medium.dat", ["x", "s1"], SPAN)
    drive = np.clip((time - START) / 5e-9, 0.0, 1.0) * CHARGE / 1e-12
    start = {name: small[name] for name in ("cf", "rin", "lin")}
    values, errors["preamp"] = fit.fit_waveform(fit.preamp_system, time, drive, wave["x"], start,
                                                {"tau1": params["tau1"]}, (START, START + 300e-9))
    params.update(values)
    log(f"preamp at 1 pC: cf {values['cf'] * 1e12:.3f} pF, rin {values['rin']:.0f} Ohm, "
        f"lin {values['lin'] * 1e6:.2f} uH, rms error {errors['preamp']:.4f} of the peak")

    # pole-zero network and shaper1 at 1 pC, driven by the X that the preamp made
    # Only g1 taud and the set of three poles show in the shape, so the fit runs from two starts and
    # keeps the better one. The pole nearest the small-signal taud is named taud, the longer of the
    # other two tau_s1, and g1 follows.
    fixed = {"tauz": params["tauz"]}
    best = None
    for stretch in (1.0, 1.5):
        start = {"g1": small1["g1"] / stretch, "taud": small1["taud"] * stretch,
                 "tau_s1": small1["tau_s1"] / stretch, "tau_o1": small1["tau_o1"]}
        values, error = fit.fit_waveform(fit.shaper1_system, time, wave["x"], wave["s1"], start, fixed,
                                         (START, START + 1.5e-6))
        if best is None or error < best[1]:
            best = values, error
    values, errors["shaper1"] = best
    gain = values["g1"] * values["taud"]
    poles = sorted((values["taud"], values["tau_s1"], values["tau_o1"]), key=lambda pole: abs(pole - small1["taud"]))
    values = {"taud": poles[0], "tau_s1": max(poles[1:]), "tau_o1": min(poles[1:]), "g1": gain / poles[0]}
    values, factor = fit.match_peak(fit.shaper1_system, values, "g1", fixed, time, wave["x"], wave["s1"])
    params.update(values)
    log(f"shaper1 at 1 pC: g1 {values['g1']:.4f} ({100 * (factor - 1):+.2f} % to its own peak), "
        f"taud {values['taud'] * 1e9:.2f} ns, tau_s1 {values['tau_s1'] * 1e9:.2f} ns, tau_o1 {values['tau_o1'] * 1e9:.2f} ns, "
        f"rms error {errors['shaper1']:.4f} of the peak")

    # shaper2 and the buffer, driven by that S1
    table = post.load(folder, "preamp_medium.dat", "time", ["s1"])
    grid = np.concatenate([[0.0], np.arange(SPAN[0], SPAN[1], GRID), [SPAN[1] + 1e-6]])
    log("back-end run: shaper2 and the buffer driven by the S1 of the 1 pC run")
    run(folder, "back_end.sp", back_end_deck(header, netlist, code, grid, np.interp(grid, table["time"], table["s1"]),
                                            params["vsg"]))
    time, wave = even(folder, "back_end.dat", ["s1", "s2", "out"], SPAN)
    gain = gains[code]
    values, errors["shaper2"] = fit.fit_waveform(fit.shaper2_system, time, wave["s1"], wave["s2"],
                                                 {"g2": gain, "tau_s2": 80e-9, "tau_o2": 5e-9}, {},
                                                 (START, START + 1.5e-6))
    values, factor2 = fit.match_peak(fit.shaper2_system, values, "g2", {}, time, wave["s1"], wave["s2"])
    params["g2"] = values["g2"] / (1 + params.get(f"step{code}", 0.0))
    params["tau_s2"], params["tau_o2"] = values["tau_s2"], values["tau_o2"]
    log(f"shaper2 at 1 pC: g2 {values['g2']:.4f} at code {code} ({100 * (factor2 - 1):+.2f} % to its own peak, "
        f"{params['g2']:.4f} at code 0, {gain:.4f} small signal), "
        f"tau_s2 {values['tau_s2'] * 1e9:.2f} ns, tau_o2 {values['tau_o2'] * 1e9:.2f} ns, "
        f"rms error {errors['shaper2']:.4f} of the peak")
    values, errors["buffer"] = fit.fit_waveform(fit.buffer_system, time, wave["s2"], wave["out"],
                                                {"gbuf": 1.0, "tau_buf": 15e-9, "q_buf": 0.5}, {},
                                                (START, START + 1.5e-6), {"q_buf": (0.2, 2.0), "tau_buf": (1e-9, 200e-9)})
    values, factor = fit.match_peak(fit.buffer_system, values, "gbuf", {}, time, wave["s2"], wave["out"])
    params.update(values)
    log(f"buffer at 1 pC: gbuf {values['gbuf']:.4f} ({100 * (factor - 1):+.2f} % to its own peak), tau_buf {values['tau_buf'] * 1e9:.2f} ns, "
        f"q_buf {values['q_buf']:.3f}, rms error {errors['buffer']:.4f} of the peak")

    # hold the cascade of fitted stages, from the charge to OUT, to the peak of the block runs
    code_gain = params["g2"] * (1 + params.get(f"step{code}", 0.0))
    stages = [fit.preamp_system(*(params[name] for name in fit.PREAMP)),
              fit.shaper1_system(*(params[name] for name in fit.SHAPER1)),
              fit.shaper2_system(code_gain, params["tau_s2"], params["tau_o2"])]
    signal = drive
    for system in stages:
        signal = fit.simulate(system, time, signal)
    values, factor = fit.match_peak(fit.buffer_system, {name: params[name] for name in fit.BUFFER}, "gbuf", {},
                                    time, signal, wave["out"])
    params["gbuf"] = values["gbuf"]
    log(f"model cascade: gbuf {params['gbuf']:.4f} ({100 * (factor - 1):+.2f} %) to the 1 pC peak of the block runs")

    # MOS resistor law from the decay of X after 2 pC, checked at 0.25 pC
    for name in ("large", "small"):
        table = post.load(folder, f"preamp_{name}.dat", "time", ["x"])
        base = measure.baseline(table["time"], table["x"], START)
        early, late = (float(np.interp(START + at, table["time"], table["x"])) - base for at in DECAY)
        law = fit.mos_law(early, late, DECAY[1] - DECAY[0], params["tau1"])
        log(f"preamp, {name} charge: X {1e3 * early:.1f} mV at {DECAY[0] * 1e6:g} us, {1e3 * late:.1f} mV at "
            f"{DECAY[1] * 1e6:g} us, kmos {law:.3f} /V")
        if name == "large":
            params["kmos"] = law

    # back-end static curve about its rest point, in output volts
    curve = measure.read_wrdata(folder / "backend_dc.dat")
    rest_gain, params["a2"] = fit.curvature(curve[next(iter(curve))], curve["out"], params["vin_level"])
    log(f"back end: DC gain {rest_gain:.4f} at rest, a2 {params['a2']:.4f} /V")
    return params, errors


def chain_pulse(folder, header, netlist):
    """Transistor chain at 1 pC at every code; keep the code the pulse bench would choose."""
    log("transistor chain at 1 pC, every trim code")
    run(folder, "chain.sp", trim_search.deck(header, netlist, "chain, 1 pC", trim_search.CHARGE, CODES, "pulse"))
    figures = [trim_search.measure_code(folder, code) for code in CODES]
    chosen = CODES[measure.nearest_code([figure["gain"] for figure in figures], trim_search.TARGET)]
    log(f"chain chooses code {chosen}: {figures[chosen]['gain']:.4f} V/pC, {figures[chosen]['fwhm']:.1f} ns")
    return chosen, figures[chosen]


def chain_noise(folder, header, netlist, code):
    log(f"transistor chain .noise at code {code}")
    fixture = (ROOT / "benches" / "fixture.sp").read_text().replace("$ROOT", str(ROOT))
    lines = ["lumcsa chain noise", f".include {header}", netlist.read_text(), ".param qpc=1 t0=2u", fixture,
             *trim_search.overrides(fixture, [f".param code={code}"])]
    lines += control(["noise v(out) Vstep dec 20 100 1g 1", "setplot noise1", "wrdata chain_noise.dat onoise_spectrum"])
    run(folder, "chain_noise.sp", "\n".join(lines) + "\n")
    data = post.load(folder, "chain_noise.dat", "frequency", ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def model_fixture(code, card):
    fixture = (ROOT / "benches" / "fixture.sp").read_text()
    kept = [line for line in fixture.splitlines() if not line.lower().startswith(".include")]
    text = "\n".join(kept).replace("Xdut IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD 0 lumcsa",
                                   "Ndut IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD 0 channel")
    if "Ndut" not in text:
        raise SystemExit("model: the fixture has no channel instance to replace")
    vdd = os.environ.get("SIGNOFF_VDD", "1.8")
    return [f".param vdd={vdd}", text, *trim_search.overrides(fixture, [f".param code={code}"]), card]


def model_pulses(folder, card, code, charges, name):
    """Run the model once per charge and return the pulse figures."""
    lines = [f"lumcsa model, {name}", ".param qpc=1 t0=2u", *model_fixture(code, card)]
    steps = [f"pre_osdi {OSDI}", "save v(out)"]
    for index, charge in enumerate(charges):
        steps += [f"alterparam qpc = {charge}", "reset", "tran 0.5n 6u", "let out = v(out)",
                  f"wrdata {name}_{index}.dat out"]
    run(folder, f"{name}.sp", "\n".join(lines + control(steps)) + "\n")
    results = []
    for index, charge in enumerate(charges):
        time, value = post.load_transient(folder, f"{name}_{index}.dat", "out")
        base, peak, _ = post.find_pulse(time, value, START)
        results.append({"charge": charge, "base": base, "peak": peak,
                        "fwhm": measure.fwhm(time, value, base) / 1e-9})
    return results


def model_noise(folder, card, code):
    lines = ["lumcsa model noise", ".param qpc=1 t0=2u", *model_fixture(code, card)]
    steps = [f"pre_osdi {OSDI}", "noise v(out) Vstep dec 20 100 1g 1", "setplot noise1",
             "wrdata model_noise.dat onoise_spectrum"]
    run(folder, "model_noise.sp", "\n".join(lines + control(steps)) + "\n")
    data = post.load(folder, "model_noise.dat", "frequency", ["onoise_spectrum"])
    return data["frequency"], data["onoise_spectrum"]


def card_of(params):
    keys = ["vsg", "rin", "lin", "cf", "tau1", "kmos", "tauz", "taud", "g1", "tau_s1", "tau_o1", "g2", "step1", "step2",
            "step3", "tau_s2", "tau_o2", "gbuf", "tau_buf", "q_buf", "vbase", "a2", "en", "kf", "in_white", "en2", "kf2"]
    return fit.model_card("channel", {key: params[key] for key in keys if key in params})


def setup():
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI} is missing, run make model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return folder, header, netlist


def preset_code():
    return int(float(os.environ.get("SIGNOFF_CODE", "0")))


def agreement():
    folder, header, netlist = setup()
    chosen, chain = chain_pulse(folder, header, netlist)
    params, errors = fit_blocks(folder, header, netlist, chosen)
    code_gain = params["g2"] * (1 + params.get(f"step{chosen}", 0.0))

    # noise sources from the chain's own spectrum
    frequency, density = chain_noise(folder, header, netlist, chosen)
    chain_enc = measure.enc(frequency, density, chain["gain"] / 1e-12)
    sizes, noise_error = fit.fit_noise(frequency, density, params, code_gain, NOISE_BAND)
    params.update(sizes)
    log(f"noise: en {sizes['en'] * 1e9:.3f} nV/rtHz, kf {sizes['kf']:.3g} V^2, "
        f"in {sizes['in_white'] * 1e15:.1f} fA/rtHz, en2 {sizes['en2'] * 1e9:.2f} nV/rtHz, kf2 {sizes['kf2']:.3g} V^2, "
        f"rms relative error {noise_error:.3f}")

    # model at 1 pC and its noise
    card = card_of(params)
    (folder / "model.lib").write_text(f"* fitted at {os.environ.get('SIGNOFF_CORNER', '?')}, code {chosen}\n{card}\n")
    pulse = model_pulses(folder, card, chosen, [1.0], "model_pulse")[0]
    model_gain = abs(pulse["peak"])
    frequency, density = model_noise(folder, card, chosen)
    model_enc = measure.enc(frequency, density, model_gain / 1e-12)
    error = 100 * abs(model_gain - chain["gain"]) / chain["gain"]
    log(f"model {model_gain:.4f} V/pC against {chain['gain']:.4f} V/pC on transistors: {error:.2f} %")

    figures = [("code", chosen), ("peak_error", error), ("gain_model", model_gain), ("gain_chain", chain["gain"]),
               ("fwhm_model", pulse["fwhm"]), ("fwhm_chain", chain["fwhm"]), ("enc_model", model_enc),
               ("enc_chain", chain_enc), ("pz_match", params["tauz"] / params["tau1"]),
               ("fit_error", max(errors[name] for name in ("preamp", "shaper1", "shaper2", "buffer")))]
    figures += [(f"{name}_{unit}" if unit else name, params[name] * scale) for name, unit, scale in PRINTED]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def prepared():
    """Fit the model at the corner's own code and return the run folder, the code and the card."""
    folder, header, netlist = setup()
    code = preset_code()
    params, _ = fit_blocks(folder, header, netlist, code)
    return folder, code, card_of(params)


def pileup():
    folder, code, card = prepared()

    # staircase on the step source, one 2 pC step every period
    times = [START + index * PILEUP_PERIOD for index in range(PILEUP_PULSES)]
    points = ["0 0"]
    for index, time in enumerate(times):
        points += [f"{time:.9g} {index * PILEUP_CHARGE:g}", f"{time + 5e-9:.9g} {(index + 1) * PILEUP_CHARGE:g}"]
    staircase = "Vstep STEP 0 pwl(" + " ".join(points) + ")"
    fixture = [re.sub(r"^Vstep STEP 0 .*$", staircase, block, flags=re.M) for block in model_fixture(code, card)]
    if "Vstep STEP 0 pwl(0 0 " + points[1] not in "\n".join(fixture):
        raise SystemExit("model: the fixture's step source was not replaced")
    end = times[-1] + PILEUP_PERIOD
    steps = [f"pre_osdi {OSDI}", "save v(out)", f"tran 1n {end:.9g} 0 20n", "let out = v(out)", "wrdata pileup.dat out"]
    log(f"model: {PILEUP_PULSES} pulses of {PILEUP_CHARGE:g} pC, {PILEUP_PERIOD * 1e6:g} us apart")
    run(folder, "pileup.sp", "\n".join(["lumcsa model pile-up", ".param qpc=1 t0=2u", *fixture] + control(steps)) + "\n")

    # baseline just before each pulse, and at the end
    time, value = post.load_transient(folder, "pileup.dat", "out")
    shifts = [1e3 * shift for shift in measure.baseline_shifts(time, value, times, 1e-6)]
    for at, shift in zip(times[1:] + [end], shifts):
        log(f"baseline {shift:+.4f} mV at {(at - 1e-6) * 1e6:.1f} us")
    reference = measure.baseline(time, value, times[0])
    peak = float(np.min(value) - reference)
    print(f"shift = {max(abs(shift) for shift in shifts):.4f}")
    print(f"peak = {peak:.6g}")


def linearity():
    folder, chosen, card = prepared()
    log(f"model: {len(FINE_CHARGES)} charges from {FINE_CHARGES[0]} to {FINE_CHARGES[-1]} pC, code {chosen}")
    results = model_pulses(folder, card, chosen, FINE_CHARGES, "fine")
    charges = [0.0] + [result["charge"] for result in results]
    peaks = [0.0] + [abs(result["peak"]) for result in results]
    with open(folder / "fine_linearity.csv", "w") as table:
        table.write("charge_pc,peak_v,fwhm_ns\n")
        for result in results:
            table.write(f"{result['charge']:.2f},{abs(result['peak']):.6f},{result['fwhm']:.2f}\n")
    slope, offset = np.polyfit(charges, peaks, 1)
    residual = 100 * (np.array(peaks) - (slope * np.array(charges) + offset)) / (slope * 2 + offset)
    worst = int(np.argmax(np.abs(residual)))
    log(f"largest residual {residual[worst]:+.3f} % of full scale at {charges[worst]:.2f} pC")
    print(f"inl = {measure.inl(charges, peaks):.4f}")
    print(f"gain = {slope:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", default="agreement", choices=["agreement", "pileup", "linearity"])
    record = parser.parse_args().record
    {"agreement": agreement, "pileup": pileup, "linearity": linearity}[record]()


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"model: {error}")
