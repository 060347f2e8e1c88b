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
