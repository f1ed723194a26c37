import numpy as np

from measure.edges import MeasureError, crossings


def periods(time, value, level, start, stop):
    """Intervals between successive rising crossings of value inside [start, stop]."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    return np.diff(edges)


def frequency(time, signals, level, start, stop, least_periods=2):
    """Frequency from the rising edges of every signal inside [start, stop], pooled over the signals."""
    pooled = np.concatenate([periods(time, value, level, start, stop) for value in signals])
    if pooled.size < least_periods:
        raise MeasureError(
            f"{pooled.size} whole periods between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
            f"fewer than the {least_periods} needed, so the ring did not run there")
    return 1.0 / np.mean(pooled)


def band_frequencies(time, signals, level, steps, settle):
    """Frequency in each band segment. steps holds the start time of every segment and the end of the last."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size < 2 or np.any(np.diff(steps) <= settle):
        raise MeasureError("band segments must be increasing and longer than the settling time")
    return np.array([frequency(time, signals, level, begin + settle, end)
                     for begin, end in zip(steps[:-1], steps[1:])])


def rail_phase(time, rail_p, rail_n, level, start, stop):
    """Mean delay of each n-rail rising edge after the p-rail rising edge before it, in periods."""
    rise_p = crossings(time, rail_p, level, "rise")
    rise_n = crossings(time, rail_n, level, "rise")
    rise_p = rise_p[(rise_p >= start) & (rise_p <= stop)]
    rise_n = rise_n[(rise_n >= start) & (rise_n <= stop)]
    if rise_p.size < 3 or rise_n.size < 2:
        raise MeasureError("too few rail edges to measure the phase, so the ring did not start")
    period = np.mean(np.diff(rise_p))
    index = np.searchsorted(rise_p, rise_n) - 1
    kept = index >= 0
    if not np.any(kept):
        raise MeasureError("no n-rail edge follows a p-rail edge")
    lag = rise_n[kept] - rise_p[index[kept]]
    return float(np.mean(lag) / period), float(period)


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    t, v = time[inside], value[inside]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def stage_delay(time, stage_in, stage_out, level, start, stop):
    """Mean delay of an inverting stage over both edges: each output edge from the input edge before it."""
    delays = []
    for edge_in, edge_out in (("rise", "fall"), ("fall", "rise")):
        t_in = crossings(time, stage_in, level, edge_in)
        t_out = crossings(time, stage_out, level, edge_out)
        t_out = t_out[(t_out >= start) & (t_out <= stop)]
        index = np.searchsorted(t_in, t_out) - 1
        kept = index >= 0
        if not np.any(kept):
            raise MeasureError(f"no output {edge_out} edge follows an input {edge_in} edge")
        delays.append(np.mean(t_out[kept] - t_in[index[kept]]))
    return float(np.mean(delays))


def band_spans(f_low, f_high):
    """Span (lowest, highest) of each band from its frequencies at the two VCTRL ends."""
    f_low = np.asarray(f_low, dtype=float)
    f_high = np.asarray(f_high, dtype=float)
    if f_low.shape != f_high.shape or f_low.ndim != 1 or f_low.size < 2:
        raise MeasureError("band tables at the two VCTRL ends must hold the same two or more bands")
    if not np.all(np.isfinite(f_low)) or not np.all(np.isfinite(f_high)) or np.any(f_low <= 0) or np.any(f_high <= 0):
        raise MeasureError("a band frequency is missing or not positive")
    return np.minimum(f_low, f_high), np.maximum(f_low, f_high)


def overlaps_pct(f_low, f_high):
    """Overlap of each neighbouring pair of bands as a percentage of the narrower band's span."""
    low, high = band_spans(f_low, f_high)
    width = high - low
    if np.any(width <= 0):
        raise MeasureError("a band has no width, so VCTRL did not tune it")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100.0 * shared / np.minimum(width[:-1], width[1:])


def summary(f_low, f_high):
    """fmin at the low VCTRL end, fmax at the high end, and the least neighbouring overlap."""
    pct = overlaps_pct(f_low, f_high)
    worst = int(np.argmin(pct))
    return {
        "fmin": float(np.min(f_low)),
        "fmax": float(np.max(f_high)),
        "overlap_min_pct": float(pct[worst]),
        "overlap_pair": (worst, worst + 1),
    }
