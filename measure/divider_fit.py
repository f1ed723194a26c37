import math
import sys
from pathlib import Path

import numpy as np

from .divider import POWER_UP_CYCLES, spans
from .edges import MeasureError, check_columns, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicebench  # noqa: E402

MODEL = ROOT / "spice" / "divider_model.spice"
COLUMNS = ("time", "v(tn3)", "v(tc)", "v(fb)", "v(ring_hold)")
EDGES = {"tc_rise": ("v(tc)", "rise"), "tc_fall": ("v(tc)", "fall"),
         "fb_rise": ("v(fb)", "rise"), "fb_fall": ("v(fb)", "fall")}
LABELS = {"tc_rise": "TC rise", "tc_fall": "TC fall", "fb_rise": "FB rise", "fb_fall": "FB fall"}
PREFIX = "divider_"
N_DIV = 16
LEAST_SPANS = 3
REACH = 2                   # clock periods beyond the first and last FB rise searched for edges

# MODEL LIMITS
# The model decodes cycles 1 - START to START - 2 of its count without wrapping at any N
# from 10. A 30 to 70% edge is SHAPE tanh widths. An edge must cross LEAST_LEAD widths
# after its clock crossing, and the latch, fully on six widths after it, must settle in
# LATCH_SETTLE within the phase.
START = 5
CYCLES = range(1 - START, START - 1)
SHAPE = 2 * math.atanh(0.4)
LEAST_LEAD = 2.0
LATCH_SETTLE = 15e-12

# CHECK RUN
RATIOS = (16, 10, 11, 17, 18)
PERIOD = 250e-12
RAMP = 0.3e-9
RELEASE = 0.5e-9
# The model's first FB rise follows the clock's rising crossing number START + 1.
CHECK_SPANS = 2
CHECK_CYCLES = START + 3 + CHECK_SPANS * max(RATIOS)
STEP_LIMIT = 2e-12
TOLERANCE = 0.3e-12
REST_LOW = 0.1              # share of vdd that FB and TC stay below while the clock rests


# EDGES

def release_time(table, vdd):
    time, hold = table["time"], table["v(ring_hold)"]
    falls = crossings(time, hold, vdd / 2, "fall")
    if not falls.size:
        raise MeasureError("RING_HOLD never falls, so the ring never ran")
    rises = crossings(time, hold, vdd / 2, "rise")
    if np.any(rises > falls[0]):
        raise MeasureError(f"RING_HOLD rises again at {rises[rises > falls[0]][0] * 1e9:.3f} ns")
    return float(falls[0])


def transitions(time, value, vdd, direction, middles):
    """30 to 70% time of each edge through the given vdd/2 crossings."""
    low = crossings(time, value, 0.3 * vdd, direction)
    high = crossings(time, value, 0.7 * vdd, direction)
    first, last = (low, high) if direction == "rise" else (high, low)
    result = []
    for middle in middles:
        before, after = first[first <= middle], last[last >= middle]
        if not before.size or not after.size:
            raise MeasureError(f"the edge through {middle * 1e9:.4f} ns does not reach 30 and 70% of vdd")
        result.append(after[0] - before[-1])
    return np.asarray(result)


def measure(table, vdd, n_div, least=LEAST_SPANS):
    """Each edge of FB and TC against the clock crossing it follows, over the whole spans of FB.

    An edge follows the last clock crossing before it, and its offset counts clock crossings
    from the one that the nearest FB rise follows. A span runs from one FB rise to the next
    and must hold n_div rising clock crossings. Clock edges in the first POWER_UP_CYCLES
    cycles after RING_HOLD falls are left out.
    """
    check_columns(table, COLUMNS)
    time = table["time"]
    clock = table["v(tn3)"]

    # CLOCK
    release = release_time(table, vdd)
    rises = crossings(time, clock, vdd / 2, "rise")
    falls = crossings(time, clock, vdd / 2, "fall")
    rises, falls = rises[rises > release], falls[falls > release]
    if rises.size <= POWER_UP_CYCLES + 1:
        raise MeasureError(f"{rises.size} rising clock crossings after RING_HOLD fell, so the ring did not run")
    begin = float(rises[POWER_UP_CYCLES])
    merged = np.concatenate([rises, falls])
    order = np.argsort(merged, kind="stable")
    edges = merged[order]
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])[order]
    period = float(np.median(np.diff(rises[rises >= begin])))

    # SPANS
    fb = crossings(time, table["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > begin]
    found = spans(rises, fb)
    if len(found) < least:
        raise MeasureError(f"{len(found)} whole spans of FB after power-up, fewer than {least}")
    wrong = [count for _, _, count in found if count != n_div]
    if wrong:
        raise MeasureError(f"spans of {', '.join(map(str, wrong))} clock cycles, not {n_div}")
    anchors = np.searchsorted(edges, fb) - 1

    # FB AND TC
    result = {"spans": [count for _, _, count in found], "period": period}
    for name, (column, direction) in EDGES.items():
        value = table[column]
        middles = crossings(time, value, vdd / 2, direction)
        middles = middles[(middles > max(begin, fb[0] - REACH * period)) & (middles < fb[-1] + REACH * period)]
        if middles.size < least:
            raise MeasureError(f"{LABELS[name]} seen {middles.size} times over the spans, fewer than {least}")
        follows = np.searchsorted(edges, middles) - 1
        nearest = np.abs(middles[:, None] - fb[None, :]).argmin(axis=1)
        offsets = follows - anchors[nearest]
        places = sorted(set(zip(offsets.tolist(), rising[follows].tolist())))
        if len(places) != 1:
            raise MeasureError(f"{LABELS[name]} follows different clock crossings: "
                               + ", ".join(f"{'rising' if up else 'falling'} at offset {offset:+d}"
                                           for offset, up in places))
        result[name] = {"offset": places[0][0], "rising": places[0][1], "delays": middles - edges[follows],
                        "times": transitions(time, value, vdd, direction, middles)}

    # CLOCK FIGURES
    result["clock_rise"] = float(np.median(transitions(time, clock, vdd, "rise", rises[rises >= begin])))
    result["clock_fall"] = float(np.median(transitions(time, clock, vdd, "fall", falls[falls >= begin])))
    high = [fall - rise for rise, fall in zip(rises, falls[falls > rises[0]]) if rise >= begin]
    low = [rise - fall for fall, rise in zip(falls, rises[rises > falls[0]]) if fall >= begin]
    result["phases"] = {1: min(high), 0: min(low)}
    result["rest"] = float(np.interp(release, time, clock))
    return result


# FIT

def place(first, offset):
    """Clock (1 rising, 0 falling) and cycle of the crossing offset from the one FB's rise follows.

    first is 0 when FB's rise follows a rising crossing and 1 when it follows a falling one.
    """
    position = first + offset
    return (1 if position % 2 == 0 else 0), position // 2


def fit(table, vdd, n_div=N_DIV):
    """Model parameters, measured figures and the .param text from a transistor run of the divider."""
    found = measure(table, vdd, n_div)
    first = 0 if found["fb_rise"]["rising"] else 1
    params = {"vdd": vdd}
    figures = {"spans": len(found["spans"]), "period": found["period"], "clock_rise": found["clock_rise"],
               "clock_fall": found["clock_fall"], "rest": found["rest"]}
    for name in EDGES:
        edge = found[name]
        label = LABELS[name]
        clock, cycle = place(first, edge["offset"])
        if cycle not in CYCLES:
            raise MeasureError(f"{label} follows a crossing of cycle {cycle}, outside the model's cycles "
                               f"{CYCLES[0]} to {CYCLES[-1]}")
        delay = float(np.median(edge["delays"]))
        time = float(np.median(edge["times"]))
        width = time / SHAPE
        if delay < LEAST_LEAD * width:
            raise MeasureError(f"{label} crosses {delay * 1e12:.2f} ps after its clock crossing, within "
                               f"{LEAST_LEAD:g} tanh widths of its {time * 1e12:.2f} ps edge, so the model's edge "
                               "would start before the clock")
        room = found["phases"][clock]
        if delay + 6 * width + LATCH_SETTLE > room:
            raise MeasureError(f"{label} crosses {delay * 1e12:.2f} ps after its clock crossing with a "
                               f"{time * 1e12:.2f} ps edge, too late for the model's latch to settle within the "
                               f"shortest {'high' if clock else 'low'} phase of {room * 1e12:.2f} ps")
        params |= {f"{name}_clock": clock, f"{name}_cycle": cycle, f"{name}_delay": delay, f"{name}_time": time}
        figures[name] = {"clock": clock, "cycle": cycle, "delay": delay, "spread": float(np.ptp(edge["delays"])),
                         "count": int(edge["delays"].size), "time": time}
    for output in ("tc", "fb"):
        if found[f"{output}_rise"]["offset"] == found[f"{output}_fall"]["offset"]:
            raise MeasureError(f"{output.upper()} rises and falls after the same clock crossing, which the model "
                               "can't show")
    return params, figures, param_text(params)


def param_text(params):
    """.param lines that set the model's parameters, for a deck that includes the model before them."""
    return "".join(f".param {PREFIX}{name}={value:.9g}\n" for name, value in params.items())


def instance(name, nets):
    return f"{name} {' '.join(nets)} divider_model"


def load_table(path):
    return read_table(path, COLUMNS)


def report(figures):
    lines = []
    for edge in EDGES:
        found = figures[edge]
        lines.append(f"divider fit: {LABELS[edge]} {found['delay'] * 1e12:.2f} ps after the "
                     f"{'rising' if found['clock'] else 'falling'} clock crossing of cycle {found['cycle']} "
                     f"(median of {found['count']}, spread {found['spread'] * 1e12:.2f} ps), 30 to 70% in "
                     f"{found['time'] * 1e12:.2f} ps")
    lines.append(f"divider fit: {figures['spans']} spans of {N_DIV}, clock 30 to 70% in "
                 f"{figures['clock_rise'] * 1e12:.2f} ps rising and {figures['clock_fall'] * 1e12:.2f} ps falling")
    return lines


# CHECK RUN

def clock_pwl(vdd, rest_high, rise_time, fall_time, count):
    """count cycles of PERIOD from RELEASE, at one rail before, with linear edges of the given 30 to 70% times."""
    ramps = {True: rise_time / 0.4, False: fall_time / 0.4}
    level = vdd if rest_high else 0.0
    points = [(0.0, level)]
    up = not rest_high
    for k in range(2 * count):
        middle = RELEASE + (k + 1) * PERIOD / 2
        points += [(middle - ramps[up] / 2, level), (middle + ramps[up] / 2, vdd - level)]
        level, up = vdd - level, not up
    return spicebench.pwl(points)


def saved_vectors():
    return ["v(clk)", "v(ring_hold)"] + [f"v({net}{n})" for n in RATIOS for net in ("fb", "tc")]


def check_deck(params, figures, vdd, stop):
    codes, parts = [], []
    for n in RATIOS:
        codes += [f"Vndiv{n}_{bit} ndiv{n}_{bit} 0 {vdd if (n >> bit) & 1 else 0}" for bit in range(5)]
        nets = ["clk"] + [f"ndiv{n}_{bit}" for bit in range(5)] + [f"fb{n}", f"tc{n}", "vdd", "0"]
        parts.append(instance(f"xdiv{n}", nets))
    saved = " ".join(saved_vectors())
    clock = clock_pwl(vdd, figures["rest"] > vdd / 2, figures["clock_rise"], figures["clock_fall"], CHECK_CYCLES)
    hold = spicebench.pwl([(0.0, vdd), (RELEASE - 20e-12, vdd), (RELEASE, 0.0)])
    return f"""biome-pulse behavioural divider against its fit
.include {MODEL}
{param_text(params)}
* SUPPLY, HOLD AND CLOCK
Vdd vdd 0 {spicebench.pwl([(0.0, 0.0), (RAMP, vdd)])}
Vhold ring_hold 0 {hold}
Vclk clk 0 {clock}

* CODES
{chr(10).join(codes)}

* ONE MODEL A RATIO
{chr(10).join(parts)}

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.9g} 0 {STEP_LIMIT:.6g} uic
wrdata DATAFILE {saved}
quit
.endc
.end
"""


def compare(found, params, label):
    """A summary of one measured run against the fitted parameters, and every miss."""
    first = 0 if found["fb_rise"]["rising"] else 1
    parts, misses = [], []
    for edge in EDGES:
        clock, cycle = place(first, found[edge]["offset"])
        fitted = (params[f"{edge}_clock"], params[f"{edge}_cycle"])
        if (clock, cycle) != fitted:
            misses.append(f"{label}: {LABELS[edge]} follows the {'rising' if clock else 'falling'} crossing of "
                          f"cycle {cycle}, not the {'rising' if fitted[0] else 'falling'} one of cycle {fitted[1]}")
        errors = found[edge]["delays"] - params[f"{edge}_delay"]
        worst = float(errors[np.argmax(np.abs(errors))])
        if abs(worst) > TOLERANCE:
            misses.append(f"{label}: {LABELS[edge]} misses its fitted delay by {worst * 1e12:+.3f} ps")
        parts.append(f"{LABELS[edge]} {np.median(found[edge]['delays']) * 1e12:.2f} ps ({worst * 1e12:+.3f})")
    return f"{len(found['spans'])} spans of {found['spans'][0]}, " + ", ".join(parts), misses


def check(params, figures, vdd, workdir, name="divider_model_check"):
    """The model alone at every ratio of RATIOS, measured as the transistors were. Returns report lines."""
    stop = RELEASE + (CHECK_CYCLES + 0.5) * PERIOD
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    table = spicebench.simulate(name, check_deck(params, figures, vdd, stop), stop, workdir, saved_vectors())
    time = table["time"]
    resting = time < RELEASE
    lines, misses = [], []
    for n in RATIOS:
        label = f"N = {n}"
        for net in ("fb", "tc"):
            highest = float(np.max(table[f"v({net}{n})"][resting]))
            if highest > REST_LOW * vdd:
                misses.append(f"{label}: {net.upper()} reaches {highest:.3f} V while the clock rests")
        run = {"time": time, "v(tn3)": table["v(clk)"], "v(tc)": table[f"v(tc{n})"], "v(fb)": table[f"v(fb{n})"],
               "v(ring_hold)": table["v(ring_hold)"]}
        try:
            found = measure(run, vdd, n, CHECK_SPANS)
        except MeasureError as error:
            raise MeasureError(f"divider model at {label}: {error}") from None
        summary, missed = compare(found, params, label)
        lines.append(f"divider model at {label}: {summary}")
        misses += missed
    if misses:
        raise MeasureError("divider model check failed: " + "; ".join(misses))
    return lines


def fit_and_check(balance_table, vdd, workdir):
    """Model parameters fitted to the balance run, and report lines, once the model alone has met the fit."""
    params, figures, _ = fit(balance_table, vdd)
    return params, report(figures) + check(params, figures, vdd, workdir)
