import numpy as np

from .edges import MeasureError, check_columns, crossings

CODES = 64
ENDS = (0, CODES - 1)
COLUMNS = ("time", "v(ref)", "v(stb)", "v(early)", "v(sel)", "v(tc)", "v(xr.p1)", "v(xr.n1)", "v(xr.p4)",
           "v(xr.n4)", "v(xsamp.dpb)", "v(xsamp.dnb)", "v(pb)")

# The StrongARM resolves after its strobe rises, so it flips with the strobe ahead of its
# delayed data. The probes search this much before the data crossing first.
SPREAD = 16e-12
REF_WINDOW = 100e-12     # source edge to the buffered reference
PB_WINDOW = 300e-12      # strobe to the pump pulse, which waits for the comparator


# EDGES

def check_table(table):
    check_columns(table, COLUMNS)


def edges(table, vdd):
    """Reference, strobe and pump pulse rises, the ring's stage-1 and stage-4 falls (p below n), and the sampler's delayed data."""
    check_table(table)
    time = table["time"]
    return {
        "ref": crossings(time, table["v(ref)"], vdd / 2, "rise"),
        "stb": crossings(time, table["v(stb)"], vdd / 2, "rise"),
        "pb": crossings(time, table["v(pb)"], vdd / 2, "rise"),
        "stage1": crossings(time, table["v(xr.p1)"] - table["v(xr.n1)"], 0.0, "fall"),
        "stage4": crossings(time, table["v(xr.p4)"] - table["v(xr.n4)"], 0.0, "fall"),
        "data": crossings(time, table["v(xsamp.dpb)"] - table["v(xsamp.dnb)"], 0.0, "fall"),
    }


def first_between(times, start, stop, what):
    inside = times[(times > start) & (times <= stop)]
    if not inside.size:
        raise MeasureError(f"no {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(inside[0])


def last_between(times, start, stop, what):
    inside = times[(times > start) & (times <= stop)]
    if not inside.size:
        raise MeasureError(f"no {what} between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(inside[-1])


def level_at(table, name, at, vdd):
    return bool(np.interp(at, table["time"], table[name]) > vdd / 2)


def free_period(stage1, start, stop, least=4):
    """Mean interval of the stage-1 falls inside [start, stop]."""
    falls = stage1[(stage1 >= start) & (stage1 <= stop)]
    if falls.size < least + 1:
        raise MeasureError(f"{max(falls.size - 1, 0)} ring periods between {start * 1e9:.3f} and "
                           f"{stop * 1e9:.3f} ns, fewer than {least}, so the ring did not run there")
    return float(np.mean(np.diff(falls)))


def chain_delay(found, start, stop):
    """Mean delay from each stage-4 fall inside [start, stop] to the sampler's delayed data crossing."""
    inside = found["stage4"][(found["stage4"] >= start) & (found["stage4"] <= stop)]
    if not inside.size:
        raise MeasureError(f"no stage-4 fall between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    later = found["data"][found["data"] > inside[0]]
    count = min(inside.size, later.size)
    if count == 0:
        raise MeasureError("the sampler's delayed data never crosses after a stage-4 fall")
    delays = later[:count] - inside[:count]
    return float(np.mean(delays))


def ring_delay(found, start, stop):
    """Mean delay from each stage-4 fall inside [start, stop] to the stage-1 fall that it drives."""
    inside = found["stage4"][(found["stage4"] >= start) & (found["stage4"] <= stop)]
    if not inside.size:
        raise MeasureError(f"no stage-4 fall between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return float(np.mean([first_between(found["stage1"], edge, edge + (stop - start), "stage-1 fall after stage 4")
                          - edge for edge in inside]))


# ONE STROBE

def strobe(found, table, vdd, source_time, period, decision_delay, injected):
    """The strobe, the ring's own stage-4 edge before it and the decision that follows.

    skew is the strobe's delay after the own stage-4 edge and data_skew its delay after the
    sampler's delayed data crossing, so both grow with the trim code. In an injected cycle the
    own edge is the last stage-4 fall before the injected stage-1 edge, in a probe the last
    before the strobe.
    """
    ref = first_between(found["ref"], source_time, source_time + REF_WINDOW, "reference rise")
    stb = first_between(found["stb"], ref, ref + period / 2, "strobe rise")
    pb = first_between(found["pb"], stb, stb + PB_WINDOW, "pump pulse rise after the strobe")
    sample = {"ref": ref, "strobe_delay": stb - ref, "pb_delay": pb - stb, "injected": injected}
    if injected:
        edge = first_between(found["stage1"], ref, ref + period / 2, "stage-1 fall after the reference")
        if not level_at(table, "v(sel)", edge, vdd):
            raise MeasureError(f"SEL was closed when stage 1 fell at {edge * 1e9:.4f} ns, so the reference "
                               "edge was not injected")
        own = last_between(found["stage4"], edge - period / 2, edge + period / 8, "own stage-4 fall")
        sample |= {"edge": edge, "reference_delay": edge - ref}
    else:
        own = last_between(found["stage4"], stb - period, stb, "stage-4 fall before the strobe")
    data = first_between(found["data"], own, own + period / 2, "delayed data crossing in the sampler")
    return sample | {
        "own": own,
        "skew": stb - own,
        "data_skew": stb - data,
        "early": level_at(table, "v(early)", ref + decision_delay, vdd),
    }


def spans(found, edge_times, n_div):
    """Ring cycles, free period, injected-cycle error and ring-path delay of each span between injected edges."""
    stage1, stage4 = found["stage1"], found["stage4"]
    result = []
    for start, end in zip(edge_times[:-1], edge_times[1:]):
        falls = stage1[(stage1 > start - 1e-15) & (stage1 < end + 1e-15)]
        intervals = np.diff(falls)
        if intervals.size < 3:
            raise MeasureError(f"{intervals.size} ring cycles between injected edges at {start * 1e9:.4f} and "
                               f"{end * 1e9:.4f} ns")
        free = float(np.mean(intervals[:-1]))
        result.append({
            "cycles": int(intervals.size),
            "free_period": free,
            "error": float(end - start - n_div * free),
            "ring_delay": ring_delay(found, start + free, end - free),
        })
    bad = [span["cycles"] for span in result if span["cycles"] != n_div]
    if bad:
        raise MeasureError("spans between injected edges of " + ", ".join(map(str, bad))
                           + f" ring cycles, not {n_div}")
    return result


# FLIP POINT

def flip_bracket(samples):
    """Skews between which the decision flips, late below and early above, or None on a side not reached."""
    early = [s["skew"] for s in samples if s["early"]]
    late = [s["skew"] for s in samples if not s["early"]]
    if early and late and min(early) <= max(late):
        raise MeasureError("the decisions do not order with the strobe's skew: early at "
                           + ", ".join(f"{value * 1e12:.2f}" for value in sorted(early)) + " ps, late at "
                           + ", ".join(f"{value * 1e12:.2f}" for value in sorted(late)) + " ps")
    return (max(late) if late else None), (min(early) if early else None)


def probe_target(samples, chain):
    """Skew for the next probe: the middle of the flip bracket.

    A side not reached yet is taken at the end of the SPREAD before the delayed data crossing at
    chain, or half a SPREAD past the other side once that lies beyond it.
    """
    low, high = flip_bracket(samples)
    if low is None:
        low = chain - SPREAD if high is None or high > chain - SPREAD else high - SPREAD / 2
    if high is None:
        high = chain if low < chain else low + SPREAD / 2
    return (low + high) / 2


def flip_estimate(samples, chain):
    """probe_target of every sample, or of the injected cycles alone, or of the probes alone,
    whichever first has decisions that order with the skew."""
    groups = (samples, [s for s in samples if s["injected"]], [s for s in samples if not s["injected"]])
    for group in groups:
        try:
            return probe_target(group, chain)
        except MeasureError:
            continue
    raise MeasureError("neither the probes nor the injected cycles give decisions that order with the skew")


# TRIM CODES

def strobe_delays(samples):
    """Mean strobe delay at each code seen."""
    codes = sorted({sample["code"] for sample in samples})
    return {code: float(np.mean([s["strobe_delay"] for s in samples if s["code"] == code])) for code in codes}


def code_for(delays, target):
    """Code, fractional, whose strobe delay is target, on the line through the delays measured."""
    codes = sorted(delays)
    if len(codes) < 2:
        raise MeasureError("the strobe delay is known at fewer than two codes")
    values = [delays[code] for code in codes]
    if np.any(np.diff(values) <= 0):
        raise MeasureError("the strobe delay does not rise with the trim code: "
                           + ", ".join(f"{code} {value * 1e12:.2f} ps" for code, value in zip(codes, values)))
    k = int(np.clip(np.searchsorted(values, target) - 1, 0, len(codes) - 2))
    slope = (values[k + 1] - values[k]) / (codes[k + 1] - codes[k])
    return codes[k] + (target - values[k]) / slope


def mean_step(delays):
    if any(end not in delays for end in ENDS):
        raise MeasureError(f"the strobe delay is not known at both codes {ENDS[0]} and {ENDS[1]}")
    step = (delays[ENDS[1]] - delays[ENDS[0]]) / (ENDS[1] - ENDS[0])
    if step <= 0:
        raise MeasureError(f"the strobe delay falls from code {ENDS[0]} to {ENDS[1]} "
                           f"({delays[ENDS[0]] * 1e12:.2f} to {delays[ENDS[1]] * 1e12:.2f} ps)")
    return step


def balance_code(samples, flip, lag):
    """Code, fractional and held to the trim range, whose strobe meets the flip point for an own edge lag after
    the reference."""
    return float(np.clip(code_for(strobe_delays(samples), flip + lag), *ENDS))


def steady(sample):
    """Whether an injected cycle's reference sits where it would in steady injection.

    The first injection and the cycle after it are off that grid, because the reference path's
    delay depends on where the reference meets the ring's own edge, and a vernier cycle is off it
    by its shift.
    """
    return sample["injected"] and not sample.get("shifted") and not sample.get("settling")


def sign_change(samples):
    """Neighbouring codes whose decisions differ in steady injected cycles, or None. The decisions must change once."""
    by_code = {}
    for sample in samples:
        if steady(sample):
            by_code[sample["code"]] = sample["early"]
    codes = sorted(by_code)
    flags = [by_code[code] for code in codes]
    if any(flags[k] and not flags[k + 1] for k in range(len(codes) - 1)):
        raise MeasureError("the decision goes from early back to late as the code rises: "
                           + ", ".join(f"{code} {'early' if flag else 'late'}" for code, flag in zip(codes, flags)))
    for k in range(len(codes) - 1):
        if not flags[k] and flags[k + 1] and codes[k + 1] - codes[k] == 1:
            return codes[k], codes[k + 1]
    return None


def next_code(samples, target):
    """Code for the next injected cycle, or None once neighbouring codes straddle the sign change.

    target is the fractional code predicted to balance. The search takes its neighbours first
    and walks on one code a cycle if the decisions show that it missed.
    """
    if sign_change(samples) is not None:
        return None
    seen = {s["code"]: s["early"] for s in samples if steady(s)}
    late = [code for code, early in seen.items() if not early]
    early = [code for code, early in seen.items() if early]
    low = int(np.floor(target))
    if late:
        low = max(low, max(late))
    if early:
        low = min(low, min(early) - 1)
    if low < ENDS[0] or low + 1 > ENDS[1]:
        side = "early" if low < ENDS[0] else "late"
        raise MeasureError(f"the decision is {side} at the end of the trim range, so no code changes its decision")
    for code in (low, low + 1) if target - low < 0.5 else (low + 1, low):
        if code not in seen:
            return code
    raise MeasureError(f"codes {low} and {low + 1} were both judged and do not straddle the sign change")


def vernier_shift(samples):
    """Code and reference delay that put the next strobe mid-way across the injected cycles' flip bracket."""
    pair = sign_change(samples)
    if pair is None:
        raise MeasureError("no pair of neighbouring codes straddles the sign change yet")
    injected = [s for s in samples if s["injected"]]
    low, high = flip_bracket(injected)
    latest = [s for s in injected if s["code"] == pair[0] and steady(s)][-1]
    return pair[0], (low + high) / 2 - latest["skew"]


# RESULT

def summary(samples, span_list):
    """Balance code, both codes' errors e = d_ref - d_ring - D + t_os with their bound, step and range.

    t_os is the middle of the flip bracket that the injected cycles give, so each error holds
    within half the bracket.
    """
    pair = sign_change(samples)
    if pair is None:
        raise MeasureError("no neighbouring codes straddle the sign change in the steady injected cycles, "
                           "so the search did not finish")
    if not span_list:
        raise MeasureError("no span between two injected edges, so the ring-path delay is unknown")
    injected = [s for s in samples if s["injected"]]
    low, high = flip_bracket(injected)

    delays = strobe_delays(samples)
    pair_delays = {code: float(np.mean([s["strobe_delay"] for s in injected if s["code"] == code])) for code in pair}
    offset = (low + high) / 2
    reference_delay = float(np.mean([s["reference_delay"] for s in injected if not s.get("catch")]))
    ring_path = float(np.mean([span["ring_delay"] for span in span_list]))
    errors = {code: reference_delay - ring_path - pair_delays[code] + offset for code in pair}
    bound = (high - low) / 2
    if errors[pair[0]] < -bound or errors[pair[1]] > bound:
        raise MeasureError(f"the errors at codes {pair[0]} and {pair[1]} ({errors[pair[0]] * 1e12:+.2f} and "
                           f"{errors[pair[1]] * 1e12:+.2f} ps) do not straddle zero, so the reference period did "
                           "not match N ring periods")
    return {
        "code": min(pair, key=lambda c: abs(errors[c])),
        "codes": pair,
        "errors": errors,
        "error_bound": bound,
        "lsb": mean_step(delays),
        "step": pair_delays[pair[1]] - pair_delays[pair[0]],
        "range": delays[ENDS[1]] - delays[ENDS[0]],
        "strobe_delays": delays,
        "reference_delay": reference_delay,
        "ring_delay": ring_path,
        "offset": offset,
        "offset_bracket": (low, high),
        "lags": [s["strobe_delay"] - s["skew"] for s in injected if steady(s)],
        "free_period": float(np.mean([span["free_period"] for span in span_list])),
        "span_errors": [span["error"] for span in span_list],
        "pb_delays": (min(s["pb_delay"] for s in samples), max(s["pb_delay"] for s in samples)),
    }
