import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .edges import MeasureError, check_columns, crossings, read_table

COLUMNS = ("time", "ref", "sel", "inj_en", "cp_mode", "p1", "stb", "pb", "early", "vc1", "vctrl", "ivdd", "lock",
           "g0", "g1")
FIGURES = ("lock_cycles", "injected_cycles", "hold_error_ps", "count_errors", "sign_errors", "power_mw")
SETTLED_CYCLES = 16                 # injected cycles needed past the lock cycle, settling run
JUDGED_ERROR_PS = 1.0
LEAST_SHARE = 0.5                   # of a full pulse's step, the right way, for a right decision
PULSE_TAIL = 30e-12                 # C1 read this long after PB falls, once the pump has turned off
STROBE_REACH = 1e-9                 # longest STB rise to PB rise taken as one decision
SETTLED = (0.1, 0.9)                # EARLY settled at these shares of vdd
STEP_WINDOW = 50e-12
POWER_CYCLES = 8
LOCK_ERROR_PS = 5.0                 # lock_hold limit, drawn as the plot's band


@dataclass(frozen=True)
class Pump:
    """Tracking currents at the corner and the C1 that they charge."""
    high: float                     # A, CP_GAIN 10 and 11
    low: float                      # A, CP_GAIN 01
    c1: float                       # F

    def current(self, gain):
        return self.high if gain == "high" else self.low


# INPUT

def check_table(table):
    check_columns(table, COLUMNS)


def high_at(table, name, times, vdd):
    return np.interp(times, table["time"], table[name]) > vdd / 2


def high_throughout(table, name, start, end, vdd):
    time = table["time"]
    inside = table[name][(time > start) & (time < end)]
    return bool(np.all(np.concatenate((inside, np.interp([start, end], time, table[name]))) > vdd / 2))


def stepped_edge(rises, step_time):
    near = np.nonzero(np.abs(rises - step_time) <= STEP_WINDOW)[0]
    if near.size == 0:
        raise MeasureError(f"no rising edge of ref within {STEP_WINDOW * 1e12:.0f} ps of the stepped edge at "
                           f"{step_time * 1e9:.4f} ns")
    if near.size > 1:
        raise MeasureError(f"ref rises {near.size} times within {STEP_WINDOW * 1e12:.0f} ps of the stepped edge at "
                           f"{step_time * 1e9:.4f} ns")
    return int(near[0])


# INJECTED CYCLES

def injected_errors(falls, injected, n_div):
    """Index of each injected p1 fall, the error of the span ending there (s) and each span's ring cycles."""
    index = np.nonzero(injected)[0]
    errors = np.full(index.size, np.nan)
    for k in range(1, index.size):
        intervals = np.diff(falls[index[k - 1]:index[k] + 1])
        if intervals.size > 1:
            errors[k] = intervals.sum() - n_div * intervals[:-1].mean()
    return index, errors, np.diff(index)


def sel_openings(table, vdd):
    """Reference cycles with injection on in which SEL did not open exactly once."""
    time = table["time"]
    bounds = crossings(time, table["ref"], vdd / 2, "fall")
    openings = crossings(time, table["sel"], vdd / 2, "rise")
    errors = cycles = 0
    for start, end in zip(bounds[:-1], bounds[1:]):
        if high_throughout(table, "inj_en", start, end, vdd):
            cycles += 1
            errors += int(np.sum((openings > start) & (openings <= end)) != 1)
    return errors, cycles


# LOCK

def find_lock(table, vdd, cycle_of):
    """Time and reference cycle of LOCK's last rise with injection on, and the reason when it is no lock."""
    time = table["time"]
    rises = crossings(time, table["lock"], vdd / 2, "rise")
    falls = crossings(time, table["lock"], vdd / 2, "fall")
    rises = rises[high_at(table, "inj_en", rises, vdd)]
    if not rises.size:
        return None, None, "LOCK never rises with injection on"
    rise = rises[-1]
    if np.any(falls > rise):
        return None, None, f"LOCK falls after its last rise with injection on ({rise * 1e9:.3f} ns)"
    cycle = int(cycle_of(rise))
    if cycle < 1:
        return None, None, f"LOCK rises last at {rise * 1e9:.3f} ns, before the stepped reference edge"
    return rise, cycle, None


def lock_held(table, vdd, step_time, settled=SETTLED_CYCLES):
    """Whether LOCK has risen with injection on after the step and held since, for settled
    reference edges with injection on. Reads only time, ref, inj_en and lock."""
    check_columns(table, ("time", "ref", "inj_en", "lock"))
    time = table["time"]
    rises = crossings(time, table["lock"], vdd / 2, "rise")
    rises = rises[(rises > step_time) & high_at(table, "inj_en", rises, vdd)]
    if not rises.size:
        return False
    if np.any(crossings(time, table["lock"], vdd / 2, "fall") > rises[-1]):
        return False
    edges = crossings(time, table["ref"], vdd / 2, "rise")
    edges = edges[edges > rises[-1]]
    return int(np.sum(high_at(table, "inj_en", edges, vdd))) >= settled


# TRACKING DECISIONS

def tracking_pulses(table, vdd):
    """Pump pulses in tracking with a gain, as (start, end, gain), and whether a pulse runs past the end."""
    time = table["time"]
    starts = crossings(time, table["pb"], vdd / 2, "rise")
    ends = crossings(time, table["pb"], vdd / 2, "fall")
    high = high_at(table, "g1", starts, vdd)
    low = high_at(table, "g0", starts, vdd) & ~high
    keep = high_at(table, "cp_mode", starts, vdd) & (high | low)
    pulses, cut = [], False
    for start, gain in zip(starts[keep], np.where(high, "high", "low")[keep]):
        end = ends[ends > start]
        if not end.size:
            cut = True
            continue
        pulses.append((float(start), float(end[0]), str(gain)))
    return pulses, cut


def early_timing(table, vdd, start, end):
    """The strobe before the pulse from start to end, EARLY's level at the pulse's end, and the
    time at which EARLY settled there.

    The settling time is None where EARLY held its level from the strobe on, and infinite where
    EARLY had not settled by the pulse's end. The strobe is None where none rose shortly before.
    """
    time, early = table["time"], table["early"]
    strobes = crossings(time, table["stb"], vdd / 2, "rise")
    strobes = strobes[(strobes <= start) & (strobes > start - STROBE_REACH)]
    final = float(np.interp(end, time, early))
    level = final > vdd / 2
    if not strobes.size:
        return None, level, None
    strobe = float(strobes[-1])

    moved = any(np.any((found > strobe) & (found <= end))
                for found in (crossings(time, early, vdd / 2, direction) for direction in ("rise", "fall")))
    if not moved:
        return strobe, level, None
    share = SETTLED[1] if level else SETTLED[0]
    if (final < share * vdd) if level else (final > share * vdd):
        return strobe, level, np.inf
    settles = crossings(time, early, share * vdd, "rise" if level else "fall")
    settles = settles[(settles > strobe) & (settles <= end)]
    return strobe, level, float(settles[-1])


def sign_decisions(table, vdd, rises, edges, errors, pump):
    """Every tracking pulse judged against its own injected cycle's error.

    A decision is right when its pulse moves C1 the way that shortens the error by at least
    LEAST_SHARE of a full pulse's step at its gain, the step being the gain's current over the
    median pulse width at that gain, into C1.
    """
    time, vc1 = table["time"], table["vc1"]
    pulses, cut = tracking_pulses(table, vdd)
    widths = {}
    for gain in ("high", "low"):
        found = [end - start for start, end, name in pulses if name == gain]
        if found:
            widths[gain] = float(np.median(found))
    steps = {gain: pump.current(gain) * width / pump.c1 for gain, width in widths.items()} if pump else {}

    decisions = []
    for start, end, gain in pulses:
        strobe, early, settled = early_timing(table, vdd, start, end)
        change = float(np.interp(end + PULSE_TAIL, time, vc1) - np.interp(start, time, vc1))
        decision = {"start": start, "width": end - start, "gain": gain, "early": early, "strobe": strobe,
                    "settled": settled, "error": None, "change": change, "right": None}

        # own injected cycle
        k = np.searchsorted(rises, start) - 1
        if k >= 0:
            limit = rises[k + 1] if k + 1 < rises.size else np.inf
            own = np.nonzero((edges > rises[k]) & (edges < limit))[0]
            if own.size and np.isfinite(errors[own[0]]):
                decision["error"] = float(errors[own[0]])

        # A longer injected cycle calls for C1 to fall.
        error = decision["error"]
        if pump and error is not None and abs(error) > JUDGED_ERROR_PS * 1e-12:
            moved = -np.sign(error) * decision["change"]
            decision["right"] = bool(moved >= LEAST_SHARE * steps[gain])
        decisions.append(decision)

    judged = [d for d in decisions if d["right"] is not None]
    return {
        "decisions": decisions,
        "judged": len(judged),
        "wrong": sum(not d["right"] for d in judged),
        "judged_up": sum(d["error"] < 0 for d in judged),
        "judged_down": sum(d["error"] > 0 for d in judged),
        "reversed": len({d["early"] for d in decisions}) == 2,
        "widths": widths,
        "steps": steps,
        "cut": cut,
    }


# SUPPLY POWER

def supply_power(table, rises, vdd, cycles=POWER_CYCLES):
    start, end = rises[-cycles - 1], rises[-1]
    time = table["time"]
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    current = np.interp(points, time, table["ivdd"])
    charge = np.sum(np.diff(points) * (current[1:] + current[:-1]) / 2)
    return vdd * charge / (end - start) * 1e3


# FIGURES

def analyse_table(table, vdd, n_div, cycles, step_time, pump, power_cycles=POWER_CYCLES, settled=SETTLED_CYCLES):
    """Figures of one run. Lock needs settled injected cycles after LOCK's last rise, and the hold
    error is the largest injected-cycle error over them."""
    check_table(table)
    time = table["time"]
    rises = crossings(time, table["ref"], vdd / 2, "rise")
    falls = crossings(time, table["p1"], vdd / 2, "fall")
    if rises.size == 0:
        raise MeasureError("the reference (ref) never rises")
    if falls.size < 2:
        raise MeasureError("the ring (p1) falls fewer than twice")
    step = stepped_edge(rises, step_time)
    if rises.size - step < cycles:
        raise MeasureError(f"{rises.size - step} reference edges from the stepped one in a run of {cycles} "
                           "cycles, so the run ended early")

    def cycle_of(times):
        return np.searchsorted(rises, times, side="right") - step

    flags = []
    injected = high_at(table, "sel", falls, vdd) & high_at(table, "inj_en", falls, vdd)
    index, errors, spans = injected_errors(falls, injected, n_div)
    edges = falls[index]
    edge_cycles = cycle_of(edges)
    errors_ps = errors * 1e12

    # lock and hold
    lock_time, lock, reason = find_lock(table, vdd, cycle_of)
    after = edge_cycles > lock if lock_time is not None else np.zeros(edges.size, bool)
    if reason is None and np.sum(after) < settled:
        reason = f"LOCK rises last in cycle {lock} with {np.sum(after)} injected cycles after it"
    locked = reason is None
    hold_error_ps = None
    if not locked:
        flags += ["no lock", reason]
    elif np.all(np.isfinite(errors_ps[after])):
        hold_error_ps = float(np.max(np.abs(errors_ps[after])))
    else:
        reason = "an injected cycle after lock holds no free cycle to compare"
        flags.append(f"{reason}, so there is no hold error")

    # count errors
    span_errors = int(np.sum(spans != n_div))
    sel_count, sel_cycles = sel_openings(table, vdd)
    count_errors = span_errors + sel_count if spans.size or sel_cycles else None

    # sign errors
    signs = sign_decisions(table, vdd, rises, edges, errors, pump)
    if pump is None:
        flags.append("no pump currents were given, so no decision is judged")
    if signs["cut"]:
        flags.append("the last tracking pulse runs past the end of the run and is not judged")
    sign_errors = signs["wrong"]
    if not (signs["judged_up"] and signs["judged_down"]):
        sign_errors = None
        if signs["judged"]:
            flags.append(f"every one of the {signs['judged']} judged decisions called for C1 to "
                         f"{'rise' if signs['judged_up'] else 'fall'}, so there is no sign figure")

    # power
    power_mw = None
    if rises.size < power_cycles + 1:
        flags.append(f"fewer than {power_cycles} reference cycles for the power figure")
    elif not high_throughout(table, "inj_en", rises[-power_cycles - 1], rises[-1], vdd):
        flags.append(f"injection is off within the last {power_cycles} reference cycles, so no power figure")
    else:
        power_mw = supply_power(table, rises, vdd, power_cycles)

    finite = np.isfinite(errors_ps)
    return {
        "lock_cycles": lock if locked else cycles + 1,
        "injected_cycles": int(np.sum(after)) if locked else 0,
        "hold_error_ps": hold_error_ps,
        "hold_reason": reason,
        "count_errors": count_errors,
        "span_errors": span_errors,
        "sel_errors": sel_count,
        "sign_errors": sign_errors,
        "sign_wrong": signs["wrong"],
        "decisions": signs["judged"],
        "judged_up": signs["judged_up"],
        "judged_down": signs["judged_down"],
        "tracking_decisions": len(signs["decisions"]),
        "pulses": signs["decisions"],
        "reversed": signs["reversed"],
        "widths": signs["widths"],
        "steps": signs["steps"],
        "power_mw": power_mw,
        "locked": locked,
        "lock_time": lock_time if locked else None,
        "flags": flags,
        "errors": list(zip(edge_cycles[finite].tolist(), errors_ps[finite].tolist())),
        "reference_times": rises[step:],
    }


def read_run(path, vdd, n_div, cycles, step_time, pump=None, settled=SETTLED_CYCLES):
    table = read_table(path, COLUMNS)
    try:
        return table, analyse_table(table, vdd, n_div, cycles, step_time, pump, settled=settled)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def analyse(path, vdd, n_div, cycles, step_time, pump, settled=SETTLED_CYCLES):
    return read_run(path, vdd, n_div, cycles, step_time, pump, settled)[1]


# RUNS TOGETHER

def combine(results):
    """Count, sign and power figures of several runs, each result by its run's name.

    The count and power are the worse of the runs. The sign figure is the sum of wrong decisions,
    given only when every run reversed its decisions and decisions of both signs were judged.
    """
    notes = []
    counts = [result["count_errors"] for result in results.values()]
    powers = [result["power_mw"] for result in results.values()]
    figures = {"count_errors": None if None in counts else max(counts),
               "power_mw": None if None in powers else max(powers)}

    sign_errors = sum(result["sign_wrong"] for result in results.values())
    for name, result in results.items():
        if not result["reversed"]:
            notes.append(f"{name} never reversed its decisions, so there is no sign figure")
            sign_errors = None
    up = sum(result["judged_up"] for result in results.values())
    down = sum(result["judged_down"] for result in results.values())
    if not (up and down):
        notes.append(f"the runs judged {up} decisions calling for C1 to rise and {down} calling for it to fall, "
                     "so there is no sign figure")
        sign_errors = None
    figures["sign_errors"] = sign_errors
    return figures, notes


def worst_hold(results):
    """The largest hold error of several runs, each result by its run's name, and that run's name.

    A run with no hold error of its own leaves the figure out, (None, None), since the check
    that it stands for cannot run.
    """
    holds = {name: result["hold_error_ps"] for name, result in results.items()}
    for name, value in holds.items():
        if value is not None and not (np.isfinite(value) and value >= 0):
            raise MeasureError(f"{name} gives a hold error of {value}, not a size in ps")
    if not holds or None in holds.values():
        return None, None
    name = max(holds, key=holds.get)
    return holds[name], name


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop",
                                     description="Lock, count, sign and power figures of a closed-loop run.")
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--n", type=int, required=True, dest="n_div")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles simulated from the stepped edge")
    parser.add_argument("--step-time", type=float, required=True, dest="step_time",
                        help="time of the stepped reference edge at ref (s)")
    parser.add_argument("--pump-high", type=float, required=True, dest="high", help="tracking current at high gain (A)")
    parser.add_argument("--pump-low", type=float, required=True, dest="low", help="tracking current at low gain (A)")
    parser.add_argument("--c1", type=float, required=True, help="C1 at the corner (F)")
    parser.add_argument("--after-lock", type=int, default=SETTLED_CYCLES, dest="settled",
                        help="injected cycles that lock needs after LOCK's last rise")
    parser.add_argument("--figures", default=",".join(FIGURES), help="comma-separated figures to print")
    args = parser.parse_args(argv)
    names = args.figures.split(",")
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    try:
        result = analyse(args.file, args.vdd, args.n_div, args.cycles, args.step_time,
                         Pump(args.high, args.low, args.c1), args.settled)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    missing = []
    for name in names:
        value = result[name]
        if value is None:
            missing.append(name)
        elif isinstance(value, float):
            print(f"{name} = {value:.3f}")
        else:
            print(f"{name} = {value}")
    for flag in result["flags"]:
        print(f"loop: {flag}", file=sys.stderr)
    print(f"loop: count errors are {result['span_errors']} spans other than {args.n_div} ring cycles and "
          f"{result['sel_errors']} reference cycles in which SEL did not open once", file=sys.stderr)
    print(f"loop: {result['decisions']} of {result['tracking_decisions']} tracking decisions judged",
          file=sys.stderr)
    if missing:
        print(f"loop: the run does not show {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
