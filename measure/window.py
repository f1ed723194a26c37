import numpy as np

from .edges import MeasureError, check_columns, crossings

COLUMNS = ("v(xr.n1)", "v(xr.n2)", "v(xr.n4)", "v(xr.p4)", "v(xr.x1.sely)", "v(xr.x1.seld)", "v(xr.x1.reft)",
           "v(xr.x1.refb)", "v(sel)", "v(tc)", "v(ref)")

# Stage 1's REF half enables and gated REF nodes at REF's start, each with the rail it must lie near
READY = {"seld": ("v(xr.x1.seld)", 1), "sely": ("v(xr.x1.sely)", 0), "refb": ("v(xr.x1.refb)", 1),
         "reft": ("v(xr.x1.reft)", 0)}
READY_SHARE = 0.1


# Margins held to an eighth of the ring period
EIGHTH = ("open_after_edge", "open_before_injected", "close_after_injected", "close_before_next",
          "tc_before_open")

# Margins against the edge that returns from stage 4, held above zero
RETURN = ("sel_before_return", "sely_before_return")

# A rail node has left its rail once it has moved this share of vdd
DEPARTURE = 0.1


def both_edges(time, value, level):
    return np.sort(np.concatenate([crossings(time, value, level, "rise"), crossings(time, value, level, "fall")]))


def inside(times, start, stop):
    return times[(times >= start) & (times < stop)]


def departure(time, value, vdd, after, direction):
    """Time at which the first edge of value in direction after `after` has left its rail by DEPARTURE of vdd.

    The edge is found at vdd / 2 and followed back to its last crossing of the rail's band, which
    must lie after the node's previous edge, so that a node that never reached its rail fails.
    """
    opposite = "fall" if direction == "rise" else "rise"
    middle = crossings(time, value, vdd / 2, direction)
    middle = middle[middle > after]
    if not middle.size:
        raise MeasureError(f"no {direction} through vdd/2 after {after * 1e9:.4f} ns")
    edge = float(middle[0])
    band = DEPARTURE * vdd if direction == "rise" else (1 - DEPARTURE) * vdd
    leaves = crossings(time, value, band, direction)
    leaves = leaves[leaves <= edge]
    previous = crossings(time, value, vdd / 2, opposite)
    previous = previous[previous < edge]
    if not leaves.size or (previous.size and leaves[-1] < previous[-1]):
        raise MeasureError(f"the {direction} through vdd/2 at {edge * 1e9:.4f} ns starts from a node that never "
                           f"came within {DEPARTURE:.0%} of vdd of its rail")
    return float(leaves[-1])


def returning_edge(table, vdd, injected):
    """Where stage 1's ring-path input first leaves its rail after the injected edge: (time, node).

    The injected rise of n1 is a fall of p1, which comes back around the ring as a fall of n4
    and a rise of p4.
    """
    check_columns(table, ("time", "v(xr.n4)", "v(xr.p4)"))
    time = table["time"]
    moves = {"n4": departure(time, table["v(xr.n4)"], vdd, injected, "fall"),
             "p4": departure(time, table["v(xr.p4)"], vdd, injected, "rise")}
    node = min(moves, key=moves.get)
    return moves[node], node


def window(table, vdd, start, stop):
    """Margins of the one select window that opens between start and stop, in seconds.

    The injected edge is stage 1's first edge after SEL opens, and it must be a rise of n1
    (REF rising pulls p1 low). Stage 2's edge is n2's first edge after it.
    """
    check_columns(table, ("time",) + COLUMNS)
    time = table["time"]
    level = vdd / 2

    opens = inside(crossings(time, table["v(sel)"], level, "rise"), start, stop)
    if opens.size != 1:
        raise MeasureError(f"SEL opens {opens.size} times between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                           "not once")
    opening = float(opens[0])
    closes = inside(crossings(time, table["v(sel)"], level, "fall"), opening, stop)
    if not closes.size:
        raise MeasureError(f"SEL opens at {opening * 1e9:.4f} ns and does not close before {stop * 1e9:.3f} ns")
    closing = float(closes[0])
    enables = inside(crossings(time, table["v(xr.x1.sely)"], level, "rise"), opening, stop)
    if not enables.size:
        raise MeasureError(f"SELY does not rise between the opening at {opening * 1e9:.4f} ns and "
                           f"{stop * 1e9:.3f} ns")
    enabled = float(enables[0])
    seld = inside(crossings(time, table["v(xr.x1.seld)"], level, "rise"), opening, closing)
    if not seld.size:
        raise MeasureError(f"SELD does not rise inside the window at {opening * 1e9:.4f} ns")
    gated = inside(crossings(time, table["v(xr.x1.reft)"], level, "rise"), opening, closing)

    stage1 = both_edges(time, table["v(xr.n1)"], level)
    n1_rises = crossings(time, table["v(xr.n1)"], level, "rise")
    before = stage1[stage1 < opening]
    after = stage1[stage1 > opening]
    if not before.size or not after.size:
        raise MeasureError("stage 1 has no edge on one side of the opening")
    injected = float(after[0])
    if not np.any(np.isclose(n1_rises, injected, rtol=0, atol=1e-15)):
        raise MeasureError(f"stage 1's first edge inside the window, at {injected * 1e9:.4f} ns, is a fall of n1, "
                           "not the injected rise")
    if injected > closing:
        raise MeasureError("SEL closes before stage 1 has switched")
    later = stage1[stage1 > closing]
    if not later.size:
        raise MeasureError("stage 1 has no edge after the window closes")

    stage2 = both_edges(time, table["v(xr.n2)"], level)
    stage2 = stage2[stage2 > injected]
    if not stage2.size:
        raise MeasureError("stage 2 has no edge after the injected edge")
    returning, node = returning_edge(table, vdd, injected)

    rises = n1_rises[(n1_rises < opening) & (n1_rises >= start)]
    if rises.size < 2:
        raise MeasureError("fewer than two stage-1 rises before the window, so no ring period")
    period = float(np.median(np.diff(rises)))

    tc_rises = crossings(time, table["v(tc)"], level, "rise")
    tc_rises = tc_rises[tc_rises < opening]
    tc_falls = crossings(time, table["v(tc)"], level, "fall")
    tc_falls = tc_falls[tc_falls > opening]
    if not tc_rises.size or not tc_falls.size:
        raise MeasureError("TC has no rise before the opening or no fall after it")

    ref_rises = crossings(time, table["v(ref)"], level, "rise")
    ref_rises = ref_rises[(ref_rises > float(before[-1])) & (ref_rises < closing)]
    return {
        "period": period,
        "opening": opening,
        "closing": closing,
        "injected": injected,
        "stage2": float(stage2[0]),
        "returning": returning,
        "return_node": node,
        "open_after_edge": opening - float(before[-1]),
        "open_before_injected": injected - opening,
        "close_after_injected": closing - injected,
        "close_before_next": float(later[0]) - closing,
        "close_after_stage2": closing - float(stage2[0]),
        "sel_before_return": returning - closing,
        "sely_before_return": returning - enabled,
        "enable_before_reference": float(gated[0]) - float(seld[0]) if gated.size else None,
        "tc_before_open": opening - float(tc_rises[-1]),
        "tc_fall_after_close": float(tc_falls[0]) - closing,
        "reference_inside": bool(ref_rises.size) and float(ref_rises[-1]) > opening,
        "reference_after_open": float(ref_rises[-1]) - opening if ref_rises.size else None,
    }


def next_lead(tried, least_slope=0.25, most_slope=3.0):
    """Lead of the reference source on the ring's own edge that should land the injected edge on it.

    tried holds (lead, offset) of each window so far, offset being the injected edge less the
    own edge. The injected edge follows the source at a slope of about 1. It moves less once
    REF comes before the REF half is enabled, and near the own edge at ss_hot it moved about
    twice as far as the source. The slope is read from the last two windows and kept within
    least_slope and most_slope.
    """
    if not tried:
        raise MeasureError("no window placed yet")
    lead, offset = tried[-1]
    slope = 1.0
    if len(tried) > 1:
        before, was = tried[-2]
        if lead == before:
            raise MeasureError(f"the last two windows were placed alike, {lead * 1e12:.1f} ps ahead")
        slope = min(max((was - offset) / (lead - before), least_slope), most_slope)
    return lead + offset / slope


def least_of(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"no figure {', '.join(missing)}")
    garbled = [name for name in names if not np.isfinite(figures[name])]
    if garbled:
        raise MeasureError(f"figure {', '.join(garbled)} is not a number")
    name = min(names, key=lambda key: figures[key])
    return name, figures[name]


def least(figures):
    """The margin, of those held to T/8, that lies least above it: (name, margin, eighth)."""
    if "period" not in figures:
        raise MeasureError("no figure period")
    name, value = least_of(figures, EIGHTH)
    return name, value, figures["period"] / 8


def least_return(figures):
    """The lesser margin of SEL's close against the edge returning from stage 4: (name, margin)."""
    return least_of(figures, RETURN)


def openings(table, vdd, start, stop):
    check_columns(table, ("time", "v(sel)"))
    return int(inside(crossings(table["time"], table["v(sel)"], vdd / 2, "rise"), start, stop).size)


def longest_gap(table, vdd, start, stop):
    """Longest time between stage-1 edges from start to stop, the span's ends included, in seconds."""
    check_columns(table, ("time", "v(xr.n1)"))
    if table["time"][-1] < stop:
        raise MeasureError(f"the run ends at {table['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    edges = inside(both_edges(table["time"], table["v(xr.n1)"], vdd / 2), start, stop)
    return float(np.max(np.diff(np.concatenate([[start], edges, [stop]]))))


def crossing_counts(table, column, vdd, start, stop, shares=(0.1, 0.5, 0.9)):
    """Crossings of column at each share of vdd from start to stop. A runt makes the counts differ."""
    check_columns(table, ("time", column))
    if table["time"][-1] < stop:
        raise MeasureError(f"the run ends at {table['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return [int(inside(both_edges(table["time"], table[column], share * vdd), start, stop).size)
            for share in shares]


def resting(table, columns, vdd, around, after):
    """The nearest time before around (or after it, if after) at which every column lies within 10% of a rail."""
    check_columns(table, ("time",) + tuple(columns))
    time = table["time"]
    rest = np.ones(time.shape, dtype=bool)
    for column in columns:
        rest &= (table[column] < 0.1 * vdd) | (table[column] > 0.9 * vdd)
    found = np.flatnonzero(rest & ((time > around) if after else (time < around)))
    if not found.size:
        raise MeasureError(f"{', '.join(columns)} never rest {'after' if after else 'before'} "
                           f"{around * 1e9:.3f} ns")
    return float(time[found[0] if after else found[-1]])


def ready(table, vdd, injected):
    """Stage 1's enables and gated REF nodes, as shares of vdd, where REF last left its low rail before the
    injected edge, with the worst distance of any of them from its rail."""
    check_columns(table, ("time", "v(ref)") + tuple(column for column, _ in READY.values()))
    time = table["time"]
    starts = crossings(time, table["v(ref)"], READY_SHARE * vdd, "rise")
    starts = starts[starts < injected]
    if not starts.size:
        raise MeasureError(f"REF does not leave its low rail before the injected edge at {injected * 1e9:.4f} ns")
    start = float(starts[-1])
    levels = {name: float(np.interp(start, time, table[column])) / vdd for name, (column, _) in READY.items()}
    apart = {name: abs(READY[name][1] - share) for name, share in levels.items()}
    worst = max(apart, key=apart.get)
    return {"start": start, "levels": levels, "worst": worst, "worst_share": apart[worst]}


def gain(placements):
    """Stage 1's gain from REF to the injected edge over three or more REF placements at one ring phase.

    placements holds (reference, edge) pairs, each time taken from the ring's own edge of its
    window. Returns the slope of the line through them and the least and greatest slope between
    neighbouring placements.
    """
    points = sorted((float(reference), float(edge)) for reference, edge in placements)
    if len(points) < 3:
        raise MeasureError(f"{len(points)} REF placements, at least 3 are needed for stage 1's gain")
    reference, edge = np.array(points).T
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(edge)):
        raise MeasureError("a REF placement or its injected edge is not a number")
    steps = np.diff(reference)
    if np.any(steps <= 0):
        raise MeasureError("two REF placements coincide")
    local = np.diff(edge) / steps
    slope = float(np.polyfit(reference, edge, 1)[0])
    return {"gain": slope, "least": float(local.min()), "greatest": float(local.max())}
