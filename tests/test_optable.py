"""Operating-point table tests."""

import pytest

from lumcsa import optable
from lumcsa.measure import MeasureError


@pytest.fixture(autouse=True)
def design(monkeypatch):
    monkeypatch.setattr(optable, "DESIGN_IDLE", {"buffer": 8.0, "ota1": 6.0, "ota2": 5.0})


def figures(**changes):
    values = {
        "ab_buffer_source": 8.2, "ab_buffer_sink": 8.2,
        "ab_ota1_source": 6.1, "ab_ota1_sink": 6.0, "fl_ota1_ma3_id": 1.0, "fl_ota1_ma3_vov": 0.12,
        "ab_ota2_source": 5.0, "ab_ota2_sink": 5.2, "fl_ota2_ma4_id": 0.9, "fl_ota2_ma4_vov": 0.05,
    }
    values.update(changes)
    return values


def test_healthy_stages_pass():
    rows, misses = optable.stage_rows("tt", figures())
    assert misses == []
    assert [row[1] for row in rows] == ["buffer", "ota1", "ota2"]
    assert rows[1][2] == "6.00" and rows[1][4] == "+0.10"
    assert rows[2][2] == "5.00" and rows[2][4] == "-0.20"


@pytest.mark.parametrize("source, sink", [(1.2, 8.0), (8.0, 1.2), (11.0, 11.5)])
def test_idle_outside_window_misses_either_side(source, sink):
    _, misses = optable.stage_rows("tt", figures(ab_buffer_source=source, ab_buffer_sink=sink))
    assert len(misses) == 1 and "buffer idles" in misses[0]


@pytest.mark.parametrize("changes", [{"fl_ota1_ma3_id": 0.15}, {"fl_ota1_ma3_vov": -0.02}])
def test_starved_or_triode_floating_device_misses(changes):
    _, misses = optable.stage_rows("ss_lowrc", figures(**changes))
    assert len(misses) == 1 and "ota1 ma3" in misses[0] and misses[0].startswith("ss_lowrc")


@pytest.mark.parametrize("ota", ["ota1", "ota2"])
def test_residual_over_a_fifth_of_smaller_idle_misses(ota):
    # the smaller idle is 5 or 6 uA, so the bound is 1.0 or 1.2 uA
    _, misses = optable.stage_rows("tt", figures(**{f"ab_{ota}_source": 7.5, f"ab_{ota}_sink": 6.0}))
    assert any(f"{ota} output carries +1.5" in miss for miss in misses)


def test_missing_sink_raises():
    values = figures()
    del values["ab_ota2_sink"]
    with pytest.raises(MeasureError):
        optable.stage_rows("tt", values)


def test_unknown_stage_raises():
    with pytest.raises(MeasureError):
        optable.stage_rows("tt", figures(ab_xstage_source=10.0, ab_xstage_sink=10.0))


def test_floating_device_without_margin_raises():
    values = figures()
    del values["fl_ota2_ma4_vov"]
    with pytest.raises(MeasureError):
        optable.stage_rows("tt", values)
