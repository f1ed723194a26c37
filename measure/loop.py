import argparse
import sys

import numpy as np

from .edges import MeasureError, crossings, read_table

COLUMNS = ("time", "ref", "sel", "inj_en", "cp_mode", "p1", "n4", "stb", "pb", "vc1", "vctrl", "ivdd")
FIGURES = ("lock_cycles", "injected_cycles", "hold_error_ps", "count_errors", "sign_errors", "power_mw")
LOCK_ERROR_PS = 5.0
SETTLED_CYCLES = 16                 # run needed past the lock cycle
POWER_CYCLES = 8
STROBE_DEADBAND = 1e-12             # edges this close to the strobe are not judged


# INPUT

def load(path):
    table = read_table(path, COLUMNS)
    for name, column in table.items():
        if not np.all(np.isfinite(column)):
            raise MeasureError(f"{path}: column {name} holds a value that is not a number")
    return table


def high_at(table, name, times, vdd):
    return np.interp(times, table["time"], table[name]) > vdd / 2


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


def find_lock(edge_cycles, errors_ps, judged):
    """Last reference cycle that breaks lock: an edge not injected, or an injected cycle off by more than 5 ps."""
    good = np.abs(errors_ps) <= LOCK_ERROR_PS
    bad = set(edge_cycles[~good].tolist()) | (set(range(1, judged + 1)) - set(edge_cycles.tolist()))
    bad.discard(0)
    return max(bad, default=0)


# TRACKING DECISIONS

def sign_decisions(table, vdd):
    time, vc1 = table["time"], table["vc1"]
    starts = crossings(time, table["pb"], vdd / 2, "rise")
    ends = crossings(time, table["pb"], vdd / 2, "fall")
    strobes = crossings(time, table["stb"], vdd / 2, "rise")
    ring = crossings(time, table["n4"], vdd / 2, "rise")

    errors = judged = 0
    for start in starts[high_at(table, "cp_mode", starts, vdd)]:
        end = ends[ends > start]
        strobe = strobes[strobes <= start]
        if not end.size or not strobe.size or not ring.size:
            continue
        strobe = strobe[-1]
        edge = ring[np.argmin(np.abs(ring - strobe))]
        if abs(edge - strobe) <= STROBE_DEADBAND:
            continue

        # an early ring must be slowed, so C1 has to fall
        change = np.interp(end[0], time, vc1) - np.interp(start, time, vc1)
        early = edge < strobe
        judged += 1
        errors += int(change >= 0 if early else change <= 0)
    return errors, judged


# SUPPLY POWER

def supply_power(table, rises, vdd):
    if rises.size < POWER_CYCLES + 1:
        return None
    start, end = rises[-POWER_CYCLES - 1], rises[-1]
    time = table["time"]
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    current = np.interp(points, time, table["ivdd"])
    charge = np.sum(np.diff(points) * (current[1:] + current[:-1]) / 2)
    return vdd * charge / (end - start) * 1e3


# FIGURES

def analyse_table(table, vdd, n_div, cycles):
    time = table["time"]
    rises = crossings(time, table["ref"], vdd / 2, "rise")
    falls = crossings(time, table["p1"], vdd / 2, "fall")
    if rises.size == 0:
        raise MeasureError("the reference (ref) never rises")
    if falls.size < 2:
        raise MeasureError("the ring (p1) falls fewer than twice")
    if rises.size < cycles - 1:
        raise MeasureError(f"{rises.size} reference edges in a run of {cycles} cycles, so the run ended early")

    injected = high_at(table, "sel", falls, vdd) & high_at(table, "inj_en", falls, vdd)
    index, errors, spans = injected_errors(falls, injected, n_div)
    errors_ps = errors * 1e12
    edge_cycles = np.searchsorted(rises, falls[index], side="right")

    # A reference edge in the last ring period can't show its injected edge, so it is left out.
    period = np.median(np.diff(falls))
    judged = int(np.sum(rises + period <= time[-1]))

    flags = []
    lock = find_lock(edge_cycles, errors_ps, judged)
    locked = judged - lock >= SETTLED_CYCLES
    if locked:
        after = edge_cycles > lock
        lock_cycles, injected_cycles = lock, int(np.sum(after))
        held = errors_ps[after]
    else:
        flags.append("no lock")
        lock_cycles, injected_cycles = cycles + 1, 0
        held = errors_ps[-SETTLED_CYCLES:]
        held = held[np.isfinite(held)]
        if held.size:
            flags.append(f"hold error over the last {held.size} injected edges, without lock")
    hold_error_ps = float(np.max(np.abs(held))) if held.size else None

    sign_errors, decisions = sign_decisions(table, vdd)
    finite = np.isfinite(errors_ps)
    return {
        "lock_cycles": int(lock_cycles),
        "injected_cycles": injected_cycles,
        "hold_error_ps": hold_error_ps,
        "count_errors": int(np.sum(spans != n_div)) if spans.size else None,
        "sign_errors": sign_errors if decisions else None,
        "decisions": decisions,
        "power_mw": supply_power(table, rises, vdd),
        "locked": locked,
        "flags": flags,
        "errors": list(zip(edge_cycles[finite].tolist(), errors_ps[finite].tolist())),
        "reference_times": rises,
    }


def read_run(path, vdd, n_div, cycles):
    table = load(path)
    try:
        return table, analyse_table(table, vdd, n_div, cycles)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def analyse(path, vdd, n_div, cycles):
    return read_run(path, vdd, n_div, cycles)[1]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.loop",
                                     description="Lock, count, sign and power figures of a closed-loop run.")
    parser.add_argument("file", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--n", type=int, required=True, dest="n_div")
    parser.add_argument("--cycles", type=int, required=True, help="reference cycles simulated")
    parser.add_argument("--figures", default=",".join(FIGURES), help="comma-separated figures to print")
    args = parser.parse_args(argv)
    names = args.figures.split(",")
    unknown = [name for name in names if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    try:
        result = analyse(args.file, args.vdd, args.n_div, args.cycles)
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
    print(f"loop: {result['decisions']} tracking decisions judged", file=sys.stderr)
    if missing:
        print(f"loop: the run does not show {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
