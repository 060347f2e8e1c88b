"""Overload and sweep measurement tests."""

import math

import numpy as np
import pytest

from lumcsa import overload
from lumcsa.measure import MeasureError

BEFORE = (1e-6, 2e-6)
LAST = 2e-6


# node records as ngspice writes them, the scale repeated between groups
def node_record(time, groups):
    names, columns = [], []
    for group in groups:
        names.append("time")
        columns.append(time)
        for name, value in group.items():
            names.append(name)
            columns.append(value)
    table = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<17}" for name in names)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) + " " for row in table]
    return "\n".join(lines) + "\n"


def decaying_nodes(time, stuck=0.02):
    pulse = time > 2e-6
    return {
        "out": 1.3 - 0.5 * pulse * np.exp(-(time - 2e-6) / 1e-6),
        "xdut.xcsa.x": 0.9 + stuck * pulse,
        "vdd#branch": -5e-4 * np.ones_like(time),
    }


@pytest.fixture
def record(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    nodes = decaying_nodes(time)
    path = tmp_path / "overload_nodes.dat"
    path.write_text(node_record(time, [{"out": nodes["out"]}, {"xdut.xcsa.x": nodes["xdut.xcsa.x"],
                                                              "vdd#branch": nodes["vdd#branch"]}]))
    return path


# reading
def test_read_nodes_joins_groups_and_drops_branches(record):
    time, nodes = overload.read_nodes(record)
    assert list(nodes) == ["out", "xdut.xcsa.x"]
    assert time[-1] == pytest.approx(40e-6)
    assert nodes["xdut.xcsa.x"][-1] == pytest.approx(0.92)


@pytest.mark.parametrize(
    "damage",
    [
        lambda text: "",
        lambda text: text.replace("time", "freq", 1),
        lambda text: text.replace("e-06", "x-06", 1),
        lambda text: text + " 1.0 2.0\n",
        lambda text: "\n".join(text.splitlines()[:2]) + "\n",
        lambda text: text.replace("xdut.xcsa.x", "out"),
        lambda text: text.replace("nan", "nan").replace("1.300000000e+00", "nan", 1),
        lambda text: "\n".join([text.splitlines()[0]] + text.splitlines()[1:][::-1]) + "\n",
    ],
    ids=["empty", "no time", "text", "ragged", "one row", "repeated node", "nan", "reversed"],
)
def test_read_nodes_garbled_raises(record, damage):
    record.write_text(damage(record.read_text()))
    with pytest.raises(MeasureError):
        overload.read_nodes(record)


def test_read_nodes_second_scale_must_match(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    text = node_record(time, [{"out": np.ones_like(time)}, {"x": np.ones_like(time)}])
    lines = text.splitlines()
    fields = lines[5].split()
    fields[2] = "9.9e-06"
    lines[5] = " " + "  ".join(fields)
    path = tmp_path / "shifted.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        overload.read_nodes(path)


def test_read_nodes_missing_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        overload.read_nodes(tmp_path / "absent.dat")


# shifts and latching
def test_node_shifts_known():
    time = np.linspace(0, 40e-6, 4001)
    shifts = overload.node_shifts(time, decaying_nodes(time), BEFORE, LAST)
    assert shifts["xdut.xcsa.x"] == pytest.approx(0.02, abs=1e-12)
    assert shifts["out"] == pytest.approx(0, abs=1e-12)


def test_node_shifts_sees_slow_tail():
    time = np.linspace(0, 40e-6, 4001)
    slow = {"x": 0.9 - 0.2 * (time > 2e-6) * np.exp(-(time - 2e-6) / 10e-6)}
    expected = -0.2 * np.mean(np.exp(-(time[time >= 38e-6] - 2e-6) / 10e-6))
    assert overload.node_shifts(time, slow, BEFORE, LAST)["x"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "before, last",
    [((2e-6, 1e-6), LAST), ((1e-6, 1.000001e-6), LAST), (BEFORE, 0), (BEFORE, 39e-6)],
    ids=["reversed window", "empty window", "no final span", "spans overlap"],
)
def test_node_shifts_bad_windows_raise(before, last):
    time = np.linspace(0, 40e-6, 401)
    with pytest.raises(MeasureError):
        overload.node_shifts(time, decaying_nodes(time), before, last)


def test_latched_either_sign_largest_first():
    shifts = {"a": 0.005, "b": -0.03, "c": 0.012, "d": -0.0099}
    assert overload.latched(shifts, 0.01) == [("b", -0.03), ("c", 0.012)]
    assert overload.latched(shifts, 0.05) == []
    with pytest.raises(MeasureError):
        overload.latched(shifts, 0)


def test_cli_nodes(record, capsys):
    assert overload.main(["nodes", "--dir", str(record.parent), "--file", record.name, "--before", "1e-6",
                          "2e-6", "--last", "2e-6", "--tolerance", "0.01"]) == 0
    printed = capsys.readouterr().out
    assert "latched = 1" in printed
    assert "largest_shift_mv = 20" in printed


def test_cli_nodes_ignores_named_nodes(record, capsys):
    assert overload.main(["nodes", "--dir", str(record.parent), "--file", record.name, "--before", "1e-6",
                          "2e-6", "--last", "2e-6", "--tolerance", "0.01", "--ignore", "xdut.xcsa.x"]) == 0
    assert "latched = 0" in capsys.readouterr().out


def test_cli_nodes_garbled_fails(record):
    record.write_text(record.read_text()[:200])
    assert overload.main(["nodes", "--dir", str(record.parent), "--file", record.name, "--before", "1e-6",
                          "2e-6", "--last", "2e-6", "--tolerance", "0.01"]) == 1


# straight-line fit
def test_fit_line_known():
    cdet = np.array([5, 10, 20, 30, 40])
    slope, intercept = overload.fit_line(cdet, 55.5 * cdet + 700)
    assert slope == pytest.approx(55.5)
    assert intercept == pytest.approx(700)


@pytest.mark.parametrize(
    "x, y",
    [([5, 10], [1, 2]), ([5, 5, 10], [1, 2, 3]), ([5, 10, math.nan], [1, 2, 3]), ([5, 10, 20], [1, 2])],
    ids=["two points", "repeated x", "nan", "lengths"],
)
def test_fit_line_bad_input_raises(x, y):
    with pytest.raises(MeasureError):
        overload.fit_line(x, y)


# signoff's summary lines
def test_parse_summary():
    line = "noise tt cdet=5p: enc=1329.5, noise_gain=0.51572, enc_buffer=353.89"
    key, figures = overload.parse_summary(line, ["noise"], "tt")
    assert key == ("noise", "cdet=5p")
    assert figures == {"enc": 1329.5, "noise_gain": 0.51572, "enc_buffer": 353.89}
    key, figures = overload.parse_summary("power tt: psupply=0.00093758, power=0.93844", ["power"], "tt")
    assert key == ("power", "")
    assert figures["power"] == 0.93844


@pytest.mark.parametrize(
    "line",
    [
        "overload tt qpc=10.0: ngspice: Error: &recovered: no such variable.; see run.log",
        "noise ss_cold cdet=5p: enc=1329.5",
        "pulse tt: gain=0.5",
        "Not a sign-off. Schematic of bias, buffer; runs in build",
        "noise tt: enc=",
    ],
)
def test_parse_summary_rejects(line):
    assert overload.parse_summary(line, ["noise", "overload"], "tt") is None


def test_picofarads():
    assert overload.picofarads("20p") == 20
    with pytest.raises(MeasureError):
        overload.picofarads("20f")
