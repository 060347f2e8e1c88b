"""Range sweep parsing tests."""

import pytest

from lumcsa import ranges
from lumcsa.measure import MeasureError

PULSE = ("pulse tt ibias=8u: code=0, gain=0.5139, fwhm=300.63, baseline=1.2894, vref_offset=-1.5852, "
         "tau1=3.8429, gain_code0=0.5139, fwhm_code0=300.63")


# figure lines of signoff sim
def test_parse_figures_known():
    bench, corner, at, figures = ranges.parse_figures(PULSE)
    assert (bench, corner, at) == ("pulse", "tt", ("ibias=8u",))
    assert figures["code"] == 0 and figures["fwhm_code0"] == 300.63 and figures["vref_offset"] == -1.5852
    assert len(figures) == 8


def test_parse_figures_without_settings():
    bench, corner, at, figures = ranges.parse_figures("startup tt: settle=344.03, gain_after=0.51736\n")
    assert (bench, corner, at) == ("startup", "tt", ())
    assert figures == {"settle": 344.03, "gain_after": 0.51736}


@pytest.mark.parametrize("line", [
    "",
    "row power, missed on the schematic: 1.109653 mW (at most 0.95) at tt ibias=12u",
    "pulse tt ibias=8u code=0, gain=0.5139",
    "pulse tt ibias=8u: code=0, gain=",
    "pulse tt ibias=8u: code=0, gain=0.51v",
    "pulse tt ibias=8u: gain=nan",
    "pulse tt ibias=8u: gain=0.5, gain=0.6",
    "linearity tt vpre=1.1: ngspice failed, see run.log",
])
def test_parse_figures_garbled_raises(line):
    with pytest.raises(MeasureError):
        ranges.parse_figures(line)


# SPICE numbers
@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("0.075", 0.075), ("1m", 1e-3), ("2N", 2e-9), ("1meg", 1e6), ("0", 0.0), ("1.5e-3", 1.5e-3),
])
def test_spice_number_known(text, value):
    assert ranges.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "10uu", "ten", "1e400", "1.2.3"])
def test_spice_number_garbled_raises(text):
    with pytest.raises(MeasureError):
        ranges.spice_number(text)
