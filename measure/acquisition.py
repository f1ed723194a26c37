import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from .edges import MeasureError, crossings

LEAST_EDGES = 6


# PHASE ERROR

def phase_errors(time, ref, fb, inj_en, cp_mode, vdd, step_time, period=4e-9):
    """REF's lag behind FB at each reference edge while the PFD drives VCTRL, up to handover, and the
    count of edges from the stepped edge to the first of them.

    The logic keeps the pump parked over the first edges after the ring's release, so the phase
    error holds the step until the PFD first drives VCTRL (CP_MODE low). Times are counted from
    that edge, where the response starts.
    """
    rises = crossings(time, ref, vdd / 2, "rise")
    feedback = crossings(time, fb, vdd / 2, "rise")
    rises = rises[rises > step_time - period / 4]
    if not rises.size or abs(rises[0] - step_time) > period / 4:
        raise MeasureError(f"no reference edge at the step ({step_time * 1e9:.3f} ns)")
    injected = np.interp(rises, time, inj_en) > vdd / 2
    if np.any(injected):
        rises = rises[:int(np.argmax(injected))]
    acquiring = np.interp(rises, time, cp_mode) < vdd / 2
    if not np.any(acquiring):
        raise MeasureError("the PFD never drives VCTRL between the step and handover")
    first = int(np.argmax(acquiring))
    rises = rises[first:]
    if np.any(np.interp(rises, time, cp_mode) > vdd / 2):
        raise MeasureError("the PFD stops driving VCTRL before handover")
    if rises.size < LEAST_EDGES:
        raise MeasureError(f"{rises.size} reference edges in acquisition before handover, fewer than {LEAST_EDGES}")

    lags = []
    for rise in rises:
        near = feedback[np.abs(feedback - rise) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} FB edges within half a period of the reference edge at "
                               f"{rise * 1e9:.3f} ns")
        lags.append(rise - near[0])
    return rises - rises[0], np.asarray(lags), first


# SECOND-ORDER RESPONSE

def free_response(t, phase, slope, omega, damping):
    """Phase error of a second-order loop from a phase error and its rate of change at t = 0."""
    decay = damping * omega
    root = np.sqrt(complex(damping ** 2 - 1)) * omega
    t = np.asarray(t, float)
    if abs(root) < 1e-6 * omega:
        return np.exp(-decay * t) * (phase + (slope + decay * phase) * t)
    shape = phase * np.cosh(root * t) + (slope + decay * phase) * np.sinh(root * t) / root
    return np.exp(-decay * t) * shape.real


def step_response(t, step, omega, damping):
    """Phase error of a type-II second-order loop after a phase step."""
    return free_response(t, step, -2 * damping * omega * step, omega, damping)


def filter_response(t, step, omega, damping, ratio):
    """Phase error after a phase step of a charge-pump loop whose filter has C2 across R and C1.

    omega and damping are those of the loop without C2 (C1 and C2 together in omega, R C1 in the
    damping), and ratio is C2 over C1, which puts the third pole at R C1 C2 / (C1 + C2).
    """
    c1 = 1 / (1 + ratio)
    c2 = ratio * c1
    coupling = 1 / (2 * damping)

    # States: phase error, and omega times VCTRL and C1's voltage, against omega t
    system = np.array([[0.0, 1.0, 0.0],
                       [-1 / c2, -coupling * c1 / c2, coupling * c1 / c2],
                       [0.0, coupling, -coupling]])
    start = np.array([step, 0.0, 0.0])
    scaled = omega * np.asarray(t, float)

    # Modes where they are distinct, the matrix exponential where two nearly coincide
    values, vectors = np.linalg.eig(system)
    if np.linalg.cond(vectors) < 1e6:
        weights = np.linalg.solve(vectors, start)
        return np.real((vectors[0] * weights) @ np.exp(np.outer(values, scaled)))
    return np.array([(expm(system * moment) @ start)[0] for moment in scaled])


def fit(t, lags, ratio):
    """Natural frequency (rad/s), damping and rms residual (s) of the best fit.

    The fit is the phase-step response of the charge-pump loop with its filter's own C2 to C1
    ratio, started at the first edge, t = 0, from the phase error measured there, so that only
    the natural frequency and the damping are free.
    """
    t, lags = np.asarray(t, float), np.asarray(lags, float)
    if t.size < LEAST_EDGES or t.size != lags.size:
        raise MeasureError(f"{t.size} phase errors, fewer than {LEAST_EDGES} or not one a time")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(lags))):
        raise MeasureError("a phase error is not a number")
    if t[0] != 0:
        raise MeasureError(f"the first phase error is at {t[0] * 1e9:.3f} ns, not at the start of the response")
    if abs(lags[0]) == 0:
        raise MeasureError("no phase error at the first edge")
    if not ratio > 0:
        raise MeasureError(f"C2 over C1 is {ratio}, not a positive ratio")

    span = t[-1]
    scale = abs(lags[0])

    def residual(x):
        return (filter_response(t, lags[0], x[0] / span, x[1], ratio) - lags) / scale

    best = None
    for damping in (0.5, 1.1, 2.0):
        for omega in (0.5, 1.0, 2.0):
            found = least_squares(residual, [omega, damping], bounds=([0.01, 0.05], [50, 10]))
            if best is None or found.cost < best.cost:
                best = found
    if not best.success:
        raise MeasureError(f"the fit did not converge: {best.message}")
    rms = float(np.sqrt(2 * best.cost / t.size) * scale)
    return float(best.x[0] / span), float(best.x[1]), rms
