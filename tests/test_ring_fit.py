import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ring_fit  # noqa: E402
from measure.edges import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12

# The synthetic run: a 250 ps ring whose rails and taps switch by linear ramps, with these
# delays (ps). Every 4 cycles REF rises 30 ps before p1 falls, 10 ps later than the ring
# would have, and n1 rises 25 ps after REF.
STAGE = {("p1", "rise"): 25, ("p1", "fall"): 35, ("n1", "rise"): 30, ("n1", "fall"): 40,
         ("p2", "rise"): 30, ("p2", "fall"): 35, ("n2", "rise"): 25, ("n2", "fall"): 30,
         ("p3", "rise"): 30, ("p3", "fall"): 35, ("n3", "rise"): 35, ("n3", "fall"): 30,
         ("p4", "rise"): 25, ("p4", "fall"): 35, ("n4", "rise"): 30, ("n4", "fall"): 30}
TAP = {("p1", "rise"): 10, ("p1", "fall"): 15, ("n1", "rise"): 15, ("n1", "fall"): 10,
       ("p2", "rise"): 20, ("p2", "fall"): 10, ("n2", "rise"): 10, ("n2", "fall"): 20,
       ("p3", "rise"): 15, ("p3", "fall"): 20, ("n3", "rise"): 20, ("n3", "fall"): 15,
       ("p4", "rise"): 25, ("p4", "fall"): 15, ("n4", "rise"): 15, ("n4", "fall"): 25}

# Figures (ps) and REF and SEL edges of the transistor balance run at tt (band 8, VCTRL
# 0.3305 V), which the model file's defaults were fitted to.
TT = {"period": 249.936, "ring_path": 32.54, "injected": 33.92, "tn3": (17.32, 14.05), "tn4": (13.91, 11.26)}
TT_STIMULUS = {"period": 249.936 * PS, "ref_edge": 6.74 * PS, "sel_lead": 37.1 * PS, "sel_hold": 90.9 * PS,
               "sel_edge": {"rise": 11.69 * PS, "fall": 7.89 * PS}}

TABLE = {"voltages": np.array((0.22, 0.26, 0.30, 0.34, 0.38, 0.42, 0.46)), "frequencies": np.linspace(3.6e9, 4.5e9, 7)}


def spans_table():
    return read_table(CASES / "ring_fit_spans.dat", ring_fit.COLUMNS)


# KNOWN ANSWERS

def test_figures_known_answer():
    found = ring_fit.figures(spans_table(), VDD)
    assert found["period"] / PS == pytest.approx(250.0, abs=1e-6)
    assert found["steady"] / PS == pytest.approx(250.0, abs=1e-6)
    assert found["recovery"] / PS == pytest.approx(0.0, abs=1e-6)
    assert found["cycles"] == 4
    for key, delay in STAGE.items():
        assert found["stage"][key] / PS == pytest.approx(delay, abs=1e-6), key
    for key, delay in TAP.items():
        assert found["tap"][key] / PS == pytest.approx(delay, abs=1e-6), key
        assert found["tap_edge"][key] / PS == pytest.approx(12.0 if key[1] == "rise" else 6.0, abs=1e-6), key
    assert found["injected_p1"] / PS == pytest.approx(30.0, abs=1e-6)
    assert found["injected_n1"] / PS == pytest.approx(25.0, abs=1e-6)
    assert found["sel_lead"] / PS == pytest.approx(40.0, abs=1e-6)
    assert found["sel_hold"] / PS == pytest.approx(90.0, abs=1e-6)
    assert found["ref_edge"] / PS == pytest.approx(6.0, abs=1e-6)


def test_quiet_period_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    table = {"time": time, "v(ring_hold)": np.where(time < 0.1e-9, VDD, 0.0),
             "v(ref)": np.where(time < 2.5e-9, 0.0, VDD),
             "v(xr.p1)": VDD / 2 * (1 + np.sin(2 * np.pi * time / 200e-12))}
    assert ring_fit.quiet_period(table, VDD) / PS == pytest.approx(200.0, abs=0.01)


def test_quiet_period_with_reference_too_early_raises():
    with pytest.raises(MeasureError, match="free ring cycles before REF"):
        ring_fit.quiet_period(spans_table(), VDD)


def test_held_levels_known_answer():
    assert ring_fit.held_levels(spans_table(), VDD) == pytest.approx((0.0, VDD), abs=1e-9)


# TUNING TABLE

VOLTAGES = tuple(TABLE["voltages"])


def test_tuning_scaled_to_the_balance_period():
    frequencies = [3.6e9, 3.7e9, 3.85e9, 4.05e9, 4.24e9, 4.38e9, 4.49e9]
    found = ring_fit.tuning(VOLTAGES, frequencies, 0.33, 245e-12)
    scale = 1 / (245e-12 * 4.0e9)
    assert found["scale"] == pytest.approx(scale)
    assert found["frequencies"] == pytest.approx(np.array(frequencies) * scale)
    assert np.interp(0.33, VOLTAGES, found["frequencies"]) == pytest.approx(1 / 245e-12)
    assert found["kvco"] == pytest.approx(5e9)
    assert found["points"] == (0.30, 0.34)


def test_tuning_that_does_not_rise_raises():
    with pytest.raises(MeasureError, match="does not rise"):
        ring_fit.tuning(VOLTAGES, [3.6e9, 3.7e9, 3.85e9, 3.80e9, 4.24e9, 4.38e9, 4.49e9], 0.33, 250e-12)


def test_vctrl_outside_the_table_raises():
    with pytest.raises(MeasureError, match="outside"):
        ring_fit.tuning(VOLTAGES, np.linspace(3.6e9, 4.5e9, 7), 0.47, 250e-12)


def test_tuning_table_of_the_wrong_length_raises():
    with pytest.raises(MeasureError, match="7 voltages"):
        ring_fit.tuning(VOLTAGES[:6], np.linspace(3.6e9, 4.5e9, 6), 0.33, 250e-12)


# COMPARISON

def model_like(target, **changes):
    model = {**target, "stage": dict(target["stage"]), "tap": dict(target["tap"])}
    for key, value in changes.items():
        kind, name, edge = key.split("_")
        model[kind][name, edge] += value
    return model


@pytest.mark.parametrize("miss, flagged", [(0.31, True), (-0.31, True), (0.29, False), (-0.29, False)])
def test_a_delay_beyond_tolerance_misses_either_way(miss, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    table = {"kvco": 5e9}
    rows = ring_fit.compare(target, model_like(target, tap_n3_fall=miss * PS), table, 5e9)
    assert [row[0] for row in ring_fit.misses(rows)] == (["tap tn3 fall"] if flagged else [])


@pytest.mark.parametrize("ratio, flagged", [(1 + 6e-4, True), (1 - 6e-4, True), (1 + 4e-4, False)])
def test_period_beyond_tolerance_misses(ratio, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    model = dict(target, period=target["period"] * ratio)
    rows = ring_fit.compare(target, model, {"kvco": 5e9}, 5e9)
    assert [row[0] for row in ring_fit.misses(rows)] == (["free period"] if flagged else [])


@pytest.mark.parametrize("gain, flagged", [(5.16e9, True), (4.84e9, True), (5.14e9, False)])
def test_kvco_beyond_tolerance_misses(gain, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    rows = ring_fit.compare(target, target, {"kvco": 5e9}, gain)
    assert [row[0] for row in ring_fit.misses(rows)] == (["KVCO"] if flagged else [])


# CALIBRATION

def linear_model(params, vdd=VDD):
    """Figures of a made-up model that couples each rail to its input and each tap to its rail."""
    stage = {(name, edge): 1.2 * params[f"{name}_{edge}"] + 6 * PS
             + 0.2 * params[f"{ring_fit.INPUTS[name]}_{ring_fit.OTHER[edge]}"]
             for name in ring_fit.RAILS for edge in ring_fit.EDGES}
    tap = {(name, edge): params[f"t{name}_{edge}_slew"] + 1 * PS
           + 0.8 * params[f"t{name}_{edge}_shift"] * 2 * params[f"{name}_{ring_fit.OTHER[edge]}"] / vdd
           for name in ring_fit.RAILS for edge in ring_fit.EDGES}
    edge = {key: 1.25 * params[f"t{key[0]}_{key[1]}_slew"] for key in tap}
    return {"vdd": vdd, "stage": stage, "tap": tap, "tap_edge": edge,
            "injected_p1": 1.1 * params["ref_p_lag"] + stage["p1", "fall"] + 1 * PS,
            "injected_n1": 1.1 * params["ref_n_lag"] + stage["n1", "rise"] + 1 * PS}


def test_calibration_meets_a_coupled_model():
    truth = ring_fit.first_guess(ring_fit.figures(spans_table(), VDD), TABLE)
    truth = {key: value * (1.1 if key.endswith(("rise", "fall", "slew", "lag")) else 1.0)
             for key, value in truth.items()}
    target = dict(linear_model(truth), period=250 * PS)
    calibration = ring_fit.Calibration(ring_fit.first_guess(target, TABLE), target)
    worst = [calibration.correct(linear_model(calibration.params)) for _ in range(ring_fit.FIT_RUNS)]
    assert worst[0] > 1 * PS
    assert worst[-1] < 0.01 * PS


@pytest.mark.parametrize("misses", [(0.4, -0.6), (-0.6, 0.4)])
def test_calibration_reports_the_largest_miss_in_either_order(misses):
    target = ring_fit.figures(spans_table(), VDD)
    model = model_like(target, stage_p2_rise=misses[0] * PS, stage_n3_fall=misses[1] * PS)
    params = ring_fit.first_guess(target, TABLE)
    assert ring_fit.Calibration(params, target).correct(model) / PS == pytest.approx(0.6)


# MODEL FILE

def test_every_fitted_parameter_has_a_default_in_the_model_file():
    text = (ROOT / "spice" / "ring_model.spice").read_text()
    defaults = set(re.findall(r"\b(ring_\w+)=", text))
    target = ring_fit.figures(spans_table(), VDD)
    params = ring_fit.first_guess(target, TABLE)
    written = set(re.findall(r"^\.param (ring_\w+)=", ring_fit.param_text(params), re.M))
    assert written == defaults


# INPUT

def test_missing_column_raises():
    table = spans_table()
    del table["v(tn3)"]
    with pytest.raises(MeasureError, match=r"v\(tn3\)"):
        ring_fit.figures(table, VDD)


def test_file_lacking_a_column_raises():
    with pytest.raises(MeasureError, match=r"v\(sel\)"):
        read_table(CASES / "ring_fit_no_sel.dat", ring_fit.COLUMNS)


def test_garbled_file_raises():
    with pytest.raises(MeasureError):
        read_table(CASES / "ring_fit_garbled.dat", ring_fit.COLUMNS)


def test_run_with_too_few_injected_edges_raises():
    table = read_table(CASES / "ring_fit_short.dat", ring_fit.COLUMNS)
    with pytest.raises(MeasureError, match="injected edges"):
        ring_fit.figures(table, VDD)


def test_value_that_is_not_a_number_raises():
    table = spans_table()
    table["v(xr.p3)"][40] = np.nan
    with pytest.raises(MeasureError):
        ring_fit.figures(table, VDD)


# MODEL ALONE

def test_model_alone_meets_the_tt_balance_run(tmp_path):
    """The model file's defaults, run in short spans, against the tt transistor figures they were fitted to."""
    table, _ = ring_fit.run({}, TT_STIMULUS, VDD, 0.3305, tmp_path, "ring_model_tt", ring_fit.CALIBRATION)
    found = ring_fit.figures(table, VDD, 1)
    tolerance = ring_fit.DELAY_TOLERANCE / PS
    assert found["steady"] + found["recovery"] / 15 == pytest.approx(TT["period"] * PS,
                                                                       rel=ring_fit.PERIOD_TOLERANCE)
    assert found["stage"]["p1", "fall"] / PS == pytest.approx(TT["ring_path"], abs=tolerance)
    assert found["injected_p1"] / PS == pytest.approx(TT["injected"], abs=tolerance)
    for name in ("n3", "n4"):
        for edge, delay in zip(ring_fit.EDGES, TT[f"t{name}"]):
            assert found["tap"][name, edge] / PS == pytest.approx(delay, abs=tolerance)
    p1, n1 = ring_fit.held_levels(table, VDD)
    assert p1 < ring_fit.HOLD_LOW * VDD and n1 > ring_fit.HOLD_HIGH * VDD
