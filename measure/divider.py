import numpy as np

from measure.edges import MeasureError, crossings

# FB rests near mid-rail while the clock is held after power-up, so it can cross in the first
# clock cycles. Such an edge marks no reload, and the count after it starts from an unknown state.
POWER_UP_CYCLES = 2


# SPANS

def spans(clock_edges, fb_edges):
    """Start, end and clock cycles of each span between successive FB rising edges.

    A span holds the clock's rising edges after its start, up to and including its end,
    so it counts N for any FB delay shorter than a clock period.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    before = np.searchsorted(clock_edges, fb_edges, side="right")
    return [(float(start), float(end), int(count))
            for start, end, count in zip(fb_edges[:-1], fb_edges[1:], np.diff(before))]


def ratio_at(time, switches, ratios):
    """Division ratio in force at time, with switches[k] the time ratios[k] starts."""
    index = int(np.searchsorted(switches, time, side="right")) - 1
    if index < 0:
        raise MeasureError(f"{time * 1e9:.3f} ns lies before the first segment")
    return ratios[index]


def allowed(start, switches, ratios, guard):
    """Ratios a span starting at start may count: both neighbours when a switch lies within guard of it."""
    near = [k for k, switch in enumerate(switches) if k > 0 and abs(switch - start) <= guard]
    if near:
        return {ratios[near[0] - 1], ratios[near[0]]}
    return {ratio_at(start, switches, ratios)}


# COUNT ROW

def count_row(time, clock, fb, level, begin, switches, ratios, stop, guard, first_limit):
    """Every span of FB against its ratio, and the spans that ran whole inside their own segment.

    switches and ratios give the segments (ratios[k] from switches[k] to the next switch or
    stop). A span is wrong when its cycle count is not its ratio. Edges before begin belong to
    the supply ramp and are left out, and so are FB edges in the first POWER_UP_CYCLES clock
    cycles. The stretch from begin to the first FB edge may last up to
    first_limit cycles, since the power-up state is unknown, and the stretch after the last FB
    edge is wrong once it has outrun its ratio.
    """
    switches = [float(switch) for switch in switches]
    if len(switches) != len(ratios) or not switches:
        raise MeasureError("each segment needs one start time and one ratio")
    if np.any(np.diff(switches) <= 2 * guard) or stop <= switches[-1] + 2 * guard:
        raise MeasureError("segments must be increasing and longer than twice the guard")
    clock_edges = crossings(time, clock, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    clock_edges = clock_edges[clock_edges > begin]
    if clock_edges.size < 2:
        raise MeasureError("the clock never ran")
    fb_edges = fb_edges[np.searchsorted(clock_edges, fb_edges, side="right") > POWER_UP_CYCLES]
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the data end at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")

    errors = []
    own = {n: [] for n in ratios}
    ambiguous = 0

    # POWER-UP STRETCH
    first = fb_edges[0] if fb_edges.size else stop
    leading = int(np.count_nonzero(clock_edges <= first))
    if leading > first_limit:
        errors.append((float(clock_edges[0]), leading, "first FB edge late"))

    # WHOLE SPANS
    ends = list(switches[1:]) + [stop]
    for start, end, cycles in spans(clock_edges, fb_edges):
        expected = allowed(start, switches, ratios, guard)
        if len(expected) > 1:
            ambiguous += 1
        if cycles not in expected:
            errors.append((start, cycles, "/".join(str(n) for n in sorted(expected))))
            continue
        k = int(np.searchsorted(switches, start, side="right")) - 1
        if len(expected) == 1 and start >= switches[k] + guard and end <= ends[k]:
            own[ratios[k]].append((start, end, cycles))

    # OPEN STRETCH AT THE END
    if fb_edges.size:
        last = float(fb_edges[-1])
        trailing = int(np.count_nonzero(clock_edges > last))
        if trailing > max(allowed(last, switches, ratios, guard)):
            errors.append((last, trailing, "FB edge missing"))

    reached = {}
    for n, found in own.items():
        cycles = sum(count for _, _, count in found)
        duration = sum(end - start for start, end, _ in found)
        reached[n] = cycles / duration if duration > 0 else None
    return {"errors": errors, "own": own, "reached": reached, "ambiguous": ambiguous,
            "spans": max(len(fb_edges) - 1, 0)}


# BAND AND VCTRL

def settings(band_frequencies, volts, gains, target, vmid):
    """Band and VCTRL for target, from each band's frequency at vmid and a gain curve.

    gains[i] is the frequency at volts[i] over the frequency at vmid, taken in one band and
    used for all of them. The band chosen is the one that needs VCTRL nearest vmid. Bands
    given as NaN ran too slowly to be measured and are never chosen.
    """
    volts = np.asarray(volts, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if volts.size < 2 or volts.shape != gains.shape or np.any(np.diff(volts) <= 0):
        raise MeasureError("the gain curve needs two or more rising VCTRL points")
    if not np.all(np.isfinite(gains)) or np.any(np.diff(gains) <= 0):
        raise MeasureError("the gain curve does not rise with VCTRL")
    best = None
    for band, frequency in enumerate(band_frequencies):
        if not np.isfinite(frequency):
            continue
        gain = target / frequency
        if not gains[0] <= gain <= gains[-1]:
            continue
        vctrl = float(np.interp(gain, gains, volts))
        if best is None or abs(vctrl - vmid) < abs(best[1] - vmid):
            best = (band, vctrl)
    if best is None:
        raise MeasureError(f"no band reaches {target / 1e9:.3f} GHz with VCTRL from {volts[0]:.3f} to "
                           f"{volts[-1]:.3f} V")
    return best
