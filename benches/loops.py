"""Loop stability by Tian probe"""

import os
import re
import subprocess
import sys
from pathlib import Path

# Each loop is broken at one node of one leaf. The listed devices stay on the
# driving side of the probe; None puts every element of the leaf there, which
# breaks the loop at the leaf's own output pin.
LOOPS = [
    ("preamp", "csa_core", "xdut.xcsa", "X", ["XMs", "XMpx", "XRz"]),
    ("shaper1", "ota_lvt", "xdut.xsh1.xota", "OUT", None),
    ("shaper2", "ota_n", "xdut.xsh2.xota", "OUT", None),
    ("buffer", "buffer", "xdut.xbuf", "OUT", ["XMon", "XMop"]),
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
            if drivers is None or tokens[0] in drivers:
                start, end = node_span(tokens)
                hits = [i for i in range(start, end) if tokens[i] == node]
                for i in hits:
                    tokens[i] = probe
                found += bool(hits)
                line = " ".join(tokens)
        out.append(line)
    expected = 1 if drivers is None else len(drivers)
    if drivers is None and found == 0 or drivers is not None and found != expected:
        raise SystemExit(f"loops: {cell}: {found} devices moved to {probe}, expected {expected}")
    return out


def fixture():
    # inline the channel fixture with its includes
    text = (ROOT / "benches" / "fixture.sp").read_text()
    return text.replace("$ROOT", str(ROOT))


def control():
    lines = [".control", "set num_threads=1"]
    for name, cell, path, node, _ in LOOPS:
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
            f"let t = -1/(1-1/(2*(ia_{name}*vb-va_{name}*ib)+va_{name}+ib))",
            "let gain = mag(t)",
            "let phase = 180/pi*cph(t)",
            f"meas ac fu_{name} when gain=1 fall=1",
            f"meas ac ph_{name} find phase when gain=1 fall=1",
            f"let pm_{name} = 180 + ph_{name}",
            f"let ft_{name} = fu_{name}/1e6",
            f"let dc_{name} = gain[0]",
            f"print pm_{name} ft_{name} dc_{name}",
            f"alterparam iprb_{cell} = 0",
        ]
    lines += [".endc", ".end"]
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = logical_lines(netlist.read_text())

    # break each loop inside its leaf
    for name, cell, path, node, drivers in LOOPS:
        log(f"breaking the {name} loop at {cell}.{node}")
        lines = split_node(lines, cell, node, drivers)

    params = " ".join(f"vprb_{cell}=0 iprb_{cell}=0" for _, cell, *_ in LOOPS)
    deck = ["lumcsa loops", f".include {header}", *lines, f".param {params}", fixture(), *control()]
    (folder / "loops.sp").write_text("\n".join(deck) + "\n")

    # run and keep only the figures
    log("running ngspice")
    result = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "loops.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        raise SystemExit("loops: ngspice failed, see loops.log")
    figures = dict(re.findall(r"^(\w+) = (\S+)", result.stdout, re.M))
    for name, *_ in LOOPS:
        for key in (f"pm_{name}", f"ft_{name}", f"dc_{name}"):
            if key not in figures:
                raise SystemExit(f"loops: no {key} in the ngspice output, see loops.log")
            print(f"{key} = {figures[key]}")


if __name__ == "__main__":
    main()
