import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import agreement, model  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 333e-12


def runs(offset=0.0, scale=1.0):
    k = np.arange(20)
    lag = STEP * np.exp(-k / 5)
    vctrl = 0.33 + 0.02 * (1 - np.exp(-k / 5))
    return (lag + 50e-12, vctrl), (scale * lag + offset, 0.33 + scale * 0.02 * (1 - np.exp(-k / 5)))


def test_identical_runs_agree_whatever_their_fixed_delay():
    transistor, model = runs(offset=-80e-12)
    found = agreement.gaps(transistor, model, STEP)
    assert found["phase_pct"] == pytest.approx(0, abs=1e-9)
    assert found["vctrl_pct"] == pytest.approx(0, abs=1e-9)


def test_known_gap_in_phase_and_vctrl():
    transistor, model = runs(scale=0.9)
    found = agreement.gaps(transistor, model, STEP)
    # the lag gap is 10% of the step at the first edge, less its last value's share
    k = np.arange(20)
    expected = 100 * np.max(np.abs(0.1 * (np.exp(-k / 5) - np.exp(-19 / 5))))
    assert found["phase_pct"] == pytest.approx(expected, rel=1e-6)
    assert found["phase_edge"] == 0
    assert found["vctrl_pct"] == pytest.approx(10, rel=1e-6)
    assert agreement.agreement_pct(found) == pytest.approx(max(expected, 10))


def test_worst_of_the_two_gaps_either_way_round():
    transistor, model = runs()
    lag_m, vctrl_m = model
    wide_phase = (lag_m + np.where(np.arange(20) == 3, 0.5 * STEP, 0), vctrl_m)
    found = agreement.gaps(transistor, wide_phase, STEP)
    assert agreement.agreement_pct(found) == pytest.approx(found["phase_pct"])
    assert found["phase_edge"] == 3
    wide_vctrl = (lag_m, vctrl_m + np.where(np.arange(20) == 7, 0.02, 0))
    found = agreement.gaps(transistor, wide_vctrl, STEP)
    assert agreement.agreement_pct(found) == pytest.approx(found["vctrl_pct"])
    assert found["vctrl_edge"] == 7
    assert found["vctrl_pct"] > found["phase_pct"]


def test_compares_only_the_edges_both_runs_have():
    transistor, model = runs()
    short = (model[0][:10], model[1][:10])
    assert agreement.gaps(transistor, short, STEP)["edges"] == 10


def test_refuses_a_still_vctrl_and_too_few_edges():
    transistor, model = runs()
    with pytest.raises(MeasureError):
        agreement.gaps((transistor[0], np.full(20, 0.3)), model, STEP)
    with pytest.raises(MeasureError):
        agreement.gaps((transistor[0][:5], transistor[1][:5]), model, STEP)
    with pytest.raises(MeasureError):
        agreement.gaps(transistor, model, 0.0)


def test_model_track_file():
    lag, vctrl = model.read_step(CASES / "model_track.txt")
    assert lag.size == 12
    assert lag[0] == pytest.approx(333e-12)
    assert vctrl[0] == pytest.approx(0.34)


@pytest.mark.parametrize("name", ["model_track_garbled.txt", "model_track_gap.txt", "missing_track.txt"])
def test_model_track_file_that_must_fail(name):
    with pytest.raises(MeasureError):
        model.read_step(CASES / name)


def test_transistor_track_from_waveforms():
    period, dt = 4e-9, 1e-12
    time = np.arange(0, 12 * period, dt)
    ref = np.where((time % period) < period / 2, 0.7, 0.0)
    shift = 100e-12
    fb = np.where(((time - shift) % period) < period / 2, 0.7, 0.0)
    vctrl = 0.3 + time * 1e6
    lag, volts = agreement.transistor_track(time, ref, fb, vctrl, 0.7, period, 8)
    assert lag == pytest.approx(np.full(8, -shift), abs=2e-12)
    assert volts[0] == pytest.approx(0.3 + period * 1e6, rel=1e-3)
    with pytest.raises(MeasureError):
        agreement.transistor_track(time, ref, fb, vctrl, 0.7, period, 40)
