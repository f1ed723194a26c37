import argparse
import math
import sys

import numpy as np

from .edges import MeasureError

CODES = 64
LIMIT = 8                # codes read at most before the reading must have reversed
SPANS = 4                # injected spans at least behind each direct error
MATCH = 0.05e-12         # an injected edge and its stage-1 fall agree this closely
DECISIONS = {"early": True, "late": False}
HEADER = ("code", "decision", "error_ps")


# PLACEMENT

def own_edge(stage4, period, expected):
    """The ring's stage-4 fall nearest expected, extrapolated from the last fall seen at one free period a cycle."""
    stage4 = np.asarray(stage4, dtype=float)
    if not stage4.size:
        raise MeasureError("no stage-4 fall to extrapolate the ring's own edge from")
    if not period > 0:
        raise MeasureError(f"free period {period!r} is not positive")
    last = float(stage4[-1])
    if expected < last - period / 2:
        raise MeasureError(f"the own edge expected at {expected * 1e9:.4f} ns lies before the last stage-4 fall "
                           f"seen at {last * 1e9:.4f} ns")
    return last + period * round((expected - last) / period)


def delay_at(delays, code):
    """Strobe delay at code, measured there or interpolated between the nearest codes measured."""
    if code in delays:
        return delays[code]
    codes = sorted(delays)
    if len(codes) < 2 or not codes[0] < code < codes[-1]:
        raise MeasureError(f"the strobe delay at code {code} is not measured and lies outside the codes measured")
    return float(np.interp(code, codes, [delays[c] for c in codes]))


def held_rise(first, second):
    """Source rise of the reading edge R2, one reference period after R1.

    first and second are the source rises of R0 and R1, one held reference period apart.
    """
    if not second > first:
        raise MeasureError(f"R1 at {second * 1e9:.4f} ns does not follow R0 at {first * 1e9:.4f} ns")
    return second + (second - first)


def skipped(table, vdd, start, stop):
    """Whether SEL stayed below half the supply from start to stop, so no reference edge was injected there."""
    time, sel = np.asarray(table["time"], dtype=float), np.asarray(table["v(sel)"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside) or time[0] > start or time[-1] < stop:
        raise MeasureError(f"the table does not cover {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    if not np.all(np.isfinite(sel[inside])):
        raise MeasureError("SEL holds a value that is not a number")
    return bool(np.max(sel[inside]) < vdd / 2)


# STEPPING

def check(visits):
    """Each visit has a code in range, a decision and a finite error, and follows the step of the one before."""
    if not visits:
        raise MeasureError("no code was read")
    for k, visit in enumerate(visits):
        code, early, error = visit.get("code"), visit.get("early"), visit.get("error")
        if not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
            raise MeasureError(f"visit {k + 1} has code {code!r}, not a trim code")
        if not isinstance(early, (bool, np.bool_)):
            raise MeasureError(f"visit {k + 1} at code {code} has decision {early!r}, not early or late")
        if not isinstance(error, float) or not math.isfinite(error):
            raise MeasureError(f"visit {k + 1} at code {code} has error {error!r}, not a number")
        if k:
            before = visits[k - 1]
            if k >= 2 and before["early"] != visits[k - 2]["early"]:
                raise MeasureError(f"the reading went on past its reversal at code {before['code']}")
            expected = before["code"] + (1 if before["early"] else -1)
            if code != expected:
                raise MeasureError(f"visit {k + 1} is at code {code}, but the "
                                   f"{'early' if before['early'] else 'late'} decision at code {before['code']} "
                                   f"steps to {expected}")


def has_reversed(visits):
    return len(visits) >= 2 and visits[-1]["early"] != visits[-2]["early"]


def step(visits, limit=LIMIT):
    """Code for the next reading: up after an early decision, down after a late one, or None once it reversed."""
    check(visits)
    if has_reversed(visits):
        return None
    last = visits[-1]
    code = last["code"] + (1 if last["early"] else -1)
    if not 0 <= code < CODES:
        raise MeasureError(f"the decision is {'early' if last['early'] else 'late'} at code {last['code']}, the "
                           "end of the trim, so the trim would stick there")
    if len(visits) >= limit:
        raise MeasureError(f"{len(visits)} codes read from {visits[0]['code']} to {last['code']} without a reversal")
    return code


def settled(visits):
    """The two codes between which the reading reverses, and the larger magnitude of their errors."""
    check(visits)
    if not has_reversed(visits):
        raise MeasureError(f"the reading did not reverse in {len(visits)} codes")
    pair = visits[-2:]
    worst = max(pair, key=lambda visit: abs(visit["error"]))
    return {"codes": tuple(sorted(visit["code"] for visit in pair)), "code": worst["code"],
            "error": abs(worst["error"]), "errors": {visit["code"]: visit["error"] for visit in pair}}


# DIRECT ERROR

def injected_cycles(stage1, injected, n_div):
    """Each span between consecutive injected edges: the cycle that ends at the later edge, less the free period.

    The first cycle after an injected edge differs from a free one by d1, so the free period is
    the mean of the cycles between the first and the last, and the first is given against it.
    """
    stage1, injected = np.asarray(stage1, dtype=float), np.asarray(injected, dtype=float)
    if n_div < 4:
        raise MeasureError(f"a span of {n_div} cycles leaves too few free cycles")
    if injected.size < 2:
        raise MeasureError(f"{injected.size} injected edges give no span")
    if not np.all(np.isfinite(stage1)) or not np.all(np.isfinite(injected)):
        raise MeasureError("an edge time is not a number")
    if np.any(np.diff(injected) <= 0):
        raise MeasureError("the injected edges are not in order of time")
    spans = []
    for start, end in zip(injected[:-1], injected[1:]):
        falls = stage1[(stage1 > start - MATCH) & (stage1 < end + MATCH)]
        if not falls.size or abs(falls[0] - start) > MATCH or abs(falls[-1] - end) > MATCH:
            raise MeasureError(f"the injected edges at {start * 1e9:.4f} and {end * 1e9:.4f} ns are not both "
                               "stage-1 falls")
        cycles = np.diff(falls)
        if cycles.size != n_div:
            raise MeasureError(f"{cycles.size} ring cycles between the injected edges at {start * 1e9:.4f} and "
                               f"{end * 1e9:.4f} ns, not {n_div}")
        free = float(np.mean(cycles[1:-1]))
        spans.append({"error": float(cycles[-1] - free), "first": float(cycles[0] - free), "free_period": free})
    return spans


def direct_error(spans, least=SPANS):
    """Mean injected-cycle error over the spans, its spread (largest less smallest) and the mean first cycle."""
    if len(spans) < least:
        raise MeasureError(f"{len(spans)} injected spans, fewer than {least}")
    values = [(span.get("error"), span.get("first")) for span in spans]
    if not all(isinstance(value, float) and math.isfinite(value) for pair in values for value in pair):
        raise MeasureError("an injected span's error or first cycle is not a number")
    errors, first = np.array(values).T
    return {"error": float(np.mean(errors)), "spread": float(np.ptp(errors)), "first": float(np.mean(first)),
            "errors": [float(value) for value in errors]}


def worse(errors):
    """Code whose error has the larger magnitude, and that magnitude."""
    if not errors:
        raise MeasureError("no code has a direct error")
    for code, error in errors.items():
        if not isinstance(error, float) or not math.isfinite(error):
            raise MeasureError(f"the direct error at code {code} is {error!r}, not a number")
    code = max(sorted(errors), key=lambda c: abs(errors[c]))
    return code, abs(errors[code])


def disagreements(decisions, errors, step):
    """Codes whose direct error has the other sign from what the R2 decision there calls for, by more than step.

    An early decision steps the code up, which shortens the injected cycle, so it calls for a
    positive error, and a late one for a negative error.
    """
    if not isinstance(step, float) or not step > 0:
        raise MeasureError(f"trim step {step!r} is not a positive number")
    if not decisions:
        raise MeasureError("no R2 decision to check")
    found = []
    for code, early in decisions.items():
        if not isinstance(early, (bool, np.bool_)):
            raise MeasureError(f"decision {early!r} at code {code} is neither early nor late")
        if code not in errors:
            raise MeasureError(f"code {code} has a decision but no direct error")
        error = errors[code]
        if not isinstance(error, float) or not math.isfinite(error):
            raise MeasureError(f"the direct error at code {code} is {error!r}, not a number")
        if (error < -step) if early else (error > step):
            found.append(code)
    return found


# RECORD

def write(path, visits):
    lines = [" ".join(HEADER)]
    lines += [f"{v['code']} {'early' if v['early'] else 'late'} {v['error'] * 1e12:.4f}" for v in visits]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(path):
    """Visits from a file of code, R2 decision and injected-cycle error in ps, one a line after a header."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    if not lines or tuple(lines[0]) != HEADER:
        raise MeasureError(f"{path}: the first line is not '{' '.join(HEADER)}'")
    visits = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER) or fields[1] not in DECISIONS:
            raise MeasureError(f"{path}, line {number}: unreadable '{' '.join(fields)}'")
        try:
            code, error = int(fields[0]), float(fields[2]) * 1e-12
        except ValueError:
            raise MeasureError(f"{path}, line {number}: unreadable '{' '.join(fields)}'") from None
        visits.append({"code": code, "early": DECISIONS[fields[1]], "error": error})
    return visits


def main(argv=None):
    parser = argparse.ArgumentParser(description="settled pair of a recorded trim reading")
    parser.add_argument("reading")
    args = parser.parse_args(argv)
    try:
        found = settled(read(args.reading))
    except MeasureError as error:
        print(f"trim reading failed: {error}")
        return 1
    low, high = found["codes"]
    print(f"settled between codes {low} and {high}, worse error {found['error'] * 1e12:.3f} ps at code {found['code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
