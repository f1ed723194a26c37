import numpy as np

from .edges import MeasureError, crossings

LEAST_EDGES = 8


# PER REFERENCE EDGE

def transistor_track(time, ref, fb, vctrl, vdd, step_time, cycles, period=4e-9):
    """REF's lag behind FB and VCTRL at each reference edge from the stepped one, cycles of them."""
    rises = crossings(time, ref, vdd / 2, "rise")
    feedback = crossings(time, fb, vdd / 2, "rise")
    rises = rises[rises > step_time - period / 4]
    if not rises.size or abs(rises[0] - step_time) > period / 4:
        raise MeasureError(f"no reference edge at the step ({step_time * 1e9:.3f} ns)")
    if rises.size < cycles:
        raise MeasureError(f"{rises.size} reference edges after the step, fewer than the {cycles} compared")
    rises = rises[:cycles]
    return lags(rises, feedback, period), np.interp(rises, time, vctrl)


def lags(rises, feedback, period=4e-9):
    found = []
    for rise in rises:
        near = feedback[np.abs(feedback - rise) < period / 2]
        if near.size != 1:
            raise MeasureError(f"{near.size} FB edges within half a period of the reference edge at "
                               f"{rise * 1e9:.3f} ns")
        found.append(rise - near[0])
    return np.asarray(found)


# AGREEMENT

def gaps(transistor, model, step):
    """Phase gap as a share of the step and VCTRL gap as a share of the transistors' largest VCTRL
    excursion, each the largest over the edges that both runs have, and the edge of each.

    Each lag is taken from its own run's last value, so the fixed delays from REF and from the
    ring's edge to FB, which the model leaves out, do not count.
    """
    lag_t, vctrl_t = (np.asarray(values, float) for values in transistor)
    lag_m, vctrl_m = (np.asarray(values, float) for values in model)
    count = min(lag_t.size, lag_m.size)
    if count < LEAST_EDGES:
        raise MeasureError(f"{count} reference edges in both runs, fewer than {LEAST_EDGES}")
    if not step > 0:
        raise MeasureError(f"the phase step is {step}, not a positive time")
    lag_t, vctrl_t, lag_m, vctrl_m = lag_t[:count], vctrl_t[:count], lag_m[:count], vctrl_m[:count]

    phase = np.abs((lag_m - lag_m[-1]) - (lag_t - lag_t[-1])) / step
    excursion = np.max(np.abs(vctrl_t - vctrl_t[0]))
    if excursion == 0:
        raise MeasureError("VCTRL of the transistor run never moves, so no VCTRL gap can be scaled")
    voltage = np.abs(vctrl_m - vctrl_t) / excursion
    return {"phase_pct": float(100 * phase.max()), "phase_edge": int(phase.argmax()),
            "vctrl_pct": float(100 * voltage.max()), "vctrl_edge": int(voltage.argmax()),
            "edges": count, "excursion": float(excursion)}


def agreement_pct(found):
    return max(found["phase_pct"], found["vctrl_pct"])
