import math
import re

import numpy as np

from .edges import MeasureError, check_columns, crossings

CODES = 64
SWEEP_COLUMNS = ("time", "v(ref)", "v(stb)", "v(pb)")
REF_WINDOW = 100e-12     # source edge to the buffered reference
STB_WINDOW = 200e-12     # buffered reference to the strobe at the slowest code
PB_WINDOW = 300e-12      # strobe to the pump pulse, which waits for the comparator
PB_LONGEST = 1e-9        # pump pulse rise to its fall, at most
FIT_SPAN = (0.5, 0.05)   # error shares between which the preset's decay is fitted


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _waveform(time, value, what):
    try:
        time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"the {what} waveform holds something that is not a number") from None
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"the {what} waveform needs two or more samples of time and value alike")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError(f"the {what} waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"the {what} waveform's time runs backwards")
    return time, value


# TRIM SWEEP

def first_after(times, start, window, what):
    inside = times[(times > start) & (times <= start + window)]
    if not inside.size:
        raise MeasureError(f"no {what} within {window * 1e12:.0f} ps of {start * 1e9:.4f} ns")
    return float(inside[0])


def trim_sweep(table, vdd, rises):
    """Strobe delay from the buffered REF at each code, PB's delay after the strobe and its width.

    rises holds the source rise of the reference pulse at each code, in code order from 0.
    pb_delay and pb_width are medians over the codes. falling lists each code whose strobe
    delay is not above the one before, for the caller to report.
    """
    check_columns(table, SWEEP_COLUMNS)
    if len(rises) != CODES:
        raise MeasureError(f"{len(rises)} reference pulses, not one for each of the {CODES} codes")
    rises = [_finite(rise, f"the reference rise at code {code}") for code, rise in enumerate(rises)]
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise MeasureError("the reference rises are not in time order")
    time = table["time"]
    if time[-1] < rises[-1] + REF_WINDOW + STB_WINDOW + PB_WINDOW + PB_LONGEST:
        raise MeasureError(f"the table ends at {time[-1] * 1e9:.3f} ns, before the last code's pulses")
    level = vdd / 2
    ref = crossings(time, table["v(ref)"], level, "rise")
    stb = crossings(time, table["v(stb)"], level, "rise")
    pb_rises = crossings(time, table["v(pb)"], level, "rise")
    pb_falls = crossings(time, table["v(pb)"], level, "fall")

    strobe, pb_delays, pb_widths = [], [], []
    for code, rise in enumerate(rises):
        buffered = first_after(ref, rise, REF_WINDOW, f"reference rise at code {code}")
        strobe_rise = first_after(stb, buffered, STB_WINDOW, f"strobe rise at code {code}")
        pulse = first_after(pb_rises, strobe_rise, PB_WINDOW, f"pump pulse after the strobe at code {code}")
        end = first_after(pb_falls, pulse, PB_LONGEST, f"pump pulse fall at code {code}")
        strobe.append(strobe_rise - buffered)
        pb_delays.append(pulse - strobe_rise)
        pb_widths.append(end - pulse)

    return {
        "strobe": strobe,
        "pb_delay": float(np.median(pb_delays)),
        "pb_width": float(np.median(pb_widths)),
        "pb_delays": pb_delays,
        "pb_widths": pb_widths,
        "falling": [code for code in range(1, CODES) if not strobe[code] > strobe[code - 1]],
    }


def closed_at(table, column, vdd, times):
    """Indices of the times at which column, interpolated, was below half the supply."""
    check_columns(table, ("time", column))
    time, value = _waveform(table["time"], table[column], column)
    found = []
    for index, moment in enumerate(times):
        moment = _finite(moment, f"time {index}")
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment * 1e9:.4f} ns lies outside the table")
        if not np.interp(moment, time, value) > vdd / 2:
            found.append(index)
    return found


# SAMPLER AND SELECT WINDOW

def decision_delays(table, vdd, window=PB_WINDOW):
    """STB's rise to EARLY's crossing, for each strobe after which EARLY changed before the next strobe."""
    check_columns(table, ("time", "v(stb)", "v(early)"))
    time = table["time"]
    level = vdd / 2
    strobes = crossings(time, table["v(stb)"], level, "rise")
    changes = np.sort(np.r_[crossings(time, table["v(early)"], level, "rise"),
                            crossings(time, table["v(early)"], level, "fall")])
    delays = []
    for rise, following in zip(strobes, np.r_[strobes[1:], math.inf]):
        after = changes[(changes > rise) & (changes <= min(rise + window, following))]
        if after.size:
            delays.append(float(after[0] - rise))
    if not delays:
        raise MeasureError("EARLY changed after no strobe, so the decision delay is not measured")
    return delays


def select_window(table, vdd, samples, ring_delay):
    """SEL's opening before the ring's own stage-1 edge, and SEL's width, as medians over the steady injected cycles.

    The own stage-1 edge is the own stage-4 edge plus the ring path.
    """
    check_columns(table, ("time", "v(sel)"))
    ring_delay = _finite(ring_delay, "the ring path")
    if not ring_delay > 0:
        raise MeasureError(f"ring path {ring_delay!r} is not a positive delay")
    time = table["time"]
    opens = crossings(time, table["v(sel)"], vdd / 2, "rise")
    closes = crossings(time, table["v(sel)"], vdd / 2, "fall")
    leads, widths = [], []
    for sample in samples:
        if not isinstance(sample, dict):
            raise MeasureError(f"an injected cycle is {sample!r}, not a reading")
        edge = _finite(sample.get("edge"), "an injected edge")
        own = _finite(sample.get("own"), "an own stage-4 edge")
        before = opens[opens < edge]
        if not before.size:
            raise MeasureError(f"SEL never opened before the injected edge at {edge * 1e9:.4f} ns")
        after = closes[closes > before[-1]]
        if not after.size:
            raise MeasureError(f"SEL never closed after it opened at {before[-1] * 1e9:.4f} ns")
        leads.append(own + ring_delay - before[-1])
        widths.append(after[0] - before[-1])
    if not leads:
        raise MeasureError("no steady injected cycle to read SEL from")
    return float(np.median(leads)), float(np.median(widths))


# SUPPLY

def per_volt(nominal, low, high, supply, share):
    """Fractional change of frequency per volt, from readings at supply times 1 - share and 1 + share."""
    for name, value in (("nominal", nominal), ("low", low), ("high", high), ("supply", supply)):
        if not isinstance(value, float) or not math.isfinite(value) or not value > 0:
            raise MeasureError(f"the {name} reading is {value!r}, not a positive number")
    if not 0 < share < 1:
        raise MeasureError(f"supply share {share!r} is not between 0 and 1")
    return (high - low) / nominal / (2 * share * supply)


# BIAS AND PRESET

def settle_time(time, value, final, tolerance):
    """Time after which value stays within tolerance of final, interpolated where it last enters."""
    time, value = _waveform(time, value, "settling")
    final = _finite(final, "the final value")
    tolerance = _finite(tolerance, "the tolerance")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance!r} is not positive")
    error = np.abs(value - final)
    outside = np.nonzero(error > tolerance)[0]
    if not outside.size:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError(f"still {value[-1] - final:+.4f} V from {final:.4f} V at the end, "
                           f"{time[-1] * 1e9:.1f} ns")
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return float(time[last] + share * (time[last + 1] - time[last]))


def decay_time(time, value, final, start):
    """Time constant of value's decay to final from start, fitted on the log of its error between the
    FIT_SPAN shares of the error at start. The error must fall below the lower share."""
    time, value = _waveform(time, value, "decaying")
    final = _finite(final, "the final value")
    start = _finite(start, "the start")
    kept = time >= start
    if not np.any(kept):
        raise MeasureError(f"no sample after {start * 1e9:.3f} ns")
    time, error = time[kept], np.abs(value[kept] - final)
    first = error[0]
    if not first > 0:
        raise MeasureError("the waveform starts at its final value, so it shows no decay")
    if not np.any(error < FIT_SPAN[1] * first):
        raise MeasureError(f"the error never fell below {FIT_SPAN[1]:.0%} of its start, "
                           f"{error.min() / first:.1%} at least")
    inside = (error <= FIT_SPAN[0] * first) & (error >= FIT_SPAN[1] * first)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {FIT_SPAN[0]:.0%} and {FIT_SPAN[1]:.0%} of the first "
                           "error, so the decay is not resolved")
    slope = np.polyfit(time[inside], np.log(error[inside]), 1)[0]
    if not slope < 0:
        raise MeasureError("the error grows, so the waveform does not settle")
    return float(-1 / slope)


def slowest_decay(runs, start):
    """The name and time constant of the slowest of several decays.

    runs maps each name to its (time, value, final) waveform and the value it decays to.
    """
    if not runs:
        raise MeasureError("no waveform to fit a decay to")
    fitted = {name: decay_time(time, value, final, start) for name, (time, value, final) in runs.items()}
    name = max(fitted, key=fitted.get)
    return name, fitted[name]


def trip_point(sweep, output, vdd, direction):
    """Swept input at which output crosses half the supply in direction, which must happen once."""
    found = crossings(sweep, output, vdd / 2, direction)
    if found.size != 1:
        raise MeasureError(f"the output crosses half the supply {found.size} times going {direction}, not once")
    return float(found[0])


# PUMP

def cases(text, names):
    """The printed text of each named case of a batch run, from lines 'CASE name'."""
    parts = re.split(r"^CASE (\w+)[ \t\r]*$", text, flags=re.M)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in found:
            raise MeasureError(f"the run printed case {name} twice")
        found[name] = body
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no case {', '.join(missing)}")
    return found


# TRIM READING

def r2_offset(visits):
    """What the skip adds to R2's reading against the injected-cycle error, the mean over the settled pair."""
    if len(visits) < 2:
        raise MeasureError(f"{len(visits)} codes read, fewer than the settled pair")
    pair = visits[-2:]
    for visit in pair:
        if not isinstance(visit, dict):
            raise MeasureError(f"a code's reading is {visit!r}, not a reading")
        for name in ("lead", "error"):
            value = visit.get(name)
            if not isinstance(value, float) or not math.isfinite(value):
                raise MeasureError(f"the reading at code {visit.get('code')} has {name} {value!r}, not a number")
    return float(np.mean([visit["lead"] - visit["error"] for visit in pair]))
