"""Model parameter fits"""

import math

import numpy as np
import pytest

from lumcsa import fit
from lumcsa.measure import MeasureError

FREQUENCY = np.logspace(3, math.log10(3e8), 220)
BAND = (1e3, 8e6)
PARAMS = {
    "cf": 4.2e-12, "tau1": 5.8e-6, "rin": 1.0e3, "lin": 10e-6,
    "g1": 3.43, "tauz": 5.9e-6, "taud": 88e-9, "tau_s1": 58e-9, "tau_o1": 10e-9,
    "g2": 2.18, "tau_s2": 81e-9, "tau_o2": 4e-9,
    "gbuf": 0.999, "tau_buf": 14e-9, "q_buf": 0.31,
}


def pick(names, params=PARAMS):
    return {name: params[name] for name in names}


def guess(names, factor):
    return {name: PARAMS[name] * factor for name in names}


@pytest.mark.parametrize("function, names", [
    (fit.preamp, fit.PREAMP),
    (fit.shaper1, fit.SHAPER1),
    (fit.shaper2, fit.SHAPER2),
    (fit.buffer, fit.BUFFER),
])
def test_fit_recovers_known_block(function, names):
    measured = function(FREQUENCY, **pick(names))
    values, error = fit.fit_transfer(function, FREQUENCY, measured, guess(names, 1.3), BAND)
    assert error < 1e-6
    for name in names:
        assert values[name] == pytest.approx(PARAMS[name], rel=1e-3), name


def test_fit_follows_a_doubled_capacitor():
    measured = fit.preamp(FREQUENCY, **dict(pick(fit.PREAMP), cf=2 * PARAMS["cf"]))
    values, _ = fit.fit_transfer(fit.preamp, FREQUENCY, measured, guess(fit.PREAMP, 0.8), BAND)
    assert values["cf"] == pytest.approx(2 * PARAMS["cf"], rel=1e-3)


def test_fit_sees_a_zero_off_its_pole():
    shifted = dict(pick(fit.SHAPER1), tauz=1.25 * PARAMS["tauz"])
    measured = fit.shaper1(FREQUENCY, **shifted)
    values, _ = fit.fit_transfer(fit.shaper1, FREQUENCY, measured, guess(fit.SHAPER1, 1.1), BAND)
    assert values["tauz"] / PARAMS["tauz"] == pytest.approx(1.25, rel=1e-3)


def test_inverted_response_does_not_fit():
    measured = -fit.shaper2(FREQUENCY, **pick(fit.SHAPER2))
    _, error = fit.fit_transfer(fit.shaper2, FREQUENCY, measured, guess(fit.SHAPER2, 1.0), BAND)
    assert error > 0.5


@pytest.mark.parametrize("frequency, measured, start, band, message", [
    (FREQUENCY, np.ones(5), {"g2": 2, "tau_s2": 8e-8, "tau_o2": 4e-9}, BAND, "one length"),
    (FREQUENCY, np.full(FREQUENCY.size, np.nan), {"g2": 2, "tau_s2": 8e-8, "tau_o2": 4e-9}, BAND, "non-finite"),
    (FREQUENCY, np.zeros(FREQUENCY.size), {"g2": 2, "tau_s2": 8e-8, "tau_o2": 4e-9}, BAND, "zero"),
    (FREQUENCY[::-1], np.ones(FREQUENCY.size), {"g2": 2, "tau_s2": 8e-8, "tau_o2": 4e-9}, BAND, "increasing"),
    (FREQUENCY, np.ones(FREQUENCY.size), {"g2": -2, "tau_s2": 8e-8, "tau_o2": 4e-9}, BAND, "positive"),
    (FREQUENCY, np.ones(FREQUENCY.size), {"g2": 2, "tau_s2": 8e-8, "tau_o2": 4e-9}, (1e3, 1.1e3), "too few"),
])
def test_fit_refuses_bad_input(frequency, measured, start, band, message):
    with pytest.raises(MeasureError, match=message):
        fit.fit_transfer(fit.shaper2, frequency, measured, start, band)


def test_noise_fit_recovers_known_sources():
    sizes = {"en": 3e-9, "kf": 2e-13, "in_white": 50e-15, "en2": 20e-9, "kf2": 1e-12}
    basis = fit.noise_basis(FREQUENCY, PARAMS, PARAMS["g2"])
    power = basis @ np.array([sizes["en"] ** 2, sizes["kf"], sizes["in_white"] ** 2, sizes["en2"] ** 2, sizes["kf2"]])
    found, error = fit.fit_noise(FREQUENCY, np.sqrt(power), PARAMS, PARAMS["g2"], (1e3, 1e8))
    assert error < 1e-6
    for name, value in sizes.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_noise_fit_scales_with_the_density():
    basis = fit.noise_basis(FREQUENCY, PARAMS, PARAMS["g2"])
    density = np.sqrt(basis[:, 0]) * 4e-9
    found, _ = fit.fit_noise(FREQUENCY, density, PARAMS, PARAMS["g2"], (1e3, 1e8))
    assert found["en"] == pytest.approx(4e-9, rel=1e-3)
    found, _ = fit.fit_noise(FREQUENCY, 2 * density, PARAMS, PARAMS["g2"], (1e3, 1e8))
    assert found["en"] == pytest.approx(8e-9, rel=1e-3)


@pytest.mark.parametrize("density, message", [
    (-np.ones(FREQUENCY.size), "positive"),
    (np.ones(4), "one length"),
    (np.full(FREQUENCY.size, np.inf), "finite"),
])
def test_noise_fit_refuses_bad_input(density, message):
    with pytest.raises(MeasureError, match=message):
        fit.fit_noise(FREQUENCY, density, PARAMS, PARAMS["g2"], (1e3, 1e8))


def test_model_card():
    card = fit.model_card("channel", {"cf": 4.2e-12, "g1": 3.43})
    assert card == ".model channel lumcsa cf=4.2e-12 g1=3.43"
    with pytest.raises(MeasureError):
        fit.model_card("channel", {"cf": float("nan")})
    with pytest.raises(MeasureError):
        fit.model_card("channel", {})


TIME = np.arange(0, 3e-6, 0.5e-9)
STEP = np.clip((TIME - 0.2e-6) / 5e-9, 0, 1)


def test_waveform_fit_recovers_preamp():
    measured = fit.simulate(fit.preamp_system(**pick(fit.PREAMP)), TIME, STEP)
    settled = measured[np.argmin(np.abs(TIME - 0.7e-6))]
    assert settled == pytest.approx(-1e-12 / PARAMS["cf"] * math.exp(-0.5e-6 / PARAMS["tau1"]), rel=0.02)
    start = {name: PARAMS[name] * 1.2 for name in ("cf", "rin", "lin")}
    values, error = fit.fit_waveform(fit.preamp_system, TIME, STEP, measured, start, {"tau1": PARAMS["tau1"]},
                                     (0.2e-6, 0.5e-6))
    assert error < 1e-6
    assert values["cf"] == pytest.approx(PARAMS["cf"], rel=1e-4)


def test_waveform_fit_keeps_bounds():
    measured = fit.simulate(fit.buffer_system(0.99, 20e-9, 0.1), TIME, STEP)
    values, _ = fit.fit_waveform(fit.buffer_system, TIME, STEP, measured, {"gbuf": 1.0, "tau_buf": 15e-9, "q_buf": 0.5},
                                 {}, (0.2e-6, 1e-6), {"q_buf": (0.2, 2.0)})
    assert 0.2 <= values["q_buf"] <= 2.0
    with pytest.raises(MeasureError, match="bounds"):
        fit.fit_waveform(fit.buffer_system, TIME, STEP, measured, {"gbuf": 1.0, "tau_buf": 15e-9, "q_buf": 0.1},
                         {}, (0.2e-6, 1e-6), {"q_buf": (0.2, 2.0)})


def test_simulate_refuses_uneven_time():
    with pytest.raises(MeasureError, match="even"):
        fit.simulate(fit.shaper2_system(2.0, 80e-9, 5e-9), np.array([0, 1e-9, 3e-9, 4e-9]), np.ones(4))
    with pytest.raises(MeasureError, match="one length"):
        fit.simulate(fit.shaper2_system(2.0, 80e-9, 5e-9), TIME, np.ones(5))


def test_match_peak_scales_the_gain():
    measured = fit.simulate(fit.shaper2_system(2.0, 80e-9, 5e-9), TIME, STEP)
    values, factor = fit.match_peak(fit.shaper2_system, {"g2": 1.0, "tau_s2": 80e-9, "tau_o2": 5e-9}, "g2", {},
                                    TIME, STEP, measured)
    assert factor == pytest.approx(2.0, rel=1e-9)
    assert values["g2"] == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(MeasureError, match="other sign"):
        fit.match_peak(fit.shaper2_system, {"g2": 1.0, "tau_s2": 80e-9, "tau_o2": 5e-9}, "g2", {}, TIME, STEP, -measured)


def test_mos_law_known_decay():
    tau1, law, early = 5e-6, 4.0, -0.4
    interval = 3.5e-6
    decay = math.exp(-interval / tau1)
    late = early * decay / (1 - law * early * (1 - decay))
    assert fit.mos_law(early, late, interval, tau1) == pytest.approx(law, rel=1e-9)
    assert fit.mos_law(early, early * decay, interval, tau1) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("early, late", [(-0.1, -0.2), (-0.1, 0.05), (0.0, -0.1), (float("nan"), -0.1)])
def test_mos_law_refuses_no_decay(early, late):
    with pytest.raises(MeasureError):
        fit.mos_law(early, late, 3.5e-6, 5e-6)


def test_curvature_known_quadratic():
    drive = np.linspace(0.75, 1.4, 131)
    rest = 0.8
    u = drive - rest
    output = 1.3 - 2.1 * u + 0.09 * u**2
    gain, curve = fit.curvature(drive, output, rest)
    assert gain == pytest.approx(2.1, rel=1e-6)
    assert curve == pytest.approx(0.09 / 2.1**2, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.curvature(drive[::-1], output[::-1], rest)
    with pytest.raises(MeasureError):
        fit.curvature(drive, output, 2.0)
