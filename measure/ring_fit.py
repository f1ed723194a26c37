import argparse
import sys
from pathlib import Path

import numpy as np

from .edges import MeasureError, check_columns, crossings, read_table
from .ring import band_frequencies

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicebench  # noqa: E402

MODEL = ROOT / "spice" / "ring_model.spice"
PREFIX = "ring_"
RAILS = tuple(f"{rail}{k}" for k in (1, 2, 3, 4) for rail in "pn")
EDGES = ("rise", "fall")
OTHER = {"rise": "fall", "fall": "rise"}

# Stage 1 takes the crossed feedback, n4 into the p side and p4 into the n side.
INPUTS = {"p1": "n4", "n1": "p4"} | {f"{rail}{k}": f"{rail}{k - 1}" for k in (2, 3, 4) for rail in "pn"}

# Each edge drives the next round the ring, so p1's fall and the edges it leads to form one
# loop of eight and the other edges a second. Both run at the period, and the latch and the
# votes hold them a skew apart that the stage delays leave free.
P1_FALL_LOOP = {("p1", "fall"), ("p2", "rise"), ("p3", "fall"), ("p4", "rise"),
                ("n1", "fall"), ("n2", "rise"), ("n3", "fall"), ("n4", "rise")}

COLUMNS = (("time", "v(ref)", "v(sel)", "v(ring_hold)", "v(tc)") + tuple(f"v(xr.{rail})" for rail in RAILS)
           + tuple(f"v(t{rail})" for rail in RAILS))

# SPANS
# Spans count from the second injected edge, since the first meets the ring at any phase.
LEAST_SPANS = 2
LEAST_CYCLES = 4
SETTLE = 0.5e-9                  # HOLD's fall to the first free cycle measured
QUIET_CYCLES = 4
TC_REACH = 2.0                   # ring periods from TC's rise to the injected REF edge, at most

# REF PLACED OFF THE STEADY PHASE
PLACED_MATCH = 1e-12             # a placed REF edge against its time in the table
PLACED_CUT = 1e-9                # the steady part of a run ends this long before the first placed REF edge
LEAST_PLACEMENT = 2e-12          # placed cycles on either side of the steady phase by at least this
LEAST_STEADY = 2                 # steady injected edges before the first placed one, from the third
RESTORE = 2                      # steady injections after each placed one in the model's runs

# REF WITH SEL LOW (ring periods)
PROBE_BEFORE = 4.5               # free run measured before a REF pulse's rise
PROBE_SETTLE = 1.0               # left out after a REF fall
PROBE_AFTER = 4.5                # free run measured after that
RECOVERED = 2.0                  # injected edge to the first free run measured in its span
LEAST_STEP_EDGES = 3             # ring edges on either side of a shift

# TOLERANCES
DELAY_TOLERANCE = 0.3e-12
PERIOD_TOLERANCE = 5e-4
# A gain 0.05 off hands a 5 ps injected-cycle error back 0.25 ps off the transistors' hand-back.
GAIN_TOLERANCE = 0.05            # stage 1's gain, the model's against the transistors'
GAIN_SPAN = 5e-12                # placement over which a gain miss is weighed in the calibration
# The model's REF half only slows a REF that comes early, so its gain reaches 1 at most. The
# calibration aims a transistor gain above that at 1, and the check weighs the rest.
GAIN_REACH = 1.0
INJECTED_EDGES = (("stage1", "crossing"), ("p1", "p1 fall"), ("n1", "n1 rise"))
PHASE_TOLERANCE = 2e-12          # a REF pulse of the check run against the transistors' own, REF rise to p1 fall
KVCO_TOLERANCE = 0.03
HOLD_LOW, HOLD_HIGH = 0.2, 0.8   # shares of vdd, as in the ring bench

# FIT
TABLE_POINTS = 7
LEAST_LAG = 0.5e-12              # a shorter ramp would turn faster than the run's time step
INJECT_SPEEDS = (0.5, 2.0)
REF_KICKS = (0.0, 0.2)           # negative would need a negative capacitor
LEAST_HYSTERESIS = 0.0           # V, least sum of a tap's two shifts
FIT_RUNS = 10
FIT_CONVERGED = 0.05e-12
SLOPES = (0.5, 3.0)              # bounds on a figure's slope against its parameter, as a share of the guess
# First guesses, shares seen in the tt fit, which the calibration runs correct
SLEW_SHARE = {"rise": 0.70, "fall": 0.79}    # rail slew time over stage delay
TAP_EDGE_SHARE = 1.27                        # tap 20 to 80% edge over its slew time
REF_LAG_SHARE = 0.15                         # of the ring-path delay, added to the REF lag
SKEW_SHARE = 0.2                             # stage-4 skew lost per second of slew added on the p1-fall loop
SPEED_SLOPE = -5e-12                         # first cycle after an injected edge, per unit of inject speed
KICK_SLOPE = 45e-12                          # ring shift over a REF pulse, per unit of REF kick
MUX_SHARE = 0.5                              # of REF's time after SEL opens: the REF half's ramp to full
MUX_SLOPE = -0.05                            # injected edge's move beyond REF's over GAIN_SPAN, per second of mux lag

# MODEL RUNS (s)
# The settling run steps at up to 2 ps, and far finer on the transistors' edges, which come
# with the ring's. The model runs at 1 ps, where its period lies within 0.02% of both.
STEP_LIMIT = 1e-12
RELEASE = 0.1e-9
# The model's runs hold spans as long as the transistors' from the first injection, then the
# placed cycles, each with RESTORE steady ones after it, and then the balance run's REF pulses
# with SEL low. The first injection meets the ring at any phase and may miss it, so there are
# five steady injections.
CALIBRATION = {"first": 0.6e-9, "injections": 5}
FREE_RUN = 2.5e-9                # the first guess alone, REF low
CHECK_FIRST = 2.0e-9
KVCO_GAP = 0.3e-9                # last injection to the first VCTRL step
KVCO_DWELL = 0.8e-9
KVCO_SETTLE = 0.25e-9
TAP_LOAD = 0.5e-15


# INPUT

def check_table(table):
    check_columns(table, COLUMNS)


def rail(table, name):
    return table[f"v(xr.{name})"]


def tap(table, name):
    return table[f"v(t{name})"]


def transitions(time, value, vdd, direction):
    """Start time and 20 to 80% duration of each edge of value in one direction."""
    low = crossings(time, value, 0.2 * vdd, direction)
    high = crossings(time, value, 0.8 * vdd, direction)
    first, second = (low, high) if direction == "rise" else (high, low)
    index = np.searchsorted(second, first)
    kept = index < second.size
    return first[kept], second[index[kept]] - first[kept]


def edge_duration(time, value, vdd, direction, middles):
    """Median 20 to 80% duration of the edges of value in one direction that cross mid-rail at middles."""
    starts, durations = transitions(time, value, vdd, direction)
    index = np.searchsorted(starts, middles) - 1
    if np.any(index < 0):
        raise MeasureError(f"no whole {direction} edge at {middles[index < 0][0] * 1e9:.4f} ns")
    return float(np.median(durations[index]))


def preceding(inputs, outputs, limit, what):
    """Delay of each output edge after the last input edge before it, which must lie within limit."""
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise MeasureError(f"{what}: an edge at {outputs[index < 0][0] * 1e9:.4f} ns has no input edge before it")
    delays = outputs - inputs[index]
    if np.any(delays > limit):
        raise MeasureError(f"{what}: an edge comes {np.max(delays) * 1e12:.1f} ps after its input, more than "
                           f"{limit * 1e12:.0f} ps")
    return delays


def inside(times, windows):
    kept = np.zeros(times.shape, dtype=bool)
    for start, stop in windows:
        kept |= (times >= start) & (times <= stop)
    return kept


# SPANS

def injected_edges(table, vdd):
    """Every p1 fall, and those while SEL is high, which REF drives."""
    falls = crossings(table["time"], rail(table, "p1"), vdd / 2, "fall")
    return falls, falls[np.interp(falls, table["time"], table["v(sel)"]) > vdd / 2]


def spans(table, vdd, least=LEAST_SPANS):
    """p1 intervals between successive injected edges, from the second injected edge on."""
    falls, injected = injected_edges(table, vdd)
    if injected.size < least + 2:
        raise MeasureError(f"{injected.size} injected edges, fewer than the {least + 2} that give {least} "
                           "spans after the first injection")
    result = []
    for start, end in zip(injected[1:-1], injected[2:]):
        intervals = np.diff(falls[(falls >= start) & (falls <= end)])
        if intervals.size < LEAST_CYCLES:
            raise MeasureError(f"{intervals.size} ring cycles between injected edges at {start * 1e9:.4f} and "
                               f"{end * 1e9:.4f} ns, fewer than {LEAST_CYCLES}")
        result.append({"start": float(start), "end": float(end), "intervals": intervals})
    return result


def free_period(span_list):
    """Mean p1 interval between injected edges, the injected interval left out as in the sampler balance."""
    return float(np.mean(np.concatenate([span["intervals"][:-1] for span in span_list])))


def recovery(span_list):
    """Mean interval after the first of each span, and how much longer that first one is."""
    steady = float(np.mean(np.concatenate([span["intervals"][1:-1] for span in span_list])))
    return steady, float(np.mean([span["intervals"][0] for span in span_list])) - steady


def release(table, vdd):
    falls = crossings(table["time"], table["v(ring_hold)"], vdd / 2, "fall")
    if not falls.size:
        raise MeasureError("HOLD never falls, so the ring was never released")
    return float(falls[0])


def quiet_period(table, vdd):
    """Mean p1 interval after HOLD's fall and before REF first rises, so with injection off."""
    time = table["time"]
    references = crossings(time, table["v(ref)"], vdd / 2, "rise")
    stop = references[0] if references.size else time[-1]
    falls = crossings(time, rail(table, "p1"), vdd / 2, "fall")
    falls = falls[(falls >= release(table, vdd) + SETTLE) & (falls <= stop)]
    if falls.size < QUIET_CYCLES + 1:
        raise MeasureError(f"{max(falls.size - 1, 0)} free ring cycles before REF first rises, fewer than "
                           f"{QUIET_CYCLES}")
    return float(np.mean(np.diff(falls)))


def held_levels(table, vdd):
    """p1 and n1 as HOLD starts to fall."""
    time = table["time"]
    start = crossings(time, table["v(ring_hold)"], HOLD_HIGH * vdd, "fall")
    if not start.size:
        raise MeasureError("HOLD never falls, so the ring was never released")
    return tuple(float(np.interp(start[0], time, rail(table, name))) for name in ("p1", "n1"))


# REF WITH SEL LOW

def edge_step(edges, before, after, what):
    """Shift of a periodic train of edges from the window before to the window after, later positive,
    and the first edge after the window before as the train before it foretells.

    The windows are (start, stop) pairs. One period is fitted through both, so the shift does not
    rest on a period measured elsewhere.
    """
    first = edges[(edges > before[0]) & (edges <= before[1])]
    second = edges[(edges > after[0]) & (edges <= after[1])]
    if min(first.size, second.size) < LEAST_STEP_EDGES:
        raise MeasureError(f"{what}: {first.size} ring edges before and {second.size} after, fewer than "
                           f"{LEAST_STEP_EDGES} on a side")
    joined = np.concatenate([first, second])
    count = np.round((joined - joined[0]) / np.median(np.diff(first)))
    system = np.stack([np.ones(joined.size), count, np.r_[np.zeros(first.size), np.ones(second.size)]], axis=1)
    start, period, shift = np.linalg.lstsq(system, joined, rcond=None)[0]
    foretold = start + period * (np.floor((before[1] - start) / period) + 1)
    return float(shift), float(foretold)


def probes(table, vdd):
    """Each REF pulse that rises with SEL low: REF's rise to the p1 fall that the free run before it
    foretells, its width, and the shift of the p1 falls from that free run to the one after it."""
    check_table(table)
    time = table["time"]
    level = vdd / 2
    rises = crossings(time, table["v(ref)"], level, "rise")
    falls = crossings(time, table["v(ref)"], level, "fall")
    opens = crossings(time, table["v(sel)"], level, "rise")
    counts = crossings(time, table["v(tc)"], level, "rise")
    ring = crossings(time, rail(table, "p1"), level, "fall")
    start = release(table, vdd) + SETTLE
    free = ring[ring > start]
    if free.size < QUIET_CYCLES + 1:
        raise MeasureError(f"{max(free.size - 1, 0)} ring cycles after the release, fewer than {QUIET_CYCLES}")
    period = float(np.median(np.diff(free)))

    found = []
    for rise in rises:
        if np.interp(rise, time, table["v(sel)"]) > level:
            continue
        where = f"REF pulse at {rise * 1e9:.4f} ns"
        fall = falls[falls > rise]
        if not fall.size:
            raise MeasureError(f"{where} never falls")
        fall = float(fall[0])
        if np.any((opens > rise - PROBE_BEFORE * period) & (opens < fall + PROBE_SETTLE * period)):
            raise MeasureError(f"{where}: SEL opens within {PROBE_BEFORE:g} ring periods before it or "
                               f"{PROBE_SETTLE:g} after its fall")
        earliest = [rise - PROBE_BEFORE * period, start, *(falls[falls < rise][-1:] + PROBE_SETTLE * period)]
        latest = [fall + (PROBE_SETTLE + PROBE_AFTER) * period, time[-1], *rises[rises > fall][:1],
                  *opens[opens > fall][:1]]

        # TC's rise clears stage 1's REF latch and reloads the divider, so the free runs either side
        # stop short of one, and a pulse that spans one, or is left too short a free run by one,
        # is left out.
        if np.any((counts > rise) & (counts < fall + PROBE_SETTLE * period)):
            continue
        bounded = ([*earliest, *counts[counts < rise][-1:]], [*latest, *counts[counts > fall][:1]])
        before, after = (max(bounded[0]), rise), (fall + PROBE_SETTLE * period, min(bounded[1]))
        try:
            shift, foretold = edge_step(ring, before, after, where)
        except MeasureError:
            if max(bounded[0]) == max(earliest) and min(bounded[1]) == min(latest):
                raise
            continue
        found.append({"rise": float(rise), "phase": foretold - float(rise), "width": fall - float(rise),
                      "shift": shift})
    if not found:
        raise MeasureError("no REF pulse rises with SEL low clear of TC's rise, so the feedthrough into stage 1 "
                           "is not measured")
    return found


def probe_shift(figures):
    return float(np.mean([probe["shift"] for probe in figures["probes"]]))


def reference_fall(table, vdd, least=LEAST_SPANS):
    """Mean shift over REF's fall in each span, SEL low, of the own stage-4 edges that the sampler
    reads, n4's rise and p4's fall.

    Stage 4 is measured rather than stage 1, since REF's level also moves the skew between the two
    loops of edges, and stage 1's most.
    """
    time = table["time"]
    level = vdd / 2
    span_list = spans(table, vdd, least)
    period = free_period(span_list)
    falls = crossings(time, table["v(ref)"], level, "fall")
    trains = (crossings(time, rail(table, "n4"), level, "rise"), crossings(time, rail(table, "p4"), level, "fall"))
    shifts = []
    for span in span_list:
        where = f"span from {span['start'] * 1e9:.4f} ns"
        inside_span = falls[(falls > span["start"]) & (falls < span["end"])]
        if inside_span.size != 1:
            raise MeasureError(f"{where}: {inside_span.size} REF falls, not one")
        fall = float(inside_span[0])
        if np.interp(fall, time, table["v(sel)"]) > level:
            raise MeasureError(f"{where}: SEL is high as REF falls")
        before = (span["start"] + RECOVERED * period, fall)
        after = (fall + PROBE_SETTLE * period, span["end"] - period / 2)
        shifts += [edge_step(train, before, after, where)[0] for train in trains]
    return float(np.mean(shifts))


def stage4_skew(table, vdd, windows, period):
    """Mean time from each n4 rise inside windows to the nearest p4 fall."""
    time = table["time"]
    rises = crossings(time, rail(table, "n4"), vdd / 2, "rise")
    rises = rises[inside(rises, windows)]
    falls = crossings(time, rail(table, "p4"), vdd / 2, "fall")
    if not rises.size or not falls.size:
        raise MeasureError("stage 4: no n4 rise in the free cycles, or no p4 fall")
    index = np.clip(np.searchsorted(falls, rises), 1, falls.size - 1)
    nearest = np.where(np.abs(falls[index] - rises) < np.abs(falls[index - 1] - rises), falls[index], falls[index - 1])
    skews = nearest - rises
    if np.any(np.abs(skews) > period / 4):
        raise MeasureError(f"stage 4: a p4 fall lies {np.max(np.abs(skews)) * 1e12:.1f} ps from its n4 rise, more "
                           "than a quarter period")
    return float(np.mean(skews))


def injected_durations(table, vdd):
    """Mean 20 to 80% durations of the injected p1 falls and of the n1 rises that follow them."""
    time = table["time"]
    _, injected = injected_edges(table, vdd)
    found = {}
    for name, direction in (("p1", "fall"), ("n1", "rise")):
        starts, durations = transitions(time, rail(table, name), vdd, direction)
        index = np.searchsorted(starts, injected[1:] + 20e-12) - 1
        if np.any(index < 0):
            raise MeasureError(f"{name} {direction}: no whole edge at an injected edge")
        found[name] = float(np.mean(durations[index]))
    return found


def feedthrough(table, vdd, least=LEAST_SPANS):
    """Stage 1's response to REF with SEL low and to its own injected edge, in seconds.

    Each probe is a REF rise and fall 0.6 ns apart, so the rise alone is the probe's shift less
    the shift of a lone fall, which each span's REF fall gives at another phase of the ring.
    """
    check_table(table)
    found = probes(table, vdd)
    pulse = probe_shift({"probes": found})
    fall = reference_fall(table, vdd, least)
    return {"probes": [probe["shift"] for probe in found], "pulse": pulse, "fall": fall, "rise": pulse - fall,
            "recovery": recovery(spans(table, vdd, least))[1]}


def feedthrough_lines(found):
    shifts = ", ".join(f"{shift * 1e12:+.3f}" for shift in found["probes"])
    return [f"stage 1 feedthrough: REF pulse with SEL low moves the ring {found['pulse'] * 1e12:+.3f} ps "
            f"(mean of {shifts} ps)",
            f"stage 1 feedthrough: REF fall with SEL low {found['fall'] * 1e12:+.3f} ps, REF rise with SEL low "
            f"{found['rise'] * 1e12:+.3f} ps (pulse less fall)",
            f"stage 1 feedthrough: first cycle after an injected edge against the rest (d1) "
            f"{found['recovery'] * 1e12:+.3f} ps"]


# FIGURES

def figures(table, vdd, least_spans=LEAST_SPANS):
    """Free period, stage, tap and injected delays, stage-4 skew, edge durations and the SEL window, in seconds.

    A stage delay runs from the rail's input crossing to its own, a tap delay from the rail's
    crossing to its tap's opposite one. Both are means over the free cycles of the spans: each
    span less its first period, which follows REF's edge, and the half period before SEL opens.
    The skew, from n4's rise to p4's fall over the same cycles, places one loop of edges against
    the other.
    """
    check_table(table)
    time = table["time"]
    level = vdd / 2
    span_list = spans(table, vdd, least_spans)
    cycles = {span["intervals"].size for span in span_list}
    if len(cycles) != 1:
        raise MeasureError("the spans between injected edges hold " + ", ".join(map(str, sorted(cycles)))
                           + " ring cycles, not one count")
    period = free_period(span_list)
    steady, first = recovery(span_list)
    windows = [(span["start"] + period, span["end"] - period / 2) for span in span_list]

    stage, taps, tap_edges = {}, {}, {}
    for name in RAILS:
        for edge in EDGES:
            for found, output, source, what in ((stage, rail(table, name), rail(table, INPUTS[name]), "stage"),
                                                (taps, tap(table, name), rail(table, name), "tap")):
                outputs = crossings(time, output, level, edge)
                outputs = outputs[inside(outputs, windows)]
                if not outputs.size:
                    raise MeasureError(f"{what} {name} {edge}: no edge in the free cycles")
                inputs = crossings(time, source, level, OTHER[edge])
                found[name, edge] = float(np.mean(preceding(inputs, outputs, period / 2, f"{what} {name} {edge}")))
            starts, durations = transitions(time, tap(table, name), vdd, edge)
            kept = inside(starts, windows)
            if not np.any(kept):
                raise MeasureError(f"tap {name} {edge}: no whole edge in the free cycles")
            tap_edges[name, edge] = float(np.mean(durations[kept]))

    skew = stage4_skew(table, vdd, windows, period)

    _, injected = injected_edges(table, vdd)
    later = injected[1:]
    references = crossings(time, table["v(ref)"], level, "rise")
    p1_delays = preceding(references, later, period / 2, "injected p1 fall")
    sources = later - p1_delays
    n1_rises = crossings(time, rail(table, "n1"), level, "rise")
    following = np.searchsorted(n1_rises, sources)
    if np.any(following >= n1_rises.size):
        raise MeasureError("n1 does not rise after the last injected reference edge")
    n1_delays = preceding(references, n1_rises[following], period / 2, "injected n1 rise")

    sel_rises = crossings(time, table["v(sel)"], level, "rise")
    sel_falls = crossings(time, table["v(sel)"], level, "fall")
    opened = np.searchsorted(sel_rises, sources) - 1
    closed = np.searchsorted(sel_falls, sources)
    if np.any(opened < 0) or np.any(closed >= sel_falls.size):
        raise MeasureError("SEL does not open before and close after every injected reference edge")
    ref_starts, ref_durations = transitions(time, table["v(ref)"], vdd, "rise")

    # TC, the REF latch's clear
    tc_rises = crossings(time, table["v(tc)"], level, "rise")
    tc_falls = crossings(time, table["v(tc)"], level, "fall")
    tc_leads = preceding(tc_rises, sources, TC_REACH * period, "TC rise before an injected reference edge")
    counted = sources - tc_leads
    ends = np.searchsorted(tc_falls, counted)
    if np.any(ends >= tc_falls.size):
        raise MeasureError("TC does not fall after its rise before the last injected reference edge")
    return {
        "vdd": vdd,
        "period": period,
        "steady": steady,
        "recovery": first,
        "skew": skew,
        "cycles": cycles.pop(),
        "stage": stage,
        "tap": taps,
        "tap_edge": tap_edges,
        "injected_p1": float(np.mean(p1_delays)),
        "injected_n1": float(np.mean(n1_delays)),
        "sel_lead": float(np.median(sources - sel_rises[opened])),
        "sel_hold": float(np.median(sel_falls[closed] - sources)),
        "ref_edge": float(np.median(ref_durations[np.searchsorted(ref_starts, sources) - 1])),
        "sel_edge": {edge: float(np.median(transitions(time, table["v(sel)"], vdd, edge)[1])) for edge in EDGES},
        "tc_lead": float(np.median(tc_leads)),
        "tc_width": float(np.median(tc_falls[ends] - counted)),
        "tc_edge": {edge: edge_duration(time, table["v(tc)"], vdd, edge, middles)
                    for edge, middles in (("rise", counted), ("fall", tc_falls[ends]))},
    }


# REF PLACED OFF THE STEADY PHASE

def before(table, time):
    """The table's rows up to time."""
    kept = table["time"] < time
    return {name: column[kept] for name, column in table.items()}


def after(table, time):
    """The table's rows from time on."""
    kept = table["time"] >= time
    return {name: column[kept] for name, column in table.items()}


def steady_part(table, placed):
    """The table up to PLACED_CUT before the first placed REF edge."""
    if not len(placed):
        raise MeasureError("no placed REF edges, so the steady part of the run is not known")
    return before(table, min(placed) - PLACED_CUT)


def gain(placements, delays):
    """The injected edge's move over REF's, from the line through delay against placement."""
    return 1.0 + float(np.polyfit(placements, delays, 1)[0])


def placements(table, vdd, placed):
    """Stage 1's injected delays against REF's placement, and the gain of each edge: REF to stage 1's
    own crossing (p1 falling through n1, the edge that the ring carries on), to the p1 fall and to
    the n1 rise.

    A placement is REF's rise less the injected edge before it, since the ring and its select window
    run free from that edge, and counts from the mean of the steady injected edges before the first
    placed one (from the third, once the first injection has settled). placed holds the placed REF
    edges' times. The gain is taken from the line through the steady mean and every placed cycle.
    """
    check_table(table)
    time = table["time"]
    level = vdd / 2
    falls, injected = injected_edges(table, vdd)
    if falls.size < 2:
        raise MeasureError("p1 falls fewer than twice")
    period = float(np.median(np.diff(falls)))
    references = crossings(time, table["v(ref)"], level, "rise")
    index = np.searchsorted(references, injected) - 1
    if np.any(index < 0):
        raise MeasureError("an injected p1 fall has no REF rise before it")
    sources = references[index]

    if len(placed) < 2:
        raise MeasureError(f"{len(placed)} placed REF edges, fewer than the 2 that a gain needs")
    chosen = []
    for edge in placed:
        found = np.nonzero(np.abs(sources - edge) <= PLACED_MATCH)[0]
        if found.size != 1 or found[0] < 1:
            raise MeasureError(f"the REF edge placed at {edge * 1e9:.4f} ns injected no edge of its own after "
                               "another injected edge")
        chosen.append(int(found[0]))
    steady = np.arange(2, min(chosen))
    if steady.size < LEAST_STEADY:
        raise MeasureError(f"{steady.size} steady injected edges before the first placed one, fewer than "
                           f"{LEAST_STEADY}")
    used = np.r_[steady, chosen]

    trains = {"stage1": crossings(time, rail(table, "p1") - rail(table, "n1"), 0.0, "fall"), "p1": injected[used],
              "n1": crossings(time, rail(table, "n1"), level, "rise")}
    delays = {}
    for name, train in trains.items():
        following = np.searchsorted(train, sources[used])
        if np.any(following >= train.size):
            raise MeasureError(f"no injected {name} edge after the last injected reference edge")
        delays[name] = preceding(references, train[following], period / 2, f"injected {name} edge")

    lags = sources[1:] - injected[:-1]
    origin = float(np.mean(lags[steady - 1]))
    shifts = np.array([lags[k - 1] - origin for k in chosen])
    if not (shifts.min() <= -LEAST_PLACEMENT and shifts.max() >= LEAST_PLACEMENT):
        raise MeasureError("the placed REF edges lie at " + ", ".join(f"{shift * 1e12:+.2f}" for shift in shifts)
                           + f" ps from the steady phase, not at least {LEAST_PLACEMENT * 1e12:.0f} ps on either side")
    found = {"placements": shifts, "spread": float(np.ptp(lags[steady - 1]))}
    for name, values in delays.items():
        steady_delay = float(np.mean(values[:steady.size]))
        found[name] = {"steady": steady_delay, "placed": values[steady.size:],
                       "gain": gain(np.r_[0.0, shifts], np.r_[steady_delay, values[steady.size:]])}
    return found


# TUNING TABLE

def tuning(voltages, frequencies, vctrl, period):
    """The tuning curve scaled so that the free period at vctrl is period, and its gain there unscaled."""
    voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
    if voltages.shape != (TABLE_POINTS,) or frequencies.shape != (TABLE_POINTS,):
        raise MeasureError(f"the tuning table needs {TABLE_POINTS} voltages and frequencies, not "
                           f"{voltages.size} and {frequencies.size}")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tuning curve does not rise with VCTRL: "
                           + ", ".join(f"{f / 1e9:.4f}" for f in frequencies) + " GHz")
    if not voltages[0] <= vctrl <= voltages[-1]:
        raise MeasureError(f"VCTRL {vctrl:.4f} V lies outside the tuning table's {voltages[0]:.3f} to "
                           f"{voltages[-1]:.3f} V")
    k = min(max(int(np.searchsorted(voltages, vctrl)) - 1, 0), TABLE_POINTS - 2)
    scale = 1.0 / (period * np.interp(vctrl, voltages, frequencies))
    return {"voltages": voltages, "frequencies": frequencies * scale, "scale": float(scale),
            "kvco": float((frequencies[k + 1] - frequencies[k]) / (voltages[k + 1] - voltages[k])),
            "points": (float(voltages[k]), float(voltages[k + 1]))}


# PARAMETERS

def shift_slope(params, name, edge, vdd):
    """Tap delay gained a volt of shift, from the slew time of the rail edge that turns the tap."""
    return 2 * params[f"{name}_{OTHER[edge]}"] / vdd


def tap_hysteresis(params):
    """Shifts whose sum keeps each tap a Schmitt trigger, the lower one raised where they fall short."""
    for name in RAILS:
        rise, fall = f"t{name}_rise_shift", f"t{name}_fall_shift"
        lack = LEAST_HYSTERESIS - params[rise] - params[fall]
        if lack > 0:
            params[rise if params[rise] < params[fall] else fall] += lack
    return params


def first_guess(target, table):
    """Model parameters from the transistor figures, before the calibration runs correct them."""
    params = {"fref": 1.0 / target["period"]}
    for k, (voltage, frequency) in enumerate(zip(table["voltages"], table["frequencies"]), 1):
        params[f"vc{k}"] = float(voltage)
        params[f"f{k}"] = float(frequency)
    for name in RAILS:
        for edge in EDGES:
            params[f"{name}_{edge}"] = SLEW_SHARE[edge] * target["stage"][name, edge]
    for name in RAILS:
        for edge in EDGES:
            slew = target["tap_edge"][name, edge] / TAP_EDGE_SHARE
            params[f"t{name}_{edge}_slew"] = slew
            params[f"t{name}_{edge}_shift"] = ((target["tap"][name, edge] - slew)
                                               / shift_slope(params, name, edge, target["vdd"]))
    tap_hysteresis(params)
    for side, figure, edge in (("p", "injected_p1", ("p1", "fall")), ("n", "injected_n1", ("n1", "rise"))):
        params[f"ref_{side}_lag"] = max(target[figure] - (1 - REF_LAG_SHARE) * target["stage"][edge], LEAST_LAG)
    params["inject_speed"] = 1.0
    params["ref_kick"] = float(np.clip(probe_shift(target) / KICK_SLOPE, *REF_KICKS))
    params["mux_lag"] = MUX_SHARE * target["sel_lead"]
    return params


def param_text(params):
    return "".join(f".param {PREFIX}{name}={value:.9g}\n" for name, value in params.items())


# CALIBRATION

def rail_vector(values):
    return np.array([values[name, edge] for name in RAILS for edge in EDGES])


# Rails and stage 1's REF path move together. The speed and the kick are scaled to seconds of
# the figure that each mainly moves, and the gain to the injected edge's move beyond REF's over
# GAIN_SPAN, so that every step of the joint fit is in like units.
JOINT = ([f"{name}_{edge}" for name in RAILS for edge in EDGES]
         + ["ref_p_lag", "ref_n_lag", "inject_speed", "ref_kick", "mux_lag"])
SCALES = np.r_[np.ones(2 * len(RAILS) + 2), abs(SPEED_SLOPE), KICK_SLOPE, 1.0]
BOUNDS = {"ref_p_lag": (LEAST_LAG, np.inf), "ref_n_lag": (LEAST_LAG, np.inf), "inject_speed": INJECT_SPEEDS,
          "ref_kick": REF_KICKS, "mux_lag": (LEAST_LAG, np.inf)}


def joint_figures(figures):
    """Stage delays, stage-4 skew, injected delays less the same rail's ring path, first cycle after an
    injected edge against the rest, the mean shift over the REF pulses with SEL low, and stage 1's gain."""
    stage = figures["stage"]
    return np.r_[rail_vector(stage), figures["skew"], figures["injected_p1"] - stage["p1", "fall"],
                 figures["injected_n1"] - stage["n1", "rise"], figures["recovery"], probe_shift(figures),
                 (min(figures["placements"]["stage1"]["gain"], GAIN_REACH) - 1) * GAIN_SPAN]


def joint_jacobian(params, target):
    """First guess at the joint figures' slopes against the scaled parameters.

    A rail's delay follows its own slew time. Slower edges on one loop put it later against the
    other, by SKEW_SHARE of the slew. An injected delay follows its lag one for one and the slew
    share of the injected edge inversely with the speed. The first cycle after an injected edge
    gives back half the skew that the injected edges leave beyond the free one, and gains with the
    speed. The REF kick moves the REF pulses' shift and, by about as much, the injected delays. A
    longer mux lag leaves the REF half less ready as REF arrives, which lowers the gain.
    """
    count = 2 * len(RAILS)
    jacobian = np.zeros((count + 6, count + 5))
    jacobian[:count, :count] = np.eye(count)
    jacobian[count, :count] = [-SKEW_SHARE if (name, edge) in P1_FALL_LOOP else SKEW_SHARE
                               for name in RAILS for edge in EDGES]
    for k, (side, figure) in enumerate((("p", "injected_p1"), ("n", "injected_n1"))):
        row = count + 1 + k
        jacobian[row, count + k] = 1.0
        slew = target[figure] - params[f"ref_{side}_lag"]
        jacobian[row, count + 2] = -slew / params["inject_speed"] / SCALES[count + 2]
        jacobian[row, count + 3] = 1.0
    jacobian[count + 3, count:count + 3] = (-0.5, 0.5, np.sign(SPEED_SLOPE))
    jacobian[count + 4, count + 3] = 1.0
    jacobian[count + 5, count + 4] = MUX_SLOPE
    return jacobian


class Calibration:
    """Parameters moved run by run until the model's figures meet the transistors'.

    A rail's delay follows its own slew time and, through the votes, those of its inputs, and the
    stage-4 skew follows the balance between the two loops of edges. With stage 1's REF lags, its
    speed while injecting and its REF kick they move together by Broyden's method from
    joint_jacobian's guess. A tap's 20 to 80% edge follows its slew time, and its delay the slew and
    shift together, each by the slope seen between the last two runs.
    """

    def __init__(self, params, target):
        self.params = dict(params)
        self.target = target
        self.jacobian = joint_jacobian(params, target)
        self.previous = None

    def slope(self, now, then, value, before, guess):
        if self.previous is None or abs(value - before) <= 1e-6 * max(abs(value), abs(before)):
            return guess
        return float(np.clip((now - then) / (value - before), *sorted((guess * SLOPES[0], guess * SLOPES[1]))))

    def correct(self, model):
        """Moves the parameters by the misses of one run and returns the largest delay miss."""
        params, target, previous = self.params, self.target, self.previous
        new = dict(params)

        # RAILS AND REFERENCE PATH
        values = np.array([params[key] for key in JOINT]) * SCALES
        miss = joint_figures(model) - joint_figures(target)
        if previous is not None:
            step = values - np.array([previous[0][key] for key in JOINT]) * SCALES
            change = joint_figures(model) - joint_figures(previous[1])
            if step @ step > 0:
                self.jacobian += np.outer(change - self.jacobian @ step, step) / (step @ step)
        moved = values - np.linalg.lstsq(self.jacobian, miss, rcond=None)[0]
        for key, value in zip(JOINT, moved / SCALES):
            new[key] = float(np.clip(value, *BOUNDS[key])) if key in BOUNDS else float(value)
        misses = list(miss)

        # TAPS
        for name in RAILS:
            for edge in EDGES:
                slew, shift = f"t{name}_{edge}_slew", f"t{name}_{edge}_shift"
                new[slew] = params[slew] * target["tap_edge"][name, edge] / model["tap_edge"][name, edge]
                gap = target["tap"][name, edge] - model["tap"][name, edge]
                guess = shift_slope(params, name, edge, target["vdd"])
                if previous is None:
                    slope = guess
                else:
                    moved = (model["tap"][name, edge] - previous[1]["tap"][name, edge]
                             - (params[slew] - previous[0][slew]))
                    slope = self.slope(moved, 0.0, params[shift], previous[0][shift], guess)
                new[shift] = params[shift] + (gap - (new[slew] - params[slew])) / slope
                misses.append(gap)
        tap_hysteresis(new)

        self.previous = (params, model)
        self.params = new
        return float(np.max(np.abs(misses)))


# MODEL RUNS

def pulse(middle, duration, low, high):
    """A linear edge from low to high that crosses half way at middle, 20 to 80% in duration."""
    ramp = duration / 0.6
    return [(middle - ramp / 2, low), (middle + ramp / 2, high)]


def stimulus(target, vdd, vctrl, plan, points=(), probes=()):
    """REF, SEL, TC and VCTRL for plan's injections, then REF pulses like probes with SEL low, then a
    dwell at each VCTRL of points. The REF period is n_div times plan's period, the transistors' free
    period unless plan names another.

    After the steady injections, REF is placed at each of plan's placements from its steady phase,
    while SEL and TC keep theirs, as the ring times them. RESTORE steady injections follow each, so
    that the next placement meets the ring at its steady phase again.

    Each pulse rises as long before a p1 fall as its probe did. The falls are foreseen from the last
    injected edge with the transistors' figures: the steady cycles of a span hold REF's fall in the
    span, which is taken back out of their period, and each pulse moves the falls after it by its
    probe's shift.
    """
    period = plan.get("period", target["period"])
    span = plan["n_div"] * period
    shifts = [None] * plan["injections"]
    for placement in plan.get("placements", ()):
        shifts += [placement] + [None] * RESTORE
    reference, select, count, placed = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)], []
    for k, shift in enumerate(shifts):
        edge = plan["first"] + k * span
        rise = edge + (shift or 0.0)
        if shift is not None:
            placed.append(rise)
        reference += pulse(rise, target["ref_edge"], 0.0, vdd) + pulse(rise + span / 2, target["ref_edge"], vdd, 0.0)
        select += (pulse(edge - target["sel_lead"], target["sel_edge"]["rise"], 0.0, vdd)
                   + pulse(edge + target["sel_hold"], target["sel_edge"]["fall"], vdd, 0.0))
        clear = edge - target["tc_lead"]
        count += (pulse(clear, target["tc_edge"]["rise"], 0.0, vdd)
                  + pulse(clear + target["tc_width"], target["tc_edge"]["fall"], vdd, 0.0))
    last = plan["first"] + (len(shifts) - 1) * span
    stop = last + KVCO_GAP

    # REF WITH SEL LOW
    if probes:
        period *= (target["steady"] - target["reference_fall"] / (target["cycles"] - 2)) / target["period"]
        foreseen = last + target["injected_p1"] + target["recovery"] + target["reference_fall"]
        stop = last + span / 2 + (PROBE_SETTLE + PROBE_BEFORE) * period
        for probe in probes:
            rise = foreseen + period * np.ceil((stop + probe["phase"] - foreseen) / period) - probe["phase"]
            reference += (pulse(rise, target["ref_edge"], 0.0, vdd)
                          + pulse(rise + probe["width"], target["ref_edge"], vdd, 0.0))
            foreseen += probe["shift"]
            stop = rise + probe["width"] + (PROBE_SETTLE + PROBE_AFTER) * period

    control, steps = [(0.0, vctrl)], []
    for level in points:
        control += [(stop, control[-1][1]), (stop + 20e-12, level)]
        steps.append(stop)
        stop += KVCO_DWELL
    return {"ref": reference, "sel": select, "tc": count, "vctrl": control, "steps": steps + [stop], "stop": stop,
            "placed": placed}


def deck(params, vdd, sources):
    taps = " ".join(f"t{name}" for name in RAILS)
    loads = "\n".join(f"Ct{name} t{name} 0 {TAP_LOAD:.3g}" for name in RAILS)
    hold = spicebench.pwl([(0.0, vdd), (RELEASE, vdd), (RELEASE + 20e-12, 0.0)])
    return f"""biome-pulse behavioural ring against its fit
.include {MODEL}
{param_text(params)}
* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd:.9g}
Vhold ring_hold 0 {hold}
Vtc tc 0 {spicebench.pwl(sources['tc'])}
Vref ref 0 {spicebench.pwl(sources['ref'])}
Vsel sel 0 {spicebench.pwl(sources['sel'])}
Vctrl vctrl 0 {spicebench.pwl(sources['vctrl'])}

* RING, BANDS OPEN, TAPS LOADED AS IN THE RING BENCH
xr ref sel ring_hold tc vctrl 0 0 0 0 0 {taps} vdd 0 ring_model
{loads}

.options method=trap abstol=1e-10
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {sources['stop']:.9g} 0 {STEP_LIMIT:.6g} uic
wrdata DATAFILE {' '.join(COLUMNS[1:])}
quit
.endc
.end
"""


def free_run(params, vdd, vctrl, workdir, name):
    """The model alone with REF and SEL low throughout."""
    sources = {"ref": [(0.0, 0.0)], "sel": [(0.0, 0.0)], "tc": [(0.0, 0.0)], "vctrl": [(0.0, vctrl)],
               "steps": [FREE_RUN], "stop": FREE_RUN}
    Path(workdir).mkdir(parents=True, exist_ok=True)
    return spicebench.simulate(name, deck(params, vdd, sources), FREE_RUN, Path(workdir), COLUMNS[1:])


def run(params, target, vdd, vctrl, workdir, name, plan, points=(), probes=()):
    """The model alone through plan, as a table with the balance run's columns, and its sources."""
    sources = stimulus(target, vdd, vctrl, plan, points, probes)
    Path(workdir).mkdir(parents=True, exist_ok=True)
    table = spicebench.simulate(name, deck(params, vdd, sources), sources["stop"], Path(workdir), COLUMNS[1:])
    return table, sources


# COMPARISON

def compare(target, model, table, model_kvco):
    """Rows of (figure, transistors, model, miss, tolerance, unit), each miss relative for a ratio."""
    rows = [("free period", target["period"], model["period"], model["period"] / target["period"] - 1,
             PERIOD_TOLERANCE, "ratio"),
            ("KVCO", table["kvco"], model_kvco, model_kvco / table["kvco"] - 1, KVCO_TOLERANCE, "gain")]
    for name in RAILS:
        for edge in EDGES:
            label = f"ring path {name} {edge}" if name.endswith("1") else f"stage {name} {edge}"
            rows.append((label, target["stage"][name, edge], model["stage"][name, edge],
                         model["stage"][name, edge] - target["stage"][name, edge], DELAY_TOLERANCE, "delay"))
    for name in RAILS:
        for edge in EDGES:
            rows.append((f"tap t{name} {edge}", target["tap"][name, edge], model["tap"][name, edge],
                         model["tap"][name, edge] - target["tap"][name, edge], DELAY_TOLERANCE, "delay"))
    for figure, label in (("injected_p1", "injected p1 fall"), ("injected_n1", "injected n1 rise"),
                          ("skew", "stage-4 skew, n4 rise to p4 fall"),
                          ("recovery", "first cycle after an injected edge, against the rest")):
        rows.append((label, target[figure], model[figure], model[figure] - target[figure], DELAY_TOLERANCE, "delay"))
    return rows


def feedthrough_rows(target, found, fall):
    """Rows for the REF pulses with SEL low, each model pulse against the transistors' pulse at its
    place, and for REF's fall in the span; and the pulses that met the ring at another phase."""
    if len(found) != len(target["probes"]):
        raise MeasureError(f"the model's run has {len(found)} REF pulses with SEL low, the transistors' "
                           f"{len(target['probes'])}")
    rows, astray = [], []
    for k, (transistors, model) in enumerate(zip(target["probes"], found), 1):
        rows.append((f"REF pulse {k} with SEL low, rising {transistors['phase'] * 1e12:.1f} ps before p1 falls "
                     f"(model {model['phase'] * 1e12:.1f} ps), ring moved", transistors["shift"], model["shift"],
                     model["shift"] - transistors["shift"], DELAY_TOLERANCE, "delay"))
        if not abs(model["phase"] - transistors["phase"]) <= PHASE_TOLERANCE:
            astray.append(f"REF pulse {k} rose {model['phase'] * 1e12:.1f} ps before a p1 fall of the model against "
                          f"{transistors['phase'] * 1e12:.1f} ps in the transistors' run, beyond "
                          f"{PHASE_TOLERANCE * 1e12:.0f} ps")
    rows.append(("REF fall in the span, own stage-4 edges moved", target["reference_fall"], fall,
                 fall - target["reference_fall"], DELAY_TOLERANCE, "delay"))
    return rows, astray


def gain_rows(target, model):
    """The row for stage 1's gain, its crossing's move against REF's, the model's from its own run at the
    transistors' placements."""
    transistors, found = target["placements"]["stage1"]["gain"], model["placements"]["stage1"]["gain"]
    return [("stage 1 gain, injected crossing against REF", transistors, found, found - transistors, GAIN_TOLERANCE,
             "share")]


def placement_lines(target, model):
    """The injected delays at the steady phase and at each placement, transistors against model, and the
    gain of each rail's edge."""
    lines = []
    for name, label in INJECTED_EDGES:
        points = [f"steady {target['placements'][name]['steady'] * 1e12:.2f} / "
                  f"{model['placements'][name]['steady'] * 1e12:.2f}"]
        shifts = zip(target["placements"]["placements"], model["placements"]["placements"],
                     target["placements"][name]["placed"], model["placements"][name]["placed"])
        for shift, other, transistors, found in shifts:
            points.append(f"{shift * 1e12:+.2f} ({other * 1e12:+.2f}) {transistors * 1e12:.2f} / {found * 1e12:.2f}")
        lines.append(f"REF to the injected {label} against REF's placement from the steady phase, "
                     "transistors / model (ps): "
                     + ", ".join(points) + " (the model's placement in brackets, reported only)")
    for name, label in INJECTED_EDGES[1:]:
        lines.append(f"stage 1 gain, injected {label} alone against REF: transistors "
                     f"{target['placements'][name]['gain']:.3f}, model {model['placements'][name]['gain']:.3f} "
                     "(reported only)")
    return lines


def misses(rows):
    return [row for row in rows if not abs(row[3]) <= row[4]]


def format_row(row):
    label, transistors, model, miss, tolerance, unit = row
    if unit == "gain":
        return (f"{label}: transistors {transistors / 1e9:.3f} GHz/V, model {model / 1e9:.3f} GHz/V, "
                f"{miss * 100:+.2f}% (within {tolerance * 100:.0f}%)")
    if unit == "share":
        return (f"{label}: transistors {transistors:.3f}, model {model:.3f}, {miss:+.3f} "
                f"(within {tolerance:.2f})")
    if unit == "ratio":
        return (f"{label}: transistors {transistors * 1e12:.3f} ps, model {model * 1e12:.3f} ps, "
                f"{miss * 100:+.4f}% (within {tolerance * 100:.2f}%)")
    return (f"{label}: transistors {transistors * 1e12:.2f} ps, model {model * 1e12:.2f} ps, "
            f"{miss * 1e12:+.3f} ps (within {tolerance * 1e12:.1f} ps)")


# FIT AND CHECK

def fit(op_voltages, op_frequencies, balance_table, vctrl, vdd, placed):
    """First-guess model parameters, the transistor figures and the scaled tuning table.

    placed holds the times of the balance run's placed REF edges, whose cycles give stage 1's
    gain and stay out of every other figure.
    """
    steady = steady_part(balance_table, placed)
    target = figures(steady, vdd)
    target["quiet_period"] = quiet_period(balance_table, vdd)
    target["held"] = held_levels(balance_table, vdd)
    target["probes"] = probes(balance_table, vdd)
    target["reference_fall"] = reference_fall(steady, vdd)
    target["injected_edges"] = injected_durations(steady, vdd)
    target["placements"] = placements(balance_table, vdd, placed)
    table = tuning(op_voltages, op_frequencies, vctrl, target["period"])
    return first_guess(target, table), target, table


def calibrate(params, target, vdd, vctrl, workdir):
    """Parameters after the calibration runs, and a line for each run.

    A span of the transistors' length meets a ring a percent off at another phase, so a free run of
    the first guess scales every rail's slew to the transistors' period first, and each run's REF
    period follows the model's own free period in the run before. The parameters of the run that
    missed least are kept, and the speed is set last, from that run's period.
    """
    quiet = quiet_period(free_run(params, vdd, vctrl, workdir, "ring_model_fit_0"), vdd)
    scale = target["period"] / quiet
    params = dict(params, **{f"{name}_{edge}": params[f"{name}_{edge}"] * scale for name in RAILS for edge in EDGES})
    lines = [f"ring fit: free run of the first guess {(quiet / target['period'] - 1) * 100:+.3f}% off the period, "
             "rail slews scaled to it"]
    calibration = Calibration(params, target)
    plan = dict(CALIBRATION, n_div=target["cycles"], period=target["period"],
                placements=target["placements"]["placements"])
    best = None
    for attempt in range(1, FIT_RUNS + 1):
        params = calibration.params
        table, sources = run(params, target, vdd, vctrl, workdir, f"ring_model_fit_{attempt}", plan,
                             probes=target["probes"])
        model = model_figures(table, vdd, sources)
        worst = calibration.correct(model)
        period = plan["period"] = model["period"]
        lines.append(f"ring fit: calibration run {attempt} missed a delay by up to {worst * 1e12:.3f} ps and the "
                     f"period by {(period / target['period'] - 1) * 100:+.4f}%")
        if best is None or worst < best[0]:
            best = (worst, attempt, params, period)
        if worst < FIT_CONVERGED:
            break
    worst, attempt, params, period = best
    lines.append(f"ring fit: the parameters of calibration run {attempt} are kept")
    return dict(params, fref=params["fref"] * target["period"] / period), lines


def model_figures(table, vdd, sources):
    """A model run's figures, from its steady part, its REF pulses with SEL low and its placed cycles."""
    steady = steady_part(table, sources["placed"])
    model = figures(steady, vdd, 1)
    model["probes"] = probes(table, vdd)
    model["reference_fall"] = reference_fall(steady, vdd, 1)
    model["placements"] = placements(table, vdd, sources["placed"])
    return model


def check(params, target, table, vctrl, vdd, workdir):
    """Report lines of a run of the model alone, measured as the transistors were, and the rows that miss."""
    plan = {"first": CHECK_FIRST, "n_div": target["cycles"], "injections": CALIBRATION["injections"],
            "placements": target["placements"]["placements"]}
    found, sources = run(params, target, vdd, vctrl, workdir, "ring_model_check", plan, table["points"],
                         target["probes"])
    model = model_figures(found, vdd, sources)
    rails = [rail(found, name) for name in RAILS]
    low, high = band_frequencies(found["time"], rails, vdd / 2, sources["steps"], KVCO_SETTLE)
    rows = compare(target, model, table, (high - low) / (table["points"][1] - table["points"][0]))
    feedthrough, astray = feedthrough_rows(target, model["probes"], model["reference_fall"])
    rows += feedthrough + gain_rows(target, model)
    lines = [f"ring check: {format_row(row)}" for row in rows]
    lines += [f"ring check: {line}" for line in placement_lines(target, model)]
    failed = [format_row(row) for row in misses(rows)] + astray

    p1, n1 = held_levels(found, vdd)
    held = target["held"]
    lines.append(f"ring check: held at release, transistors p1 {held[0]:.3f} V n1 {held[1]:.3f} V, model p1 {p1:.3f} V "
                 f"n1 {n1:.3f} V (p1 below {HOLD_LOW * vdd:.2f} V, n1 above {HOLD_HIGH * vdd:.2f} V)")
    if p1 > HOLD_LOW * vdd or n1 < HOLD_HIGH * vdd:
        failed.append(f"HOLD did not hold stage 1 (p1 {p1:.3f} V, n1 {n1:.3f} V at release)")

    lines.append(f"ring check: free period with injection off, transistors {target['quiet_period'] * 1e12:.3f} ps, "
                 f"model {quiet_period(found, vdd) * 1e12:.3f} ps (reported only)")
    for name in RAILS:
        edges = [", ".join(f"{edge} {found['tap_edge'][name, edge] * 1e12:.2f}" for edge in EDGES)
                 for found in (target, model)]
        lines.append(f"ring check: tap t{name} 20 to 80% edges, transistors {edges[0]} ps, model {edges[1]} ps "
                     "(reported only)")
    edges = [", ".join(f"{name} {value * 1e12:.2f}" for name, value in durations.items())
             for durations in (target["injected_edges"], injected_durations(found, vdd))]
    lines.append(f"ring check: injected p1 fall and n1 rise 20 to 80%, transistors {edges[0]} ps, model {edges[1]} ps, "
                 f"the model's stage 1 slewing {params['inject_speed']:.3f} times its ring rate with the REF half on "
                 "(reported only)")
    return lines, failed


def fit_and_check(op_voltages, op_frequencies, balance_table, vctrl, vdd, workdir, placed):
    """Model parameters fitted to the balance run and corrected by short runs of the model, and the
    report of a check run of the model alone. Raises MeasureError when a figure misses its tolerance."""
    workdir = Path(workdir)
    params, target, table = fit(op_voltages, op_frequencies, balance_table, vctrl, vdd, placed)
    lines = [f"ring fit: tuning table scaled by {table['scale']:.5f}, so that the free period at VCTRL "
             f"{vctrl:.4f} V is the balance run's {target['period'] * 1e12:.3f} ps"]
    params, calibration_lines = calibrate(params, target, vdd, vctrl, workdir)
    check_lines, failed = check(params, target, table, vctrl, vdd, workdir)
    (workdir / "ring_model.param").write_text(param_text(params))
    if failed:
        raise MeasureError("ring model check failed: " + "; ".join(failed))
    return params, lines + calibration_lines + check_lines


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="behavioural ring fitted to a balance run and checked alone")
    parser.add_argument("balance", type=Path, help="balance run table with the ring fit's columns")
    parser.add_argument("--vctrl", type=float, required=True, help="the balance run's VCTRL (V)")
    parser.add_argument("--points", type=float, nargs=TABLE_POINTS, required=True, metavar="V",
                        help="VCTRL of the tuning points (V)")
    parser.add_argument("--frequencies", type=float, nargs=TABLE_POINTS, required=True, metavar="HZ",
                        help="ring frequency at each tuning point (Hz)")
    parser.add_argument("--placed", type=float, nargs="+", required=True, metavar="S",
                        help="times of the placed REF edges at v(ref) (s)")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--workdir", type=Path, required=True)
    args = parser.parse_args()
    table = read_table(args.balance, COLUMNS)
    params, lines = fit_and_check(args.points, args.frequencies, table, args.vctrl, args.vdd, args.workdir,
                                  args.placed)
    print("\n".join(lines))
    print(param_text(params), end="")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicebench.BenchError) as error:
        print(f"ring fit failed: {error}")
        sys.exit(1)
