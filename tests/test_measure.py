"""Measurement tests."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from lumcsa import measure
from lumcsa.measure import ELECTRON_CHARGE, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

TAU = 85e-9
START = 1e-6


# synthetic signals
def uneven_time(stop, step, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5 * step, 1.5 * step, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def crrc2(time, start, amplitude, tau=TAU):
    """CR-RC^2 pulse of the given signed amplitude, peaking at start + 2 tau."""
    x = np.clip((time - start) / tau, 0, None)
    return amplitude * x**2 * np.exp(-x) / (4 * math.exp(-2))


def crrc2_fwhm(tau=TAU):
    """Exact CR-RC^2 width, solved apart from the code under test."""
    shape = lambda x: x**2 * math.exp(-x) - 2 * math.exp(-2)
    rise = brentq(shape, 1e-9, 2, xtol=1e-15)
    fall = brentq(shape, 2, 50, xtol=1e-15)
    return tau * (fall - rise)


def gaussian(time, centre, sigma, amplitude):
    return amplitude * np.exp(-0.5 * ((time - centre) / sigma) ** 2)


GAUSSIAN_SIGMA = 290e-9 / (2 * math.sqrt(2 * math.log(2)))


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [" " + "".join(f"{name:<17}" for name in names)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) + " " for row in table]
    path.write_text("\n".join(lines) + "\n")


# reading wrdata files
def test_read_transient_columns():
    data = measure.read_wrdata(CASES / "tran.dat")
    assert list(data) == ["time", "v(out)", "v(in)"]
    assert data["time"] == pytest.approx([0, 1e-9, 3e-9])
    assert data["v(out)"] == pytest.approx([1.3, 1.299, 1.25])
    assert data["v(in)"] == pytest.approx([0, 0.5, 1.0])


def test_read_noise_columns():
    data = measure.read_wrdata(CASES / "noise.dat")
    assert list(data) == ["frequency", "onoise_spectrum"]
    assert data["onoise_spectrum"][0] == pytest.approx(4.071371521e-09, rel=1e-12)


def test_read_round_trip(tmp_path):
    time = uneven_time(2e-6, 1e-9)
    value = 1.3 + crrc2(time, 0.5e-6, -0.25)
    write_wrdata(tmp_path / "pulse.dat", {"time": time, "v(out)": value})
    data = measure.read_wrdata(tmp_path / "pulse.dat")
    assert np.allclose(data["time"], time, rtol=1e-8, atol=0)
    assert np.allclose(data["v(out)"], value, rtol=1e-8, atol=0)


@pytest.mark.parametrize(
    "name",
    [
        "empty.dat",
        "no_header.dat",
        "ragged.dat",
        "text_row.dat",
        "one_row.dat",
        "repeated_time.dat",
        "decreasing_time.dat",
        "nan.dat",
        "repeated_names.dat",
        "appended.dat",
    ],
)
def test_read_garbled_raises(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_read_missing_raises():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "absent.dat")


# baseline
def test_baseline_before_start():
    time = np.linspace(0, 3e-6, 3001)
    value = 0.83 + 0.01 * (time >= START) + 0.002 * ((time < START) & (np.arange(time.size) % 2 == 1))
    assert measure.baseline(time, value, START) == pytest.approx(0.831, abs=1e-5)


def test_baseline_without_samples_raises():
    time = np.linspace(1e-6, 3e-6, 100)
    with pytest.raises(MeasureError):
        measure.baseline(time, np.ones_like(time), 0.5e-6)


def test_final_mean():
    time = np.linspace(0, 10e-6, 10001)
    value = np.where(time < 7.5e-6, 1.2, 1.301)
    assert measure.final_mean(time, value, 2e-6) == pytest.approx(1.301, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.final_mean(time, value, 20e-6)


# absolute peak
@pytest.mark.parametrize("base, amplitude", [(0.83, 0.5), (1.30, -0.5), (1.30, -1.0), (0.0, 0.125)])
def test_peak_of_crrc2(base, amplitude):
    time = uneven_time(4e-6, 1e-9)
    peak, peak_time = measure.absolute_peak(time, base + crrc2(time, START, amplitude), base)
    assert peak == pytest.approx(amplitude, rel=1e-5)
    assert peak_time == pytest.approx(START + 2 * TAU, abs=0.2e-9)


@pytest.mark.parametrize("amplitude", [0.5, -0.5])
def test_peak_interpolates_between_samples(amplitude):
    time = np.arange(0, 3e-6, 10e-9)
    value = 1.3 + crrc2(time, START + 3e-9, amplitude)
    sampled = np.max(np.abs(value - 1.3))
    peak, peak_time = measure.absolute_peak(time, value, 1.3)
    assert abs(abs(peak) - abs(amplitude)) < (abs(amplitude) - sampled) / 5
    assert peak == pytest.approx(amplitude, rel=5e-5)
    assert peak_time == pytest.approx(START + 3e-9 + 2 * TAU, abs=0.5e-9)


@pytest.mark.parametrize("first, second, expected", [(0.8, -1.0, -1.0), (-1.0, 0.8, -1.0), (1.0, -0.8, 1.0), (-0.8, 1.0, 1.0)])
def test_peak_picks_largest_either_order(first, second, expected):
    time = np.linspace(0, 4e-6, 4001)
    value = 0.9 + gaussian(time, 1.2e-6, 100e-9, first) + gaussian(time, 2.5e-6, 100e-9, second)
    peak, peak_time = measure.absolute_peak(time, value, 0.9)
    assert peak == pytest.approx(expected, rel=1e-6)
    assert peak_time == pytest.approx(1.2e-6 if first == expected else 2.5e-6, abs=1e-9)


def test_peak_of_flat_signal_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.absolute_peak(time, np.full_like(time, 1.3), 1.3)


def test_peak_at_record_edge_raises():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        measure.absolute_peak(time, 1.3 - time * 1e5, 1.3)


# width
@pytest.mark.parametrize("base, amplitude", [(0.83, 0.5), (1.30, -0.5), (1.30, -1.0)])
def test_fwhm_of_crrc2(base, amplitude):
    expected = crrc2_fwhm()
    assert expected == pytest.approx(289e-9, abs=2e-9)
    time = uneven_time(4e-6, 1e-9)
    width = measure.fwhm(time, base + crrc2(time, START, amplitude), base)
    assert width == pytest.approx(expected, abs=0.05e-9)


@pytest.mark.parametrize("base, amplitude", [(0.83, 0.4), (1.30, -0.9)])
def test_fwhm_of_gaussian(base, amplitude):
    time = uneven_time(3e-6, 2e-9, seed=11)
    value = base + gaussian(time, 1.5e-6, GAUSSIAN_SIGMA, amplitude)
    assert measure.fwhm(time, value, base) == pytest.approx(290e-9, abs=0.1e-9)


def test_fwhm_missing_crossing_raises():
    time = np.linspace(0, 1.3e-6, 1301)
    value = 1.3 + crrc2(time, START, -0.5)
    with pytest.raises(MeasureError, match="after the peak"):
        measure.fwhm(time, value, 1.3)
    late = time >= START + 2 * TAU - 50e-9
    with pytest.raises(MeasureError, match="before the peak"):
        measure.fwhm(time[late], value[late], 1.3)


# undershoot
def pulse_with_tail(time, base, amplitude, tails):
    value = base + gaussian(time, START, GAUSSIAN_SIGMA, amplitude)
    for centre, share in tails:
        value -= gaussian(time, centre, 0.5e-6, share / 100 * amplitude)
    return value


@pytest.mark.parametrize("base, amplitude", [(0.83, 0.5), (1.30, -1.0), (0.0, -0.25)])
def test_undershoot_known(base, amplitude):
    time = np.arange(0, 30e-6, 5e-9)
    value = pulse_with_tail(time, base, amplitude, [(4e-6, 0.5)])
    assert measure.undershoot(time, value, base, 20e-6) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("base, amplitude", [(0.83, 0.5), (1.30, -1.0)])
def test_undershoot_none(base, amplitude):
    time = np.arange(0, 30e-6, 5e-9)
    value = base + crrc2(time, START, amplitude)
    assert measure.undershoot(time, value, base, 20e-6) == 0.0


@pytest.mark.parametrize("amplitude", [0.5, -1.0])
@pytest.mark.parametrize("tails", [[(4e-6, 0.3), (9e-6, 0.5)], [(4e-6, 0.5), (9e-6, 0.3)]])
def test_undershoot_picks_largest_either_order(amplitude, tails):
    time = np.arange(0, 30e-6, 5e-9)
    value = pulse_with_tail(time, 1.3, amplitude, tails)
    assert measure.undershoot(time, value, 1.3, 20e-6) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.5, -1.0])
def test_undershoot_ignores_before_peak_and_after_window(amplitude):
    time = np.arange(0, 40e-6, 5e-9)
    value = pulse_with_tail(time, 1.3, amplitude, [(0.3e-6, 0.8), (4e-6, 0.2), (28e-6, 0.9)])
    assert measure.undershoot(time, value, 1.3, 20e-6) == pytest.approx(0.2, abs=1e-3)


def test_undershoot_short_record_raises():
    time = np.arange(0, 10e-6, 5e-9)
    value = pulse_with_tail(time, 1.3, -1.0, [(4e-6, 0.5)])
    with pytest.raises(MeasureError):
        measure.undershoot(time, value, 1.3, 20e-6)


# same-side tail
def pulse_with_same_side_tail(time, base, amplitude, tails):
    value = base + gaussian(time, START, GAUSSIAN_SIGMA, amplitude)
    for centre, share in tails:
        value += gaussian(time, centre, 0.5e-6, share / 100 * amplitude)
    return value


@pytest.mark.parametrize("base, amplitude", [(0.83, 0.5), (1.30, -1.0)])
def test_tail_known(base, amplitude):
    time = np.arange(0, 30e-6, 5e-9)
    value = pulse_with_same_side_tail(time, base, amplitude, [(5e-6, 0.16)])
    assert measure.same_side_tail(time, value, base, 1e-6, 20e-6) == pytest.approx(0.16, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.5, -1.0])
def test_tail_ignores_far_side(amplitude):
    time = np.arange(0, 30e-6, 5e-9)
    value = pulse_with_tail(time, 1.3, amplitude, [(5e-6, 0.5)])
    assert measure.same_side_tail(time, value, 1.3, 1e-6, 20e-6) == 0.0
    assert measure.undershoot(time, value, 1.3, 20e-6) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.5, -1.0])
@pytest.mark.parametrize("tails", [[(4e-6, 0.1), (9e-6, 0.3)], [(4e-6, 0.3), (9e-6, 0.1)]])
def test_tail_picks_largest_either_order(amplitude, tails):
    time = np.arange(0, 30e-6, 5e-9)
    value = pulse_with_same_side_tail(time, 1.3, amplitude, tails)
    assert measure.same_side_tail(time, value, 1.3, 1e-6, 20e-6) == pytest.approx(0.3, abs=1e-3)


def test_tail_ignores_pulse_and_after_window():
    # the pulse itself, 1 us after its peak, is still 2 % high; a bump 25 us after the peak is out
    time = np.arange(0, 40e-6, 5e-9)
    value = pulse_with_same_side_tail(time, 1.3, -1.0, [(2.2e-6, 2.0), (6e-6, 0.2), (28e-6, 0.9)])
    assert measure.same_side_tail(time, value, 1.3, 2.5e-6, 20e-6) == pytest.approx(0.2, abs=1e-3)


@pytest.mark.parametrize("delay, window, stop", [(1e-6, 20e-6, 10e-6), (0, 20e-6, 30e-6), (25e-6, 20e-6, 30e-6)])
def test_tail_bad_span_raises(delay, window, stop):
    time = np.arange(0, stop, 5e-9)
    value = pulse_with_same_side_tail(time, 1.3, -1.0, [(5e-6, 0.2)])
    with pytest.raises(MeasureError):
        measure.same_side_tail(time, value, 1.3, delay, window)


# linearity
CHARGES = np.array([0.25e-12, 0.5e-12, 1e-12, 1.5e-12, 2e-12])


def expected_inl(charges, outputs, moves):
    """Hat-matrix residuals of a line with some points moved."""
    design = np.column_stack([charges, np.ones_like(charges)])
    hat = design @ np.linalg.inv(design.T @ design) @ design.T
    residuals = moves - hat @ moves
    fitted = outputs + hat @ moves
    return 100 * np.max(np.abs(residuals)) / fitted[np.argmax(charges)]


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_one_point_moved(order, sign):
    outputs = 0.5e12 * CHARGES
    moves = np.array([0, 0, 0.004, 0, 0])
    expected = expected_inl(CHARGES, outputs, moves)
    assert expected == pytest.approx(0.8 * 0.004 / 1.0 * 100, rel=0.01)
    peaks = sign * (outputs + moves)
    assert measure.inl(CHARGES[order], peaks[order]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("moves", [[0, 0.003, 0, -0.006, 0], [0, -0.006, 0, 0.003, 0]])
@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_inl_picks_largest_either_order(moves, order):
    outputs = 0.5e12 * CHARGES
    moves = np.array(moves)
    expected = expected_inl(CHARGES, outputs, moves)
    peaks = -(outputs + moves)
    assert measure.inl(CHARGES[order], peaks[order]) == pytest.approx(expected, rel=1e-9)


def test_inl_of_straight_line_with_offset():
    assert measure.inl(CHARGES, 0.02 + 0.5e12 * CHARGES) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "charges, peaks",
    [
        ([1e-12, 2e-12], [0.5, 1.0]),
        ([1e-12, 1e-12, 2e-12], [0.5, 0.5, 1.0]),
        ([1e-12, 1.5e-12, 2e-12], [0.5, 0.75]),
        ([1e-12, 1.5e-12, 2e-12], [0.5, math.nan, 1.0]),
    ],
)
def test_inl_bad_input_raises(charges, peaks):
    with pytest.raises(MeasureError):
        measure.inl(charges, peaks)


# noise
def test_enc_white_density():
    frequency = np.logspace(3, 9, 61)
    density = np.full_like(frequency, 10e-9)
    expected = 10e-9 * math.sqrt(1e9 - 1e3) / 0.5e12 / ELECTRON_CHARGE
    assert expected == pytest.approx(3947, abs=1)
    assert measure.enc(frequency, density, 0.5e12) == pytest.approx(expected, rel=1e-12)


def test_enc_rising_density_on_log_grid():
    frequency = np.logspace(3, 8, 26)
    density = np.sqrt(1e-24 * frequency)
    expected = math.sqrt(1e-24 * (1e8**2 - 1e3**2) / 2) / 0.5e12 / ELECTRON_CHARGE
    assert measure.enc(frequency, density, 0.5e12) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "frequency, density, gain",
    [
        ([1e3, 1e6, 1e9], [1e-8, 1e-8, 1e-8], 0.0),
        ([1e3, 1e6, 1e9], [1e-8, 1e-8, 1e-8], -0.5e12),
        ([1e3, 1e6, 1e9], [1e-8, -1e-8, 1e-8], 0.5e12),
        ([1e3, 1e6, 1e9], [1e-8, math.nan, 1e-8], 0.5e12),
        ([1e3, 1e6, 1e9], [1e-8, math.inf, 1e-8], 0.5e12),
        ([1e3, 1e9, 1e6], [1e-8, 1e-8, 1e-8], 0.5e12),
        ([1e3, 1e6], [1e-8, 1e-8, 1e-8], 0.5e12),
    ],
)
def test_enc_bad_input_raises(frequency, density, gain):
    with pytest.raises(MeasureError):
        measure.enc(frequency, density, gain)


# command line
FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def post(arguments, folder, use_environment=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, "-m", "lumcsa.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def write_pulse(path, amplitude, base=1.3, stop=5e-6, tails=()):
    time = uneven_time(stop, 2e-9)
    value = base + crrc2(time, START, amplitude)
    for centre, share in tails:
        value -= gaussian(time, centre, 0.5e-6, share / 100 * amplitude)
    write_wrdata(path, {"time": time, "v(s2)": base + 0.1 * value, "v(out)": value})


def test_cli_pulse(tmp_path):
    write_pulse(tmp_path / "pulse.dat", -0.5)
    result = post(["pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "1e-6"], tmp_path)
    values = figures(result)
    assert set(values) == {"gain", "fwhm", "peak", "baseline"}
    assert values["gain"] == pytest.approx(0.5, rel=1e-4)
    assert values["fwhm"] == pytest.approx(crrc2_fwhm() / 1e-9, abs=0.05)
    assert values["peak"] == pytest.approx(-0.5, rel=1e-4)
    assert values["baseline"] == pytest.approx(1.3, rel=1e-6)
    assert "reading" in result.stderr


def test_cli_pulse_with_dir_option(tmp_path):
    write_pulse(tmp_path / "pulse.dat", 0.25, base=0.83)
    arguments = ["--dir", str(tmp_path), "pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "0.5e-12", "--start", "1e-6"]
    values = figures(post(arguments, tmp_path, use_environment=False))
    assert values["gain"] == pytest.approx(0.5, rel=1e-4)
    assert values["peak"] == pytest.approx(0.25, rel=1e-4)
    assert values["baseline"] == pytest.approx(0.83, rel=1e-6)


def test_cli_undershoot(tmp_path):
    write_pulse(tmp_path / "undershoot.dat", -1.0, stop=30e-6, tails=[(5e-6, 0.5)])
    arguments = ["undershoot", "--file", "undershoot.dat", "--node", "v(out)", "--start", "1e-6", "--window", "20e-6"]
    values = figures(post(arguments, tmp_path))
    assert set(values) == {"undershoot"}
    assert values["undershoot"] == pytest.approx(0.5, abs=2e-3)


def test_cli_undershoot_with_tail(tmp_path):
    write_pulse(tmp_path / "undershoot.dat", -1.0, stop=30e-6, tails=[(5e-6, 0.5), (9e-6, -0.2)])
    arguments = ["undershoot", "--file", "undershoot.dat", "--node", "v(out)", "--start", "1e-6", "--window", "20e-6"]
    values = figures(post(arguments + ["--tail-from", "1e-6"], tmp_path))
    assert set(values) == {"undershoot", "tail"}
    assert values["undershoot"] == pytest.approx(0.5, abs=2e-3)
    assert values["tail"] == pytest.approx(0.2, abs=2e-3)


def test_cli_linearity(tmp_path):
    labels = ["0p25", "0p5", "1", "1p5", "2"]
    outputs = 0.5e12 * CHARGES
    moves = np.array([0, 0, 0.002, 0, 0])
    for label, output in zip(labels, outputs + moves):
        write_pulse(tmp_path / f"lin_{label}.dat", -output)
    arguments = ["linearity", "--files", *[f"lin_{label}.dat" for label in labels]]
    arguments += ["--charges", "0.25e-12", "0.5e-12", "1e-12", "1.5e-12", "2e-12", "--node", "v(out)", "--start", "1e-6"]
    values = figures(post(arguments, tmp_path))
    assert set(values) == {"inl"} | {f"gain_{label}" for label in labels}
    assert values["inl"] == pytest.approx(expected_inl(CHARGES, outputs, moves), rel=1e-3)
    assert values["gain_1"] == pytest.approx(0.502, rel=1e-4)
    assert values["gain_0p25"] == pytest.approx(0.5, rel=1e-4)


def test_cli_linearity_fits_inl_charges_alone(tmp_path):
    # a small pulse at half gain prints its gain but stays out of the INL fit
    labels = ["0p1", "0p25", "0p5", "1", "1p5", "2"]
    charges = np.concatenate(([0.1e-12], CHARGES))
    moves = np.array([0, 0, 0, 0.002, 0, 0])
    outputs = 0.5e12 * charges * np.array([0.5, 1, 1, 1, 1, 1]) + moves
    for label, output in zip(labels, outputs):
        write_pulse(tmp_path / f"lin_{label}.dat", -output)
    arguments = ["linearity", "--files", *[f"lin_{label}.dat" for label in labels]]
    arguments += ["--charges", *[f"{charge:g}" for charge in charges], "--node", "v(out)", "--start", "1e-6"]
    values = figures(post(arguments + ["--inl-charges", *[f"{charge:g}" for charge in CHARGES]], tmp_path))
    assert set(values) == {"inl"} | {f"gain_{label}" for label in labels}
    assert values["inl"] == pytest.approx(expected_inl(CHARGES, 0.5e12 * CHARGES, moves[1:]), rel=1e-3)
    assert values["gain_0p1"] == pytest.approx(0.25, rel=1e-3)

    # the same set fitted whole reads the small pulse
    values = figures(post(arguments, tmp_path))
    assert values["inl"] > 1.5 * expected_inl(CHARGES, 0.5e12 * CHARGES, moves[1:])


def test_cli_linearity_unknown_inl_charge_fails(tmp_path):
    labels = ["0p25", "0p5", "1"]
    for label, output in zip(labels, [-0.125, -0.25, -0.5]):
        write_pulse(tmp_path / f"lin_{label}.dat", output)
    arguments = ["linearity", "--files", *[f"lin_{label}.dat" for label in labels]]
    arguments += ["--charges", "0.25e-12", "0.5e-12", "1e-12", "--inl-charges", "0.25e-12", "2e-12", "--node", "v(out)", "--start", "1e-6"]
    result = post(arguments, tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_noise(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_wrdata(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 10e-9)})
    write_pulse(tmp_path / "noise_pulse.dat", -0.5)
    arguments = ["noise", "--spectrum", "noise.dat", "--pulse", "noise_pulse.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "1e-6"]
    values = figures(post(arguments, tmp_path))
    assert set(values) == {"enc", "noise_gain"}
    assert values["noise_gain"] == pytest.approx(0.5, rel=1e-4)
    assert values["enc"] == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3) / 0.5e12 / ELECTRON_CHARGE, rel=1e-4)


def test_cli_baseline(tmp_path):
    time = np.linspace(0, 10e-6, 10001)
    write_wrdata(tmp_path / "baseline.dat", {"time": time, "v(out)": np.where(time < 7.5e-6, 1.2, 1.301)})
    values = figures(post(["baseline", "--file", "baseline.dat", "--node", "v(out)", "--last", "2e-6"], tmp_path))
    assert values == {"baseline": pytest.approx(1301, abs=1e-3)}


PULSE = ["pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "1e-6"]


def garble(folder, name):
    (folder / name).write_text((CASES / "text_row.dat").read_text())


def flatten(folder, name):
    time = np.linspace(0, 5e-6, 1001)
    write_wrdata(folder / name, {"time": time, "v(out)": np.full_like(time, 1.3)})


def ripple(folder, name):
    time = np.linspace(0, 5e-6, 5001)
    value = 1.3 + np.where(time < START, 1e-3, 1.2e-3) * np.sin(2 * math.pi * time / 100e-9)
    write_wrdata(folder / name, {"time": time, "v(out)": value})


def add_nan(folder, name):
    text = (folder / name).read_text().splitlines()
    fields = text[200].split()
    fields[2] = "nan"
    text[200] = "  ".join(fields)
    (folder / name).write_text("\n".join(text) + "\n")


@pytest.mark.parametrize(
    "arguments, damage",
    [
        (["pulse", "--file", "absent.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "1e-6"], None),
        (["pulse", "--file", "pulse.dat", "--node", "v(nope)", "--charge", "1e-12", "--start", "1e-6"], None),
        (PULSE, garble),
        (PULSE, add_nan),
        (PULSE, flatten),
        (PULSE, ripple),
        (["pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "4e-6"], None),
        (["pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "0", "--start", "1e-6"], None),
        (["pulse", "--file", "pulse.dat", "--node", "v(out)", "--charge", "nan", "--start", "1e-6"], None),
        (["pulse", "--file", "pulse.dat", "--node", "v(out)", "--start", "1e-6"], None),
        (["undershoot", "--file", "pulse.dat", "--node", "v(out)", "--start", "1e-6", "--window", "20e-6"], None),
        (["linearity", "--files", "pulse.dat", "pulse.dat", "--charges", "1e-12", "--node", "v(out)", "--start", "1e-6"], None),
        (["noise", "--spectrum", "pulse.dat", "--pulse", "pulse.dat", "--node", "v(out)", "--charge", "1e-12", "--start", "1e-6"], None),
        (["baseline", "--file", "pulse.dat", "--node", "v(out)", "--last", "20e-6"], None),
        (["power", "--file", "pulse.dat"], None),
    ],
)
def test_cli_failures_exit_nonzero(tmp_path, arguments, damage):
    write_pulse(tmp_path / "pulse.dat", -0.5)
    if damage:
        damage(tmp_path, "pulse.dat")
    result = post(arguments, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_cli_linearity_mixed_polarity_fails(tmp_path):
    labels = ["0p25", "0p5", "1"]
    for label, output in zip(labels, [-0.125, 0.25, -0.5]):
        write_pulse(tmp_path / f"lin_{label}.dat", output)
    arguments = ["linearity", "--files", *[f"lin_{label}.dat" for label in labels]]
    arguments += ["--charges", "0.25e-12", "0.5e-12", "1e-12", "--node", "v(out)", "--start", "1e-6"]
    result = post(arguments, tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_without_run_folder_fails(tmp_path):
    write_pulse(tmp_path / "pulse.dat", -0.5)
    result = post(PULSE, tmp_path, use_environment=False)
    assert result.returncode != 0 and result.stdout == ""


# settling after a supply ramp
SETTLE_TAU = 10e-6


def approach(time, reference, start, tau=SETTLE_TAU):
    return reference + start * np.exp(-time / tau)


def test_settle_time_known():
    time = np.linspace(0, 200e-6, 20001)
    value = approach(time, 1.3, 0.1)
    settled = measure.settle_time(time, value, 1.3, 5e-3, 150e-6)
    assert settled == pytest.approx(SETTLE_TAU * math.log(20), abs=2e-8)


def test_settle_time_from_below():
    time = np.linspace(0, 200e-6, 20001)
    value = approach(time, 1.3, -0.4)
    settled = measure.settle_time(time, value, 1.3, 5e-3, 150e-6)
    assert settled == pytest.approx(SETTLE_TAU * math.log(80), abs=2e-8)


@pytest.mark.parametrize("glitches", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_settle_time_takes_last_excursion_either_order(glitches):
    time = np.linspace(0, 100e-6, 10001)
    value = np.full_like(time, 1.3)
    for centre in glitches:
        value[np.abs(time - centre) < 1e-6] += 0.02
    settled = measure.settle_time(time, value, 1.3, 5e-3, 90e-6)
    assert settled == pytest.approx(61e-6, abs=2e-8)


def test_settle_time_latched_at_rail_raises():
    # a channel that ends at a rail settles to its own final value but never to its baseline
    time = np.linspace(0, 200e-6, 2001)
    value = approach(time, 1.8, -0.5)
    assert abs(measure.settle_time(time, value, 1.8, 5e-3, 150e-6) - SETTLE_TAU * math.log(100)) < 1e-7
    with pytest.raises(MeasureError, match="still"):
        measure.settle_time(time, value, 1.3, 5e-3, 150e-6)


def test_settle_time_short_record_raises():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(MeasureError, match="record ends"):
        measure.settle_time(time, np.full_like(time, 1.3), 1.3, 5e-3, 150e-6)


# integrated noise per device
RAW = """Title: noise
Date: today
Plotname: Integrated Noise
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tv(onoise_total)\tvoltage
\t1\tv(onoise_total.m.xdut.xin.msky130_fd_pr__pfet_01v8)\tvoltage
\t2\tv(onoise_total.m.xdut.xin.msky130_fd_pr__pfet_01v8.id)\tvoltage
\t3\tv(onoise_total_r.xdut.rf)\tvoltage
\t4\tv(onoise_total_r.xdut.rf_thermal)\tvoltage
Values:
 0\t5.0e-05
\t3.0e-05
\t2.9e-05
\t4.0e-05
\t4.0e-05
"""


def test_read_raw_and_contributors(tmp_path):
    path = tmp_path / "contrib.raw"
    path.write_text(RAW)
    totals = measure.read_raw_ascii(path)
    assert totals["onoise_total"] == pytest.approx(5e-5)
    ranked = measure.noise_contributors(totals)
    assert ranked == [("r.xdut.rf", pytest.approx(4e-5)), ("m.xdut.xin.msky130_fd_pr__pfet_01v8", pytest.approx(3e-5))]


def test_read_raw_garbled_raises(tmp_path):
    path = tmp_path / "contrib.raw"
    path.write_text(RAW.replace("\t4.0e-05\n", "", 1))
    with pytest.raises(MeasureError, match="variables"):
        measure.read_raw_ascii(path)
    path.write_text(RAW.split("Values:")[0])
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(path)
    with pytest.raises(FileNotFoundError):
        measure.read_raw_ascii(tmp_path / "missing.raw")


# start-up command
def write_startup(folder, final, gain=0.5, reference_gain=0.5, pulse_at=505e-6):
    quiet = pulse_at - 5e-6
    time = np.concatenate((np.linspace(0, quiet, 5001), quiet + uneven_time(9e-6, 2e-9)[1:]))
    value = approach(time, final, -1.0) + crrc2(time, pulse_at, -gain)
    write_wrdata(folder / "startup.dat", {"time": time, "out": value})
    reference = uneven_time(12e-6, 2e-9)
    write_wrdata(folder / "startup_reference.dat", {"time": reference, "out": 1.3 + crrc2(reference, 8e-6, -reference_gain)})


STARTUP = ["startup", "--file", "startup.dat", "--reference", "startup_reference.dat", "--node", "out",
           "--last", "2e-6", "--tolerance", "5e-3", "--start", "505e-6", "--charge", "1e-12",
           "--reference-start", "8e-6", "--match", "0.02"]


def test_cli_startup(tmp_path):
    write_startup(tmp_path, 1.3)
    values = figures(post(STARTUP, tmp_path))
    assert values["settle"] == pytest.approx(SETTLE_TAU * math.log(200) / 1e-6, abs=0.2)
    assert values["gain_after"] == pytest.approx(0.5, rel=1e-3)
    assert values["gain_reference"] == pytest.approx(0.5, rel=1e-3)


def test_cli_startup_untrimmed_gain_passes(tmp_path):
    write_startup(tmp_path, 1.3, gain=0.58, reference_gain=0.58)
    values = figures(post(STARTUP, tmp_path))
    assert values["gain_after"] == pytest.approx(0.58, rel=1e-3)


def test_cli_startup_latched_fails(tmp_path):
    write_startup(tmp_path, 1.8)
    result = post(STARTUP, tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_startup_low_gain_fails(tmp_path):
    write_startup(tmp_path, 1.3, gain=0.25)
    result = post(STARTUP, tmp_path)
    assert result.returncode != 0 and "gain" in result.stderr


def test_cli_startup_gain_off_by_three_percent_fails_either_way(tmp_path):
    for gain, reference_gain in ((0.515, 0.5), (0.5, 0.515)):
        write_startup(tmp_path, 1.3, gain=gain, reference_gain=reference_gain)
        result = post(STARTUP, tmp_path)
        assert result.returncode != 0 and "gain" in result.stderr


def start_file_arguments(name="startup_pulse.txt"):
    index = STARTUP.index("--start")
    return STARTUP[:index] + ["--start-file", name] + STARTUP[index + 2:]


def test_cli_startup_start_file_matches_start(tmp_path):
    write_startup(tmp_path, 1.3)
    (tmp_path / "startup_pulse.txt").write_text("0.000505\n")
    assert figures(post(start_file_arguments(), tmp_path)) == figures(post(STARTUP, tmp_path))


def test_cli_startup_start_file_after_long_ramp(tmp_path):
    write_startup(tmp_path, 1.3, pulse_at=1.495e-3)
    (tmp_path / "startup_pulse.txt").write_text("0.001495\n")
    values = figures(post(start_file_arguments(), tmp_path))
    assert values["settle"] == pytest.approx(SETTLE_TAU * math.log(200) / 1e-6, abs=0.2)
    assert values["gain_after"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("text", ["", "pulse\n", "0.000505 0.000509\n", "nan\n"])
def test_cli_startup_garbled_start_file_fails(tmp_path, text):
    write_startup(tmp_path, 1.3)
    (tmp_path / "startup_pulse.txt").write_text(text)
    result = post(start_file_arguments(), tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_cli_startup_start_twice_fails(tmp_path):
    write_startup(tmp_path, 1.3)
    (tmp_path / "startup_pulse.txt").write_text("0.000505\n")
    result = post(STARTUP + ["--start-file", "startup_pulse.txt"], tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# one number from a file
def test_read_number_known(tmp_path):
    path = tmp_path / "number.txt"
    path.write_text(" 0.001495\n")
    assert measure.read_number(path) == 1.495e-3


@pytest.mark.parametrize("text", ["", "\n", "1.5e-3 2\n", "0.5m\n", "inf\n", "time = 1e-3\n"])
def test_read_number_garbled_raises(tmp_path, text):
    path = tmp_path / "number.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_number(path)


def test_read_number_missing_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_number(tmp_path / "missing.txt")


# noise by block
CONTRIBUTORS = [
    ("m.xdut.xbuf.xmm2.msky130_fd_pr__nfet_01v8", 3e-5),
    ("r.xdut.xsh1.xnet.xrd.rbody", 1e-5),
    ("m.xdut.xbuf.xmt1.msky130_fd_pr__nfet_01v8", 4e-5),
    ("r.rstep", 2e-6),
]


def test_block_noise_sums_in_quadrature():
    blocks = measure.block_noise(CONTRIBUTORS, {"buffer": "xbuf", "shaper1": "xsh1"})
    assert blocks["buffer"] == pytest.approx(5e-5)
    assert blocks["shaper1"] == pytest.approx(1e-5)
    assert blocks["other"] == pytest.approx(2e-6)
    reverse = measure.block_noise(CONTRIBUTORS[::-1], {"shaper1": "xsh1", "buffer": "xbuf"})
    assert reverse == pytest.approx(blocks)


def test_block_noise_empty_block_raises():
    with pytest.raises(MeasureError, match="preamp"):
        measure.block_noise(CONTRIBUTORS, {"buffer": "xbuf", "preamp": "xcsa"})


def test_cli_noise_blocks(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_wrdata(tmp_path / "noise.dat", {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, 10e-9)})
    write_pulse(tmp_path / "noise_pulse.dat", -0.5)
    (tmp_path / "contrib.raw").write_text(RAW)
    arguments = ["noise", "--spectrum", "noise.dat", "--pulse", "noise_pulse.dat", "--node", "v(out)", "--charge", "1e-12",
                 "--start", "1e-6", "--contributions", "contrib.raw", "--blocks", "input=xin"]
    values = figures(post(arguments, tmp_path))
    assert values["enc_input"] == pytest.approx(3e-5 / 0.5e12 / ELECTRON_CHARGE, rel=1e-3)
    assert values["enc_other"] == pytest.approx(4e-5 / 0.5e12 / ELECTRON_CHARGE, rel=1e-3)
    result = post(arguments[:-1] + ["input"], tmp_path)
    assert result.returncode != 0


# trim code and tau1
def test_nearest_code_picks_nearest_in_either_order():
    assert measure.nearest_code([0.46, 0.51, 0.56, 0.61], 0.50) == 1
    assert measure.nearest_code([0.61, 0.56, 0.51, 0.46], 0.50) == 2
    assert measure.nearest_code([0.40, 0.45, 0.55, 0.60], 0.50) == 1


def test_nearest_code_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.nearest_code([], 0.5)
    with pytest.raises(MeasureError):
        measure.nearest_code([0.5, float("nan")], 0.5)


def test_decay_time_of_an_exponential():
    tau = 4e-6
    values = [0.87, 0.87 - 0.2 * math.exp(-1e-6 / tau), 0.87 - 0.2 * math.exp(-3e-6 / tau)]
    assert measure.decay_time(values, (3e-6, 5e-6)) == pytest.approx(tau, rel=1e-9)
    assert measure.decay_time(values, (3e-6, 7e-6)) == pytest.approx(2 * tau, rel=1e-9)


def test_decay_time_without_decay_raises():
    with pytest.raises(MeasureError):
        measure.decay_time([0.87, 0.70, 0.70], (3e-6, 5e-6))
    with pytest.raises(MeasureError):
        measure.decay_time([0.87, 0.70, 0.60], (3e-6, 5e-6))


def test_baseline_shifts_known_steps():
    time = np.linspace(0, 350e-6, 3501)
    value = 1.3 + np.where(time > 150e-6, 0.002, 0.0) - np.where(time > 250e-6, 0.005, 0.0)
    shifts = measure.baseline_shifts(time, value, [50e-6, 150e-6, 250e-6], 1e-6)
    assert shifts == pytest.approx([0.0, 0.002, -0.003], abs=1e-12)


@pytest.mark.parametrize("pulses, before", [([50e-6], 1e-6), ([150e-6, 50e-6], 1e-6), ([0.5e-6, 100e-6], 1e-6),
                                            ([50e-6, 300e-6], 1e-6)])
def test_baseline_shifts_refuses_bad_records(pulses, before):
    time = np.linspace(0, 350e-6, 3501)
    with pytest.raises(measure.MeasureError):
        measure.baseline_shifts(time, np.full(time.size, 1.3), pulses, before)
