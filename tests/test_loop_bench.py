import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

VDD = 0.7


def test_target_voltage_interpolates():
    vctrl, gain = loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 4.0e9, 4.5e9], 3.5e9)
    assert vctrl == pytest.approx(0.25)
    assert gain == pytest.approx(10e9)


def test_target_voltage_uses_the_segment_that_holds_the_target():
    vctrl, gain = loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 4.0e9, 4.5e9], 4.25e9)
    assert vctrl == pytest.approx(0.35)
    assert gain == pytest.approx(5e9)


def test_target_voltage_refuses_a_falling_curve_and_a_target_outside():
    with pytest.raises(loop.BenchError):
        loop.target_voltage([0.2, 0.3, 0.4], [4.5e9, 4.0e9, 3.0e9], 4.0e9)
    with pytest.raises(loop.BenchError):
        loop.target_voltage([0.2, 0.3, 0.4], [3.0e9, 3.5e9, 3.8e9], 4.0e9)


# BAND SEARCH

BANK = 4e9 * 1.045 ** -(np.arange(32) - 8)    # 4 GHz in band 8, 4.5% a band


def counted(bank):
    calls = []

    def measure(code):
        calls.append(code)
        return bank[code]
    return measure, calls


@pytest.mark.parametrize("target, band", [(4e9, 8), (4e9 * 1.045 ** -0.4, 8), (4e9 * 1.045 ** -0.6, 9),
                                          (4e9 * 1.045 ** 8, 0), (4e9 * 1.045 ** -23, 31)])
def test_nearest_band_by_bisection(target, band):
    measure, calls = counted(BANK)
    found, seen = loop.nearest_band(measure, list(range(32)), target)
    assert found == band
    assert len(calls) == len(set(calls)) <= 7
    assert found in seen


def test_nearest_band_matches_the_full_sweep_on_either_side():
    for target in np.linspace(BANK[-1], BANK[0], 97):
        found, _ = loop.nearest_band(counted(BANK)[0], list(range(32)), target)
        assert found == int(np.argmin(np.abs(BANK - target)))


def test_nearest_band_refuses_a_bank_below_the_target():
    with pytest.raises(loop.BenchError, match="below"):
        loop.nearest_band(counted(BANK)[0], list(range(32)), BANK[0] * 1.01)


def test_off_balance_voltage_known_answer():
    # 16 periods of 250 ps at 5 GHz/V: 5 ps of injected-cycle error a millivolt
    vctrl, error = loop.off_balance_voltage(0.33, 5e9, 250e-12, 3e-12)
    assert error == pytest.approx(0.0, abs=1e-18)
    assert vctrl == pytest.approx(0.33 + 0.6e-3)
    assert loop.off_balance_voltage(0.33, 5e9, 250e-12, -3e-12)[0] == pytest.approx(0.33 - 0.6e-3)
    vctrl, error = loop.off_balance_voltage(0.33, 5e9, 250.1e-12, -3e-12)
    assert error == pytest.approx(-1.6e-12)
    assert vctrl == pytest.approx(0.33 - 1.4e-12 / (16 * 250.1e-12 ** 2 * 5e9))


def test_reference_is_steady_until_the_release_then_rests_low_until_placed():
    reference = loop.Reference(VDD, loop.T_REF)
    rises = [t for (t, v), (_, before) in zip(reference.points[1:], reference.points) if v == VDD and before == 0]
    assert len(rises) == loop.HOLD_FALLS
    assert np.diff(rises) == pytest.approx([loop.T_REF] * (loop.HOLD_FALLS - 1))
    assert reference.release == pytest.approx(rises[-1] - loop.EDGE + loop.T_REF / 2)
    assert reference.points[-1][1] == 0.0
    fast = loop.Reference(VDD)
    assert loop.HOLD_PERIOD == pytest.approx(0.5e-9)
    assert fast.release == pytest.approx(loop.REF_START + (loop.HOLD_FALLS - 0.5) * 0.5e-9)
    reference.place(20e-9, 3)
    assert reference.points[-12] == (20e-9, 0.0)
    assert reference.points[-1] == pytest.approx((20e-9 + 2 * loop.T_REF + loop.T_REF / 2 + loop.EDGE, 0.0))


def fb_table(rises, width=0.25e-9, rest=0.0):
    time = np.arange(0, 30e-9, 5e-12)
    fb = np.full_like(time, rest)
    for rise in rises:
        fb[(time >= rise) & (time < rise + width)] = VDD
    return {"time": time, "fb": fb}


def test_first_feedback_after_the_release():
    table = fb_table([3e-9, 9e-9, 13e-9])
    assert loop.first_feedback(table, VDD, 6e-9) == pytest.approx(9e-9, abs=6e-12)
    assert loop.first_feedback(table, VDD, 10e-9) == pytest.approx(13e-9, abs=6e-12)
    assert loop.first_feedback(table, VDD, 14e-9) is None


def test_first_feedback_skips_a_rise_from_mid_rail():
    table = fb_table([9e-9, 13e-9], rest=0.0)
    table["fb"][(table["time"] > 6.5e-9) & (table["time"] < 8.5e-9)] = 0.36
    assert loop.first_feedback(table, VDD, 6e-9) == pytest.approx(13e-9, abs=6e-12)


def test_free_period_from_the_last_stage_one_falls():
    time = np.arange(0, 5e-9, 1e-12)
    p1 = np.where((time % 250e-12) < 125e-12, VDD, 0.0)
    table = {"time": time, "p1": p1}
    assert loop.free_period(table, VDD, 0.3e-9, 4.9e-9) == pytest.approx(250e-12, abs=2e-12)
    with pytest.raises(loop.BenchError):
        loop.free_period(table, VDD, 0.3e-9, 1.0e-9)


def test_hand_figures_follow_the_corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.0")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.0")
    omega, damping = loop.hand_figures(4.93e9)
    assert omega == pytest.approx(15.25e6, rel=0.01)
    assert damping == pytest.approx(0.877, rel=0.01)
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.2")
    assert loop.hand_figures(4.93e9)[0] == pytest.approx(omega / np.sqrt(1.2))
    monkeypatch.delenv("SIGNOFF_RSCALE")
    with pytest.raises(loop.BenchError):
        loop.hand_figures(4.93e9)


# BIAS

BIAS_PRINT = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

v(ibn) = 3.798771e-01
v(vmid) = 3.250000e-01
v(vth_hi) = 4.800000e-01
v(vth_lo) = 1.700000e-01
v(xcp.vbn) = 2.982236e-01
v(xcp.ibp_s) = 6.821052e-01
v(xcp.mir_s) = 6.818828e-01
v(xcp.ibn_s) = 1.332272e-02
v(xbias.ref_n) = 3.150125e-01
v(xbias.ref_p) = 3.579579e-01
v(xbias.ref_s) = 8.011210e-02
v(xbias.start) = 3.632225e-03
ngspice-45 done
"""


def test_bias_values_known_answer():
    values = loop.bias_values(BIAS_PRINT)
    assert list(values) == list(loop.BIAS_NODES)
    assert values["ibn"] == pytest.approx(0.3798771)
    assert values["xcp.vbn"] == pytest.approx(0.2982236)
    assert values["xbias.start"] == pytest.approx(3.632225e-3)


@pytest.mark.parametrize("text", [
    BIAS_PRINT.replace("v(xcp.vbn) = 2.982236e-01\n", ""),
    BIAS_PRINT.replace("v(ibn) = 3.798771e-01", "v(ibn) = 3.79.8771e-01"),
    BIAS_PRINT + "v(vmid) = 3.250000e-01\n",
    "",
])
def test_bias_values_missing_garbled_or_twice_fail(text):
    with pytest.raises(loop.BenchError, match="bias operating point"):
        loop.bias_values(text)


def test_initial_conditions_put_supplies_filter_and_bias_in_the_mdll():
    text = loop.initial_conditions(0.3305, {"ibn": 0.38, "xcp.vbn": 0.298})
    lines = text.splitlines()
    assert ".ic v(vdd)={vdd}" in lines
    assert ".ic v(xdut.vctrl)=0.3305" in lines
    assert ".ic v(xdut.xcore.vc1)=0.3305" in lines
    assert ".ic v(xdut.xcore.ibn)=0.38" in lines
    assert ".ic v(xdut.xcore.xcp.vbn)=0.298" in lines


# PUMP CASES

PUMP_PRINT = """CASE parked
""" + BIAS_PRINT.replace("ngspice-45 done\n", "") + """i(vvc1) = 8.0e-11
i(vvctrl) = 1.2e-10
CASE high_push
i(vvc1) = 2.011014e-05
CASE high_pull
i(vvc1) = -2.03549e-05
CASE low_push
i(vvc1) = 5.028337e-06
CASE low_pull
i(vvc1) = -4.9e-06
ngspice-45 done
"""


def test_pump_figures_known_answer():
    sections = loop.bias_sections(PUMP_PRINT)
    assert set(sections) == {"parked", *loop.PUMP_CASES}
    assert loop.bias_values(sections["parked"])["xcp.vbn"] == pytest.approx(0.2982236)
    currents, pump, leak, drift = loop.pump_figures(sections, 1.2)
    assert currents["high_pull"] == pytest.approx(-20.3549e-6)
    assert pump.high == pytest.approx(20.11014e-6)
    assert pump.low == pytest.approx(4.9e-6)
    assert pump.c1 == pytest.approx(30e-12)
    assert leak == pytest.approx(0.2e-9)
    # 0.2 nA over 31.8 pF
    assert drift == pytest.approx(0.2e-9 / 31.8e-12)


def test_pump_figures_take_the_parked_leak_with_its_sign():
    text = PUMP_PRINT.replace("i(vvc1) = 8.0e-11", "i(vvc1) = -2.4e-08").replace("i(vvctrl) = 1.2e-10",
                                                                              "i(vvctrl) = -1.0e-09")
    _, _, leak, drift = loop.pump_figures(loop.bias_sections(text), 1.0)
    assert leak == pytest.approx(-25e-9)
    assert drift * 1e-3 == pytest.approx(-25e-9 / 26.5e-12 * 1e-3)


@pytest.mark.parametrize("old, new", [("i(vvc1) = -2.03549e-05", "i(vvc1) = 2.03549e-05"),
                                      ("i(vvc1) = 5.028337e-06", "i(vvc1) = -5.028337e-06")])
def test_pump_figures_refuse_a_current_the_wrong_way(old, new):
    with pytest.raises(loop.BenchError, match="wrong way"):
        loop.pump_figures(loop.bias_sections(PUMP_PRINT.replace(old, new)), 1.0)


@pytest.mark.parametrize("text", [
    PUMP_PRINT.replace("CASE low_pull\n", ""),
    PUMP_PRINT + "CASE high_push\ni(vvc1) = 2.0e-05\n",
    "",
])
def test_bias_sections_missing_or_twice_fail(text):
    with pytest.raises(loop.MeasureError, match="case"):
        loop.bias_sections(text)


@pytest.mark.parametrize("old, new", [("i(vvc1) = 2.011014e-05", "i(vvc1) = 2.01.1014e-05"),
                                      ("i(vvctrl) = 1.2e-10\n", "")])
def test_pump_figures_garbled_or_missing_print_fail(old, new):
    with pytest.raises(loop.BenchError, match="bias operating point"):
        loop.pump_figures(loop.bias_sections(PUMP_PRINT.replace(old, new)), 1.0)


# MODEL PARAMETERS

def test_strobe_sweep_moves_onto_the_balance_run():
    sweep = [20e-12 + 0.75e-12 * code for code in range(64)]
    measured = {0: 21e-12, 32: 21e-12 + 24e-12, 63: 21e-12 + 0.75e-12 * 63 + 0.2e-12}
    strobe, offset, spread = loop.strobe_aligned(sweep, measured)
    assert offset == pytest.approx(1.0e-12 + 0.2e-12 / 3)
    assert spread == pytest.approx(0.2e-12)
    assert strobe[10] == pytest.approx(sweep[10] + offset)


def test_strobe_offset_keeps_its_sign():
    sweep = [30e-12 + 0.75e-12 * code for code in range(64)]
    strobe, offset, _ = loop.strobe_aligned(sweep, {5: sweep[5] - 2e-12, 6: sweep[6] - 2e-12})
    assert offset == pytest.approx(-2e-12)
    assert strobe[0] == pytest.approx(28e-12)


def test_strobe_alignment_needs_a_measured_code():
    with pytest.raises(loop.MeasureError):
        loop.strobe_aligned([1e-12] * 64, {})


def test_ring_gain_is_the_slope_at_vmid_over_the_frequency():
    tuning = [3.0e9, 3.4e9, 3.9e9, 4.5e9, 4.8e9, 5.0e9, 5.1e9]
    assert loop.ring_gain(tuning, 0.28) == pytest.approx((3.9e9 - 3.4e9) / 0.04 / 3.65e9)
    assert loop.ring_gain(tuning, 0.32) == pytest.approx((4.5e9 - 3.9e9) / 0.04 / 4.2e9)


def test_ring_gain_refuses_a_falling_curve():
    with pytest.raises(loop.BenchError):
        loop.ring_gain([5.0e9, 4.8e9, 4.5e9, 4.0e9, 3.5e9, 3.0e9, 2.5e9], 0.32)
