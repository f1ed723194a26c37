import argparse
import sys

import numpy as np

from .edges import MeasureError, check_columns, crossings, read_table

COLUMNS = ("time", "ref", "sel", "inj_en", "cp_mode", "p1", "pb", "vc1", "vctrl", "ivdd", "lock", "g0", "g1")
FIGURES = ("lock_cycles", "injected_cycles", "hold_error_ps", "count_errors", "sign_errors", "power_mw")
SETTLED_CYCLES = 16                 # injected cycles needed past the lock cycle
JUDGED_ERROR_PS = 1.0
STEP_WINDOW = 50e-12
POWER_CYCLES = 8
LOCK_ERROR_PS = 5.0                 # lock_hold limit, drawn as the plot's band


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

def sign_decisions(table, vdd, rises, edges, errors):
    """Sign errors, decisions judged and tracking decisions seen, against the error of each one's own cycle."""
    time, vc1 = table["time"], table["vc1"]
    starts = crossings(time, table["pb"], vdd / 2, "rise")
    ends = crossings(time, table["pb"], vdd / 2, "fall")
    gain = high_at(table, "g0", starts, vdd) | high_at(table, "g1", starts, vdd)
    starts = starts[high_at(table, "cp_mode", starts, vdd) & gain]

    wrong = judged = 0
    cut = False
    for start in starts:
        end = ends[ends > start]
        if not end.size:
            cut = True
            continue

        # own injected cycle
        k = np.searchsorted(rises, start) - 1
        if k < 0:
            continue
        limit = rises[k + 1] if k + 1 < rises.size else np.inf
        own = np.nonzero((edges > rises[k]) & (edges < limit))[0]
        if not own.size:
            continue
        error = errors[own[0]]
        if not np.isfinite(error) or abs(error) <= JUDGED_ERROR_PS * 1e-12:
            continue

        # A pulse that leaves C1 where it was counts as wrong.
        change = np.interp(end[0], time, vc1) - np.interp(start, time, vc1)
        judged += 1
        wrong += int(change * error >= 0)
    return wrong, judged, starts.size, cut


# SUPPLY POWER

def supply_power(table, rises, vdd):
    start, end = rises[-POWER_CYCLES - 1], rises[-1]
    time = table["time"]
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    current = np.interp(points, time, table["ivdd"])
    charge = np.sum(np.diff(points) * (current[1:] + current[:-1]) / 2)
    return vdd * charge / (end - start) * 1e3


# FIGURES

def analyse_table(table, vdd, n_div, cycles, step_time):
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
    if reason is None and np.sum(after) < SETTLED_CYCLES:
        reason = f"LOCK rises last in cycle {lock} with {np.sum(after)} injected cycles after it"
    locked = reason is None
    hold_error_ps = None
    if not locked:
        flags += ["no lock", reason]
    elif np.all(np.isfinite(errors_ps[after])):
        hold_error_ps = float(np.max(np.abs(errors_ps[after])))
    else:
        flags.append("an injected cycle after lock holds no free cycle to compare, so there is no hold error")

    # count errors
    span_errors = int(np.sum(spans != n_div))
    sel_count, sel_cycles = sel_openings(table, vdd)
    count_errors = span_errors + sel_count if spans.size or sel_cycles else None

    # sign errors
    sign_errors, judged, tracking, cut = sign_decisions(table, vdd, rises, edges, errors)
    if cut:
        flags.append("the last tracking pulse runs past the end of the run and is not judged")

    # power
    power_mw = None
    if rises.size < POWER_CYCLES + 1:
        flags.append(f"fewer than {POWER_CYCLES} reference cycles for the power figure")
    elif not high_throughout(table, "inj_en", rises[-POWER_CYCLES - 1], rises[-1], vdd):
        flags.append(f"injection is off within the last {POWER_CYCLES} reference cycles, so no power figure")
    else:
        power_mw = supply_power(table, rises, vdd)

    finite = np.isfinite(errors_ps)
    return {
        "lock_cycles": lock if locked else cycles + 1,
        "injected_cycles": int(np.sum(after)) if locked else 0,
        "hold_error_ps": hold_error_ps,
        "count_errors": count_errors,
        "span_errors": span_errors,
        "sel_errors": sel_count,
        "sign_errors": sign_errors if judged else None,
        "decisions": judged,
        "tracking_decisions": tracking,
        "power_mw": power_mw,
        "locked": locked,
        "lock_time": lock_time if locked else None,
        "flags": flags,
        "errors": list(zip(edge_cycles[finite].tolist(), errors_ps[finite].tolist())),
        "reference_times": rises[step:],
    }


def read_run(path, vdd, n_div, cycles, step_time):
    table = read_table(path, COLUMNS)
    try:
        return table, analyse_table(table, vdd, n_div, cycles, step_time)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def analyse(path, vdd, n_div, cycles, step_time):
    return read_run(path, vdd, n_div, cycles, step_time)[1]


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
    parser.add_argument("--figures", default=",".join(FIGURES), help="comma-separated figures to print")
    args = parser.parse_args(argv)
    names = args.figures.split(",")
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    try:
        result = analyse(args.file, args.vdd, args.n_div, args.cycles, args.step_time)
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
