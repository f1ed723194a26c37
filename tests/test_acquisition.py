import numpy as np
import pytest

from measure.acquisition import filter_response, fit, phase_errors, step_response
from measure.edges import MeasureError

PERIOD = 4e-9
RATIO = 1.5 / 25                    # C2 over C1


def test_response_starts_at_the_step_and_falls_with_twice_damping_times_omega():
    t = np.array([0.0, 1e-10])
    omega, damping = 15e6, 0.9
    values = step_response(t, 333e-12, omega, damping)
    assert values[0] == pytest.approx(333e-12)
    assert (values[1] - values[0]) / 1e-10 == pytest.approx(-2 * damping * omega * 333e-12, rel=1e-3)


@pytest.mark.parametrize("damping", [0.6, 1.0, 1.4])
def test_response_is_continuous_through_critical_damping(damping):
    t = np.linspace(0, 100e-9, 5)
    near = step_response(t, 1.0, 15e6, 1.0 + 1e-7)
    assert np.allclose(step_response(t, 1.0, 15e6, 1.0), near, atol=1e-6)
    assert np.all(np.isfinite(step_response(t, 1.0, 15e6, damping)))


def test_filter_response_without_c2_is_the_second_order_one():
    t = np.linspace(0, 60e-9, 16)
    assert filter_response(t, 333e-12, 15e6, 0.9, 1e-7) == pytest.approx(step_response(t, 333e-12, 15e6, 0.9),
                                                                          abs=1e-15)


def test_c2_holds_back_the_first_slope():
    # The proportional kick charges C2 first, so the phase error starts flat and then falls.
    t = np.array([0.0, 0.1e-9, 20e-9])
    values = filter_response(t, 333e-12, 15e6, 0.9, RATIO)
    assert values[0] == pytest.approx(333e-12)
    assert (values[0] - values[1]) / 0.1e-9 < 0.1 * 2 * 0.9 * 15e6 * 333e-12
    assert values[2] < values[0]


def test_filter_response_where_two_modes_nearly_coincide():
    t = np.linspace(0, 60e-9, 16)
    for damping in np.linspace(0.3, 3.0, 28):
        values = filter_response(t, 1.0, 15e6, damping, RATIO)
        assert np.all(np.isfinite(values)) and values[0] == pytest.approx(1.0)


@pytest.mark.parametrize("omega, damping", [(15.7e6, 0.9), (31.4e6, 0.45), (8e6, 1.6)])
def test_fit_recovers_a_known_loop(omega, damping):
    t = np.arange(20) * PERIOD
    lags = filter_response(t, 333e-12, omega, damping, RATIO)
    found = fit(t, lags, RATIO)
    assert len(found) == 3
    assert found[0] == pytest.approx(omega, rel=0.02)
    assert found[1] == pytest.approx(damping, rel=0.02)
    assert found[2] < 0.1e-12


def test_fit_starts_from_the_first_edge_with_no_dead_time():
    # A response that starts two edges late is not absorbed: it leaves a residual and a loop far off.
    t = np.arange(20) * PERIOD
    late = filter_response(np.maximum(t - 2 * PERIOD, 0), 333e-12, 15e6, 0.9, RATIO)
    found = fit(t, late, RATIO)
    assert found[0] < 0.8 * 15e6
    assert found[2] > 5e-12


def test_fit_takes_the_first_error_as_the_step():
    t = np.arange(20) * PERIOD
    lags = filter_response(t, 333e-12, 15e6, 0.9, RATIO)
    lags[0] = 2 * 333e-12
    assert fit(t, lags, RATIO)[2] > 5e-12
    with pytest.raises(MeasureError, match="start of the response"):
        fit(t + PERIOD, lags, RATIO)


def test_fit_tells_a_loop_twice_as_fast_and_a_step_of_either_sign():
    t = np.arange(20) * PERIOD
    slow = fit(t, filter_response(t, 333e-12, 15e6, 0.9, RATIO), RATIO)
    fast = fit(t, filter_response(t, -333e-12, 30e6, 0.9, RATIO), RATIO)
    assert fast[0] / slow[0] == pytest.approx(2, rel=0.02)
    assert fast[1] == pytest.approx(0.9, rel=0.02)
    positive = fit(t, filter_response(t, 333e-12, 30e6, 0.9, RATIO), RATIO)
    assert positive[0] == pytest.approx(fast[0], rel=1e-3)


def test_fit_tells_damping_apart():
    t = np.arange(20) * PERIOD
    light = fit(t, filter_response(t, 333e-12, 15e6, 0.45, RATIO), RATIO)
    heavy = fit(t, filter_response(t, 333e-12, 15e6, 0.9, RATIO), RATIO)
    assert heavy[1] / light[1] == pytest.approx(2, rel=0.03)


def test_fit_reports_its_residual():
    t = np.arange(20) * PERIOD
    lags = filter_response(t, 333e-12, 15e6, 0.9, RATIO) + np.where(np.arange(20) % 2, 2e-12, -2e-12)
    lags[0] = 333e-12
    assert fit(t, lags, RATIO)[2] == pytest.approx(2e-12, rel=0.3)


def test_fit_refuses_too_few_and_garbled_errors():
    t = np.arange(5) * PERIOD
    with pytest.raises(MeasureError):
        fit(t, filter_response(t, 333e-12, 15e6, 0.9, RATIO), RATIO)
    t = np.arange(10) * PERIOD
    lags = filter_response(t, 333e-12, 15e6, 0.9, RATIO)
    with pytest.raises(MeasureError, match="ratio"):
        fit(t, lags, 0.0)
    lags[3] = np.nan
    with pytest.raises(MeasureError):
        fit(t, lags, RATIO)
    with pytest.raises(MeasureError):
        fit(t, lags[:-1], RATIO)
    with pytest.raises(MeasureError):
        fit(t, np.zeros(10), RATIO)


def pulses(times, width, time):
    wave = np.zeros_like(time)
    for start in times:
        wave[(time >= start) & (time < start + width)] = 0.7
    return wave


def run(lags, handover, acquire=0):
    """REF rises every period from 10 ns, FB rises lag earlier, the PFD drives from edge acquire and
    injection is on from edge handover."""
    time = np.arange(0, 120e-9, 5e-12)
    rises = 10e-9 + PERIOD * np.arange(len(lags))
    ref = pulses(rises, 2e-9, time)
    fb = pulses(rises - np.asarray(lags), 0.3e-9, time)
    inj_en = np.where(time > rises[handover] - 1e-9, 0.7, 0.0)
    cp_mode = np.where((time > rises[acquire] - 1e-9) & (time < rises[handover] - 1e-9), 0.0, 0.7)
    return time, ref, fb, inj_en, cp_mode, rises


def test_phase_errors_from_acquisition_to_handover():
    lags = [300e-12, 300e-12, 200e-12, 120e-12, -40e-12, 60e-12, 20e-12, 10e-12, 5e-12, 0.0, 0.0]
    time, ref, fb, inj_en, cp_mode, rises = run(lags, 9, acquire=2)
    t, found, first = phase_errors(time, ref, fb, inj_en, cp_mode, 0.7, rises[0])
    assert first == 2
    assert t == pytest.approx(PERIOD * np.arange(7), abs=1e-11)
    assert found == pytest.approx(lags[2:9], abs=6e-12)


def test_phase_errors_need_an_edge_at_the_step_and_fb_near_every_edge():
    lags = [300e-12] * 10
    time, ref, fb, inj_en, cp_mode, rises = run(lags, 9)
    with pytest.raises(MeasureError):
        phase_errors(time, ref, fb, inj_en, cp_mode, 0.7, rises[0] + 1.5e-9)
    fb[(time > rises[4] - 1e-9) & (time < rises[4] + 1e-9)] = 0.0
    with pytest.raises(MeasureError):
        phase_errors(time, ref, fb, inj_en, cp_mode, 0.7, rises[0])


def test_phase_errors_need_six_edges_of_acquisition_before_handover():
    time, ref, fb, inj_en, cp_mode, rises = run([300e-12] * 10, 8, acquire=3)
    with pytest.raises(MeasureError):
        phase_errors(time, ref, fb, inj_en, cp_mode, 0.7, rises[0])


def test_phase_errors_need_the_pfd_to_drive():
    time, ref, fb, inj_en, cp_mode, rises = run([300e-12] * 10, 9)
    with pytest.raises(MeasureError):
        phase_errors(time, ref, fb, inj_en, np.full_like(time, 0.7), 0.7, rises[0])
