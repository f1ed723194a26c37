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

COLUMNS = (("time", "v(ref)", "v(sel)", "v(ring_hold)") + tuple(f"v(xr.{rail})" for rail in RAILS)
           + tuple(f"v(t{rail})" for rail in RAILS))

# SPANS
# Spans count from the second injected edge, since the first meets the ring at any phase.
LEAST_SPANS = 2
LEAST_CYCLES = 4
SETTLE = 0.5e-9                  # HOLD's fall to the first free cycle measured
QUIET_CYCLES = 4

# TOLERANCES
DELAY_TOLERANCE = 0.3e-12
PERIOD_TOLERANCE = 5e-4
KVCO_TOLERANCE = 0.03
HOLD_LOW, HOLD_HIGH = 0.2, 0.8   # shares of vdd, as in the ring bench

# FIT
TABLE_POINTS = 7
LEAST_LAG = 0.5e-12              # a shorter ramp would turn faster than the run's time step
LEAST_HYSTERESIS = 0.0           # V, least sum of a tap's two shifts
FIT_RUNS = 8
FIT_CONVERGED = 0.05e-12
SLOPES = (0.5, 3.0)              # bounds on a figure's slope against its parameter, as a share of the guess
# First guesses, shares seen in the tt fit, which the calibration runs correct
SLEW_SHARE = {"rise": 0.70, "fall": 0.79}    # rail slew time over stage delay
TAP_EDGE_SHARE = 1.27                        # tap 20 to 80% edge over its slew time
REF_LAG_SHARE = 0.15                         # of the ring-path delay, added to the REF lag

# MODEL RUNS (s)
# The settling run steps at up to 2 ps, and far finer on the transistors' edges, which come
# with the ring's. The model runs at 1 ps, where its period lies within 0.02% of both.
STEP_LIMIT = 1e-12
RELEASE = 0.1e-9
# The model's runs hold one span after the first injection. The calibration runs take
# short spans, and the check run spans as long as the transistors'.
CALIBRATION = {"first": 0.6e-9, "n_div": 4, "injections": 3}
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


# FIGURES

def figures(table, vdd, least_spans=LEAST_SPANS):
    """Free period, stage, tap and injected delays, edge durations and the SEL window, in seconds.

    A stage delay runs from the rail's input crossing to its own, a tap delay from the rail's
    crossing to its tap's opposite one. Both are means over the free cycles of the spans: each
    span less its first period, which follows REF's edge, and the half period before SEL opens.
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
    return {
        "vdd": vdd,
        "period": period,
        "steady": steady,
        "recovery": first,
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
    }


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
    return params


def param_text(params):
    return "".join(f".param {PREFIX}{name}={value:.9g}\n" for name, value in params.items())


# CALIBRATION

def rail_vector(values):
    return np.array([values[name, edge] for name in RAILS for edge in EDGES])


class Calibration:
    """Parameters moved run by run until the model's figures meet the transistors'.

    A rail's delay follows its own slew time and, through the votes, those of its inputs, so
    the rails move together by Broyden's method from a unit Jacobian. A tap's 20 to 80% edge
    follows its slew time, and its delay the slew and shift together. An injected delay less
    the same rail's ring-path delay follows the REF lag. Each of these moves by the slope seen
    between the last two runs.
    """

    def __init__(self, params, target):
        self.params = dict(params)
        self.target = target
        self.jacobian = np.eye(2 * len(RAILS))
        self.previous = None

    def slope(self, now, then, value, before, guess):
        if self.previous is None or abs(value - before) <= 1e-6 * max(abs(value), abs(before)):
            return guess
        return float(np.clip((now - then) / (value - before), guess * SLOPES[0], guess * SLOPES[1]))

    def correct(self, model):
        """Moves the parameters by the misses of one run and returns the largest delay miss."""
        params, target, previous = self.params, self.target, self.previous
        new = dict(params)
        misses = []

        # RAILS
        keys = [f"{name}_{edge}" for name in RAILS for edge in EDGES]
        slews = np.array([params[key] for key in keys])
        miss = rail_vector(model["stage"]) - rail_vector(target["stage"])
        if previous is not None:
            step = slews - np.array([previous[0][key] for key in keys])
            change = rail_vector(model["stage"]) - rail_vector(previous[1]["stage"])
            if step @ step > 0:
                self.jacobian += np.outer(change - self.jacobian @ step, step) / (step @ step)
        for key, value in zip(keys, slews - np.linalg.solve(self.jacobian, miss)):
            new[key] = float(value)
        misses += list(miss)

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

        # REFERENCE PATH
        for side, figure, edge in (("p", "injected_p1", ("p1", "fall")), ("n", "injected_n1", ("n1", "rise"))):
            key = f"ref_{side}_lag"
            own = model[figure] - model["stage"][edge]
            then = previous[1][figure] - previous[1]["stage"][edge] if previous else own
            before = previous[0][key] if previous else params[key]
            slope = self.slope(own, then, params[key], before, 1.0)
            wanted = target[figure] - target["stage"][edge]
            new[key] = max(params[key] + (wanted - own) / slope, LEAST_LAG)
            misses.append(target[figure] - model[figure])

        self.previous = (params, model)
        self.params = new
        return float(np.max(np.abs(misses)))


# MODEL RUNS

def pulse(middle, duration, low, high):
    """A linear edge from low to high that crosses half way at middle, 20 to 80% in duration."""
    ramp = duration / 0.6
    return [(middle - ramp / 2, low), (middle + ramp / 2, high)]


def stimulus(target, vdd, vctrl, plan, points=()):
    """REF, SEL and VCTRL for plan's injections, then a dwell at each VCTRL of points."""
    span = plan["n_div"] * target["period"]
    reference, select = [(0.0, 0.0)], [(0.0, 0.0)]
    for k in range(plan["injections"]):
        edge = plan["first"] + k * span
        reference += pulse(edge, target["ref_edge"], 0.0, vdd) + pulse(edge + span / 2, target["ref_edge"], vdd, 0.0)
        select += (pulse(edge - target["sel_lead"], target["sel_edge"]["rise"], 0.0, vdd)
                   + pulse(edge + target["sel_hold"], target["sel_edge"]["fall"], vdd, 0.0))
    stop = plan["first"] + (plan["injections"] - 1) * span + KVCO_GAP
    control, steps = [(0.0, vctrl)], []
    for level in points:
        control += [(stop, control[-1][1]), (stop + 20e-12, level)]
        steps.append(stop)
        stop += KVCO_DWELL
    return {"ref": reference, "sel": select, "vctrl": control, "steps": steps + [stop], "stop": stop}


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
Vref ref 0 {spicebench.pwl(sources['ref'])}
Vsel sel 0 {spicebench.pwl(sources['sel'])}
Vctrl vctrl 0 {spicebench.pwl(sources['vctrl'])}

* RING, BANDS OPEN, TAPS LOADED AS IN THE RING BENCH
xr ref sel ring_hold vctrl 0 0 0 0 0 {taps} vdd 0 ring_model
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


def run(params, target, vdd, vctrl, workdir, name, plan, points=()):
    """The model alone through plan, as a table with the balance run's columns, and its sources."""
    sources = stimulus(target, vdd, vctrl, plan, points)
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
    for figure, label in (("injected_p1", "injected p1 fall"), ("injected_n1", "injected n1 rise")):
        rows.append((label, target[figure], model[figure], model[figure] - target[figure], DELAY_TOLERANCE, "delay"))
    return rows


def misses(rows):
    return [row for row in rows if not abs(row[3]) <= row[4]]


def format_row(row):
    label, transistors, model, miss, tolerance, unit = row
    if unit == "gain":
        return (f"{label}: transistors {transistors / 1e9:.3f} GHz/V, model {model / 1e9:.3f} GHz/V, "
                f"{miss * 100:+.2f}% (within {tolerance * 100:.0f}%)")
    if unit == "ratio":
        return (f"{label}: transistors {transistors * 1e12:.3f} ps, model {model * 1e12:.3f} ps, "
                f"{miss * 100:+.4f}% (within {tolerance * 100:.2f}%)")
    return (f"{label}: transistors {transistors * 1e12:.2f} ps, model {model * 1e12:.2f} ps, "
            f"{miss * 1e12:+.3f} ps (within {tolerance * 1e12:.1f} ps)")


# FIT AND CHECK

def fit(op_voltages, op_frequencies, balance_table, vctrl, vdd):
    """First-guess model parameters, the transistor figures and the scaled tuning table."""
    target = figures(balance_table, vdd)
    target["quiet_period"] = quiet_period(balance_table, vdd)
    target["held"] = held_levels(balance_table, vdd)
    table = tuning(op_voltages, op_frequencies, vctrl, target["period"])
    return first_guess(target, table), target, table


def calibrate(params, target, vdd, vctrl, workdir):
    """Parameters after the calibration runs, and a line for each run.

    The speed is set last, from the last run's period with its spans lengthened to the
    transistors' count, since the cycle after an injected edge is shorter than the rest.
    """
    calibration = Calibration(params, target)
    lines = []
    for attempt in range(1, FIT_RUNS + 1):
        params = calibration.params
        table, _ = run(params, target, vdd, vctrl, workdir, f"ring_model_fit_{attempt}", CALIBRATION)
        model = figures(table, vdd, 1)
        worst = calibration.correct(model)
        period = model["steady"] + model["recovery"] / (target["cycles"] - 1)
        lines.append(f"ring fit: calibration run {attempt} missed a delay by up to {worst * 1e12:.3f} ps and the "
                     f"period by {(period / target['period'] - 1) * 100:+.4f}%")
        if worst < FIT_CONVERGED:
            break
    return dict(params, fref=params["fref"] * target["period"] / period), lines


def check(params, target, table, vctrl, vdd, workdir):
    """Report lines of a run of the model alone, measured as the transistors were, and the rows that miss."""
    plan = {"first": CHECK_FIRST, "n_div": target["cycles"], "injections": 3}
    found, sources = run(params, target, vdd, vctrl, workdir, "ring_model_check", plan, table["points"])
    model = figures(found, vdd, 1)
    rails = [rail(found, name) for name in RAILS]
    low, high = band_frequencies(found["time"], rails, vdd / 2, sources["steps"], KVCO_SETTLE)
    rows = compare(target, model, table, (high - low) / (table["points"][1] - table["points"][0]))
    lines = [f"ring check: {format_row(row)}" for row in rows]
    failed = [format_row(row) for row in misses(rows)]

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
    return lines, failed


def fit_and_check(op_voltages, op_frequencies, balance_table, vctrl, vdd, workdir):
    """Model parameters fitted to the balance run and corrected by short runs of the model, and the
    report of a check run of the model alone. Raises MeasureError when a figure misses its tolerance."""
    workdir = Path(workdir)
    params, target, table = fit(op_voltages, op_frequencies, balance_table, vctrl, vdd)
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
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--workdir", type=Path, required=True)
    args = parser.parse_args()
    table = read_table(args.balance, COLUMNS)
    params, lines = fit_and_check(args.points, args.frequencies, table, args.vctrl, args.vdd, args.workdir)
    print("\n".join(lines))
    print(param_text(params), end="")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spicebench.BenchError) as error:
        print(f"ring fit failed: {error}")
        sys.exit(1)
