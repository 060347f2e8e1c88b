"""Loop stability by Tian probe"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lumcsa import measure  # noqa: E402

# Each loop is broken at one node of one leaf. The listed devices stay on the
# driving side of the probe; None puts every element of the leaf there, which
# breaks the loop at the leaf's own output pin. The drawn core is extracted, so
# its drivers are found by their nodes instead: transistors gated by one of
# "gates" and resistors to one of "ends".
LOOPS = [
    ("preamp", "csa_core", "xdut.xcsa", "X", {"gates": {"D", "PB"}, "ends": {"CZ"}}),
    ("shaper1", "ota_lvt", "xdut.xsh1.xota", "OUT", None),
    ("shaper2", "ota_n", "xdut.xsh2.xota", "OUT", None),
    ("buffer", "buffer", "xdut.xbuf", "OUTI", ["XMPO", "XMNO"]),
    ("vrefb", "bias", "xdut.xbias", "VREFB", ["XMsk", "XMpu", "XRzb"]),
    ("vref", "csa_core", "xdut.xcsa", "VR", {"gates": {"VCN", "PB"}, "ends": set()}),
]

ROOT = Path(__file__).resolve().parent.parent


def log(message):
    print(f"loops: {message}", file=sys.stderr, flush=True)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def node_span(tokens):
    # nodes run from the second token up to the model or subcircuit name
    first = tokens[0][0].upper()
    if first in "RC" and len(tokens) >= 3 and "=" not in tokens[2]:
        return 1, 3
    end = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    return 1, end - 1


def split_node(lines, cell, node, drivers):
    inside = False
    found = 0
    probe = node + "_drive"
    out = []
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = tokens[1] == cell
            out.append(line)
            continue
        if inside and tokens and tokens[0].lower().startswith(".ends"):
            out.append(f"Vloopprobe {probe} {node} dc 0 ac {{vprb_{cell}}}")
            out.append(f"Iloopprobe 0 {probe} dc 0 ac {{iprb_{cell}}}")
            inside = False
            out.append(line)
            continue
        if inside and tokens and not tokens[0].startswith(("*", ".")):
            if drivers is None or drives(tokens, node, drivers):
                start, end = node_span(tokens)
                hits = [i for i in range(start, end) if tokens[i].upper() == node.upper()]
                for i in hits:
                    tokens[i] = probe
                found += bool(hits)
                line = " ".join(tokens)
        out.append(line)
    if drivers is None and found == 0:
        raise SystemExit(f"loops: {cell}: no device moved to {probe}")
    if isinstance(drivers, list) and found != len(drivers):
        raise SystemExit(f"loops: {cell}: {found} devices moved to {probe}, expected {len(drivers)}")
    if isinstance(drivers, dict) and found < len(drivers["gates"]) + len(drivers["ends"]):
        raise SystemExit(f"loops: {cell}: only {found} devices moved to {probe}")
    return out


def drives(tokens, node, drivers):
    # a listed name, or a transistor or resistor picked by its nodes
    if isinstance(drivers, list):
        return tokens[0] in drivers
    model = next((token for token in tokens if token.lower().startswith("sky130_fd_pr__")), "").lower()
    nodes = [token.upper() for token in tokens[1:4]]
    if "fet" in model:
        return node.upper() in (nodes[0], nodes[2]) and nodes[1] in drivers["gates"]
    if "res" in model:
        return node.upper() in nodes[:2] and any(end in drivers["ends"] for end in nodes[:2])
    return False


def fixture():
    # inline the channel fixture with its includes
    text = (ROOT / "benches" / "fixture.sp").read_text()
    return text.replace("$ROOT", str(ROOT))


def trim():
    # a trim code set with --at follows the fixture's default
    code = os.environ.get("SIGNOFF_CODE")
    return [f".param code={code}"] if code else []


def control(loops):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    for index, (name, cell, path, node, _) in enumerate(loops):
        first = f"ac{2 * index + 1}"
        probe = f"v.{path}.vloopprobe"
        drive = f"v({path}.{node.lower()}_drive)"
        lines += [
            f"* {name}: voltage, then current injection",
            f"alterparam vprb_{cell} = 1",
            "reset",
            "ac dec 40 1k 1g",
            f"let ia_{name} = i({probe})",
            f"let va_{name} = {drive}",
            f"alterparam vprb_{cell} = 0",
            f"alterparam iprb_{cell} = 1",
            "reset",
            "ac dec 40 1k 1g",
            f"let ib = i({probe})",
            f"let vb = {drive}",
            f"let t = -1/(1-1/(2*({first}.ia_{name}*vb-{first}.va_{name}*ib)+{first}.va_{name}+ib))",
            "let gain = mag(t)",
            "let phase = 180/pi*cph(t)",
            f"wrdata loop_{name}.dat gain phase",
            f"alterparam iprb_{cell} = 0",
        ]
    lines += [".endc", ".end"]
    return lines


def deck(loop, header, lines):
    # Silence the fixture's injection source after the fixture sets it, so that the
    # probe alone excites the loop; with it at AC 1 it drives IN through the test capacitor too.
    name, cell, _, node, drivers = loop
    broken = split_node(lines, cell, node, drivers)
    params = f"qpc=0 t0=1u vprb_{cell}=0 iprb_{cell}=0"
    return [f"lumcsa {name} loop", f".include {header}", *broken, f".param {params}", fixture(), ".param acinj=0", *trim(), *control([loop])]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = logical_lines(netlist.read_text())

    # one deck for each loop, broken inside its leaf
    for loop in LOOPS:
        name, cell, path, node, drivers = loop
        log(f"breaking the {name} loop at {cell}.{node}")
        (folder / f"loop_{name}.sp").write_text("\n".join(deck(loop, header, lines)) + "\n")

        # run and keep only the figures
        log(f"running ngspice on the {name} loop")
        result = subprocess.run(["ngspice", "-b", f"loop_{name}.sp"], cwd=folder, capture_output=True, text=True)
        (folder / f"loop_{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
            raise SystemExit(f"loops: ngspice failed, see loop_{name}.log")
        for key, value in margin(folder / f"loop_{name}.dat").items():
            print(f"{key}_{name} = {value:.6g}", flush=True)


def margin(path):
    # phase margin at every unity crossing, the worst one kept
    data = measure.read_wrdata(path)
    frequency, gain, phase = data["frequency"], data["gain"], data["phase"]
    above = gain >= 1
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if crossings.size == 0:
        raise SystemExit(f"loops: {path.name}: the loop gain never falls through 1")
    margins = []
    for index in crossings:
        share = math.log(gain[index]) / math.log(gain[index] / gain[index + 1])
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(180 - abs((at + 180) % 360 - 180))
    last = crossings[-1]
    share = math.log(gain[last]) / math.log(gain[last] / gain[last + 1])
    crossing = frequency[last] * (frequency[last + 1] / frequency[last]) ** share
    return {"pm": min(margins), "ft": crossing / 1e6, "dc": gain[0], "crossings": crossings.size}


if __name__ == "__main__":
    main()
