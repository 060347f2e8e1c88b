"""Loop bench deck tests."""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("loops", ROOT / "benches" / "loops.py")
loops = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loops)

NETLIST = """.subckt ota_lvt INP INN OUT VDD VSS IB
R1 OUT N1 1k
C1 N1 VSS 1p
.ends
"""


def shaper1_deck():
    loop = next(loop for loop in loops.LOOPS if loop[0] == "shaper1")
    text = "\n".join(loops.deck(loop, Path("header.spice"), loops.logical_lines(NETLIST)))
    return text.splitlines()


def test_probe_alone_excites_the_loop(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    lines = shaper1_deck()
    control = lines.index(".control")
    settings = [line for line in lines[:control] if line.startswith(".param acinj")]
    assert settings[-1] == ".param acinj=0"
    injection = next(line for line in lines if line.startswith("Vstep"))
    assert re.search(r"\bac \{acinj\}$", injection)


def test_probe_sits_inside_the_broken_leaf():
    lines = shaper1_deck()
    start = lines.index(".subckt ota_lvt INP INN OUT VDD VSS IB")
    end = lines.index(".ends", start)
    inside = lines[start:end]
    assert "R1 OUT_drive N1 1k" in inside
    assert any(line.startswith("Vloopprobe OUT_drive OUT") for line in inside)


def test_leaf_without_driver_fails():
    loop = next(loop for loop in loops.LOOPS if loop[0] == "shaper1")
    empty = loops.logical_lines(".subckt ota_lvt INP INN OUT VDD VSS IB\nC1 N1 VSS 1p\n.ends\n")
    with pytest.raises(SystemExit):
        loops.deck(loop, Path("header.spice"), empty)
