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
NOISE_BAND = (1e3, 100e6)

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


def corner_params():
    # parameters that the corner or --at sets, after every default
    skip = {"CORNER", "PROCESS", "VDD", "TEMP", "SEED", "DIR", "HEADER", "NETLIST", "RES", "CAP", "HBT", "CODE"}
    lines = []
    for key, value in sorted(os.environ.items()):
        if key.startswith("SIGNOFF_") and key[8:] not in skip:
            try:
                float(value.rstrip("munpfkgMGT"))
            except ValueError:
                raise SystemExit(f"model: {key}={value} is not a parameter value") from None
            lines.append(f".param {key[8:].lower()}={value}")
    return lines


def block_deck(header, netlist):
    lines = ["lumcsa model block runs", f".include {header}", netlist.read_text(),
             f".include {ROOT}/spice/shaper1.spice", f".include {ROOT}/spice/shaper2.spice",
             ".param qpc=1 vpre=1.3 vfb_drop=0.1 ibias=10u", *corner_params(),
             "",
             "* supply and shared pins",
             "Vdd VDD 0 {vdd}",
             "Vfb VFBS VDD {-vfb_drop}",
             "Rfb VFBS VFB 1k",
             "Cfb VFB VDD 10p",
             "Vpre PRE 0 {vpre}",
             "Rpre PRE VPRE 100",
             "",
             "* preamp with its pole-zero network, loaded by shaper1",
             "Ibias0 VDD IB0 {ibias}",
             "Xbias0 IB0 VREF0 VREFB0 IBCSA0 IBOTA10 IBOTA20 IBBUF0 VDD 0 bias",
             "Rvrefb0 VREFB0 0 1meg",
             "Cdet IN 0 10p",
             "Vstep STEP 0 pwl(0 0 2u 0 2.005u {qpc}) ac 1",
             "Rstep STEP INJ 50",
             "Cinj INJ IN 1p",
             "Xcsa IN P VFB VDD 0 IBCSA0 csa_core",
             "Xsh1 P S1 VREF0 VDD 0 IBOTA10 shaper1"]

    # shaper2 at every code, each loaded by a buffer and the digitizer load
    for code in CODES:
        trim0 = "VDD" if code % 2 else "0"
        trim1 = "VDD" if code // 2 else "0"
        lines += ["", f"* shaper2 at code {code}",
                  f"Ibias{code + 1} VDD IB{code + 1} {{ibias}}",
                  f"Xbias{code + 1} IB{code + 1} VREF{code + 1} VREFB{code + 1} IBCSA{code + 1} IBOTA1{code + 1} "
                  f"IBOTA2{code + 1} IBBUF{code + 1} VDD 0 bias",
                  f"Vdrive{code} DRIVE{code} 0 dc 0.9 ac 1",
                  f"Rdrive{code} DRIVE{code} IN2_{code} 50",
                  f"Xsh2_{code} IN2_{code} S2_{code} VPRE VREFB{code + 1} {trim0} {trim1} VDD 0 IBOTA2{code + 1} shaper2",
                  f"Xbuf{code} S2_{code} OUT{code} VDD 0 IBBUF{code + 1} buffer",
                  f"Cload{code} OUT{code} 0 10p"]

    # charge response, then the shaper2 drive at the level of S1
    run_lines = ["save v(xcsa.x) v(s1) v(in)"]
    for charge, name in ((0.25, "small"), (2, "large")):
        run_lines += [f"alterparam qpc = {charge}", "reset", "tran 0.5n 8u",
                      "let x = v(xcsa.x)", "let s1 = v(s1)", f"wrdata preamp_{name}.dat x s1"]
    run_lines += ["meas tran s1dc find v(s1) at=1.9u", "set s1value = \"$&s1dc\""]
    run_lines += [f"alter vdrive{code} dc = $s1value" for code in CODES]

    # small-signal transfers
    nodes = ["v(xcsa.x)", "v(s1)", "v(step)"] + [f"v(in2_{code})" for code in CODES] \
        + [f"v(s2_{code})" for code in CODES] + [f"v(out{code})" for code in CODES]
    run_lines += ["save " + " ".join(nodes), "ac dec 40 1k 300meg",
                  "let hx = v(xcsa.x)/v(step)", "let h1 = v(s1)/v(xcsa.x)"]
    names = ["hx", "h1"]
    for code in CODES:
        run_lines += [f"let h2_{code} = v(s2_{code})/v(in2_{code})", f"let hb_{code} = v(out{code})/v(s2_{code})"]
        names += [f"h2_{code}", f"hb_{code}"]
    for name in names:
        run_lines += [f"let {name}_re = real({name})", f"let {name}_im = imag({name})"]
    run_lines += ["wrdata blocks_ac.dat " + " ".join(f"{name}_re {name}_im" for name in names)]

    # back-end static curve at code 0, and the output levels at rest
    run_lines += ["save all", "op"]
    run_lines += [f"let level{code} = v(out{code}) - v(vpre)" for code in CODES]
    run_lines += ["let s1level = $s1value", "let vsg = v(vdd) - v(in)",
                  "print s1level vsg " + " ".join(f"level{code}" for code in CODES)]
    run_lines += ["let low = $s1value - 0.05", "let high = $s1value + 0.55",
                  "dc vdrive0 $&low $&high 0.005", "let out = v(out0)", "wrdata backend_dc.dat out"]
    return "\n".join(lines + [""] + control(run_lines)) + "\n"


def read_complex(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def printed(output, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise measure.MeasureError(f"ngspice printed no {name}")
    return float(match.group(1))


def fit_blocks(folder, header, netlist):
    """Run the blocks on transistors and fit every model parameter but the noise."""
    log("block runs: preamp loaded by shaper1, shaper2 at every code loaded by the buffer")
    output = run(folder, "blocks.sp", block_deck(header, netlist))
    data = measure.read_wrdata(folder / "blocks_ac.dat")
    frequency = data["frequency"]
    params = {}

    # preamp
    hx = read_complex(data, "hx")
    mid = np.argmin(np.abs(frequency - 200e3))
    start = {"cf": fit.CINJ / abs(hx[mid]), "tau1": 4e-6, "rin": 1e3, "lin": 1e-6}
    values, error = fit.fit_transfer(fit.preamp, frequency, hx, start, BAND)
    params.update(values)
    log(f"preamp: cf {values['cf'] * 1e12:.3f} pF, tau1 {values['tau1'] * 1e6:.3f} us, "
        f"rin {values['rin']:.0f} Ohm, lin {values['lin'] * 1e6:.2f} uH, rms log error {error:.4f}")
    errors = {"preamp": error}

    # pole-zero network and shaper1
    h1 = read_complex(data, "h1")
    start = {"g1": 3.9, "tauz": params["tau1"], "taud": 80e-9, "tau_s1": 75e-9, "tau_o1": 10e-9}
    values, error = fit.fit_transfer(fit.shaper1, frequency, h1, start, BAND)
    params.update(values)
    log(f"shaper1: g1 {values['g1']:.4f}, tauz {values['tauz'] * 1e6:.3f} us, taud {values['taud'] * 1e9:.2f} ns, "
        f"tau_s1 {values['tau_s1'] * 1e9:.2f} ns, tau_o1 {values['tau_o1'] * 1e9:.2f} ns, rms log error {error:.4f}")
    errors["shaper1"] = error

    # shaper2 at code 0, and the relative gain of each other code
    gains = {}
    for code in CODES:
        values, error = fit.fit_transfer(fit.shaper2, frequency, read_complex(data, f"h2_{code}"),
                                         {"g2": 2.2, "tau_s2": 80e-9, "tau_o2": 5e-9}, BAND)
        gains[code] = values
        errors[f"shaper2_code{code}"] = error
        log(f"shaper2 code {code}: g2 {values['g2']:.4f}, tau_s2 {values['tau_s2'] * 1e9:.2f} ns, "
            f"tau_o2 {values['tau_o2'] * 1e9:.2f} ns, rms log error {error:.4f}")
    params["g2"] = gains[0]["g2"]
    params["tau_s2"] = gains[0]["tau_s2"]
    params["tau_o2"] = gains[0]["tau_o2"]
    for code in CODES[1:]:
        params[f"step{code}"] = gains[code]["g2"] / gains[0]["g2"] - 1

    # buffer
    values, error = fit.fit_transfer(fit.buffer, frequency, read_complex(data, "hb_0"),
                                     {"gbuf": 1.0, "tau_buf": 20e-9, "q_buf": 0.5}, BAND)
    params.update(values)
    errors["buffer"] = error
    log(f"buffer: gbuf {values['gbuf']:.4f}, tau_buf {values['tau_buf'] * 1e9:.2f} ns, q_buf {values['q_buf']:.3f}, "
        f"rms log error {error:.4f}")

    # levels at rest
    levels = {code: printed(output, f"level{code}") for code in CODES}
    params["vin_level"] = printed(output, "s1level")
    params["vsg"] = printed(output, "vsg")

    # MOS resistor law from the decay of X after 2 pC, checked at 0.25 pC
    for name in ("large", "small"):
        table = post.load(folder, f"preamp_{name}.dat", "time", ["x"])
        base = measure.baseline(table["time"], table["x"], START)
        early, late = (float(np.interp(START + at, table["time"], table["x"])) - base for at in DECAY)
        decay = np.exp(-(DECAY[1] - DECAY[0]) / params["tau1"])
        law = (1 - early * decay / late) / (early * (1 - decay))
        log(f"preamp, {name} charge: X {1e3 * early:.1f} mV at {DECAY[0] * 1e6:g} us, {1e3 * late:.1f} mV at "
            f"{DECAY[1] * 1e6:g} us, kmos {law:.3f} /V")
        if name == "large":
            params["kmos"] = law

    # back-end static curve about its rest point, in output volts
    curve = measure.read_wrdata(folder / "backend_dc.dat")
    drive = curve[next(iter(curve))] - params["vin_level"]
    excursion = curve["out"] - float(np.interp(0.0, drive, curve["out"]))
    selected = (excursion < 0.0) & (excursion > -1.05)
    if np.count_nonzero(selected) < 10:
        raise measure.MeasureError("back-end sweep has too few points in the signal range")
    second, first, _ = np.polyfit(drive[selected], excursion[selected], 2)
    params["a2"] = float(second / first**2)
    log(f"back end: DC gain {-first:.4f} at rest, a2 {params['a2']:.4f} /V")
    return params, levels, errors


def chain_pulse(folder, header, netlist):
    """Transistor chain at 1 pC at every code; keep the code the pulse bench would choose."""
    log("transistor chain at 1 pC, every trim code")
    run(folder, "chain.sp", trim_search.deck(header, netlist))
    figures = [trim_search.measure_code(folder, code) for code in CODES]
    chosen = CODES[measure.nearest_code([figure["gain"] for figure in figures], trim_search.TARGET)]
    log(f"chain chooses code {chosen}: {figures[chosen]['gain']:.4f} V/pC, {figures[chosen]['fwhm']:.1f} ns")
    return chosen, figures[chosen]


def chain_noise(folder, header, netlist, code):
    log(f"transistor chain .noise at code {code}")
    fixture = (ROOT / "benches" / "fixture.sp").read_text().replace("$ROOT", str(ROOT))
    lines = ["lumcsa chain noise", f".include {header}", netlist.read_text(), ".param qpc=1 t0=2u", fixture,
             f".param code={code}", *corner_params()]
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
    return [f".param vdd={vdd}", text, f".param code={code}", *corner_params(), card]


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
            "step3", "tau_s2", "tau_o2", "gbuf", "tau_buf", "q_buf", "vbase", "a2", "en", "kf", "in_white", "en2"]
    return fit.model_card("channel", {key: params[key] for key in keys if key in params})


def setup():
    if not OSDI.is_file():
        raise SystemExit(f"model: {OSDI} is missing, run make model")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return folder, header, netlist


def fitted(folder, header, netlist, code):
    params, levels, _ = fit_blocks(folder, header, netlist)
    params["vbase"] = levels[code]
    return params


def agreement():
    folder, header, netlist = setup()
    params, levels, errors = fit_blocks(folder, header, netlist)
    chosen, chain = chain_pulse(folder, header, netlist)
    params["vbase"] = levels[chosen]
    code_gain = params["g2"] * (1 + params.get(f"step{chosen}", 0.0))

    # noise sources from the chain's own spectrum
    frequency, density = chain_noise(folder, header, netlist, chosen)
    chain_enc = measure.enc(frequency, density, chain["gain"] / 1e-12)
    sizes, noise_error = fit.fit_noise(frequency, density, params, code_gain, NOISE_BAND)
    params.update(sizes)
    log(f"noise: en {sizes['en'] * 1e9:.3f} nV/rtHz, kf {sizes['kf']:.3g} V^2, "
        f"in {sizes['in_white'] * 1e15:.1f} fA/rtHz, en2 {sizes['en2'] * 1e9:.2f} nV/rtHz, "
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

    print(f"code = {chosen}")
    print(f"peak_error = {error:.4f}")
    print(f"gain_model = {model_gain:.6g}")
    print(f"gain_chain = {chain['gain']:.6g}")
    print(f"fwhm_model = {pulse['fwhm']:.6g}")
    print(f"fwhm_chain = {chain['fwhm']:.6g}")
    print(f"enc_model = {model_enc:.6g}")
    print(f"enc_chain = {chain_enc:.6g}")
    print(f"cf_pf = {params['cf'] * 1e12:.6g}")
    print(f"tau1_us = {params['tau1'] * 1e6:.6g}")
    print(f"tauz_us = {params['tauz'] * 1e6:.6g}")
    print(f"taud_ns = {params['taud'] * 1e9:.6g}")
    print(f"g1 = {params['g1']:.6g}")
    print(f"tau_s1_ns = {params['tau_s1'] * 1e9:.6g}")
    print(f"g2 = {params['g2']:.6g}")
    print(f"tau_s2_ns = {params['tau_s2'] * 1e9:.6g}")
    print(f"gbuf = {params['gbuf']:.6g}")
    print(f"tau_buf_ns = {params['tau_buf'] * 1e9:.6g}")
    print(f"rin_ohm = {params['rin']:.6g}")
    print(f"en_nv = {params['en'] * 1e9:.6g}")
    print(f"en2_nv = {params['en2'] * 1e9:.6g}")
    worst = max(errors.values())
    print(f"fit_error = {worst:.6g}")


def pileup():
    folder, header, netlist = setup()
    params = fitted(folder, header, netlist, 0)
    card = card_of(params)

    # staircase on the step source, one 2 pC step every period
    times = [START + index * PILEUP_PERIOD for index in range(PILEUP_PULSES)]
    points = ["0 0"]
    for index, time in enumerate(times):
        points += [f"{time:.9g} {index * PILEUP_CHARGE:g}", f"{time + 5e-9:.9g} {(index + 1) * PILEUP_CHARGE:g}"]
    fixture = model_fixture(0, card)
    fixture = [line.replace("Vstep STEP 0 pwl(0 0 {t0} 0 {t0+5n} {qpc}) ac 1", "Vstep STEP 0 pwl(" + " ".join(points) + ")")
               for line in fixture]
    if not any(line.startswith("Vstep STEP 0 pwl(0 0 ") and "{qpc}" not in line for line in fixture):
        raise SystemExit("model: the fixture's step source was not replaced")
    end = times[-1] + PILEUP_PERIOD
    steps = [f"pre_osdi {OSDI}", "save v(out)", f"tran 1n {end:.9g} 0 20n", "let out = v(out)", "wrdata pileup.dat out"]
    log(f"model: {PILEUP_PULSES} pulses of {PILEUP_CHARGE:g} pC, {PILEUP_PERIOD * 1e6:g} us apart")
    run(folder, "pileup.sp", "\n".join(["lumcsa model pile-up", ".param qpc=1 t0=2u", *fixture] + control(steps)) + "\n")

    # baseline just before each pulse, and at the end
    time, value = post.load_transient(folder, "pileup.dat", "out")
    reference = measure.baseline(time, value, times[0])
    shifts = []
    for at in times[1:] + [end]:
        level = float(np.interp(at - 1e-6, time, value))
        shifts.append(1e3 * (level - reference))
        log(f"baseline {1e3 * (level - reference):+.4f} mV at {(at - 1e-6) * 1e6:.1f} us")
    peak = float(np.min(value) - reference)
    print(f"shift = {max(abs(shift) for shift in shifts):.4f}")
    print(f"peak = {peak:.6g}")


def linearity():
    folder, header, netlist = setup()
    chosen = int(float(os.environ.get("SIGNOFF_CODE", "0")))
    params = fitted(folder, header, netlist, chosen)
    card = card_of(params)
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
