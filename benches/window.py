#!/usr/bin/env python3
import argparse
import os
import resource
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import balance as balance_bench  # noqa: E402
import divider as divider_bench  # noqa: E402
import session as ngspice_session  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, pwl  # noqa: E402
from measure import window as margins  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402

LIMITS = ROOT / "signoff" / "biome_pulse.limits.toml"
CELLS = ("ring_stage", "inject_stage", "divider", "window_gen", "sampler", "out_buffer", "bias")
RATIOS = (18, 16, 10)             # the first also runs the stall cases
EARLY_RATIO = 16
# The trim moves only STB and PB, which no margin here reads, so one code serves every corner.
TRIM_CODE = 22

# TIMING (s)
EDGE = 20e-12
RAMP = 1.0e-9
RELEASE = balance_bench.RELEASE         # the ring is released by the shared control sources
SWITCH_SETTLE = 2.0e-9            # new band and ratio to the first window measured
SWITCH_STEADY = 0.3e-9            # the ring runs at its new setting after this
PERIOD_SPAN = 2.0e-9              # stage-1 rises before a terminal count that give the period
REFERENCE_HIGH = 1.0e-9
AFTER = 0.4e-9                    # read on past the injected edge
TIMEOUT_BOUND = 1.5e-9            # a window with no reference edge must close within this
EARLY = 60e-12                    # REF ahead of SEL's opening in the early-edge case
STOP_BOUND = 150e-9               # nominal end, never reached
STEP_LIMITS = (2.0e-12, 1.7e-12, 1.4e-12, 1.1e-12)

# PLACING THE REFERENCE
# The kit buffer and the mux's REF path together, so that the injected edge lands on the
# ring's own. The first window uses the guess, and each later one a lead from those before it.
LEAD_GUESS = 50e-12
# Where REF meets SEL's opening, REF's load and path move by about 2 ps with its placement.
ALIGNED = 3e-12                   # injected edge against the ring's own, at most
ALIGN_WINDOWS = 5                 # injected windows at each ratio, at most

# STAGE-1 GAIN
# REF is placed at the aligned lead and this far either side of it, each in a window of its own,
# so that every placement meets the same ring phase.
GAIN_SHIFT = 5e-12
GAIN_LIMITS = (0.9, 1.1)
GAIN_RATIO = 16                   # the ratio of the command bench's row

COLUMNS = margins.COLUMNS + ("v(xr.p2)", "v(inj_en)", "v(xwin.w)")


# CORNERS

def corners():
    try:
        with open(LIMITS, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"can't read the corners from {LIMITS.name}: {error}") from None
    return {corner["name"]: corner for corner in table.get("corner", [])}


def header(corner, wire):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    params = dict(corner["params"], cwire=corner["params"]["cwire"] * wire)
    lines = [f"* {corner['name']} cwire={params['cwire']:.4g}",
             f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value:.4g}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def environment(corner, wire, ratio=None):
    workdir = ROOT / "build" / "window" / f"{corner['name']}_{wire}x{'' if ratio is None else f'_n{ratio}'}"
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header(corner, wire))
    missing = [cell for cell in CELLS if not (ROOT / "build" / "spice" / f"{cell}.spice").exists()]
    if missing:
        raise BenchError(f"no netlist of {', '.join(missing)}: run make netlists")
    (workdir / "netlist.spice").write_text("".join(f".include {ROOT / 'build' / 'spice' / cell}.spice\n"
                                                   for cell in CELLS))
    spicebench.spice_init(workdir)
    env = {"SIGNOFF_HEADER": str(workdir / "header.spice"), "SIGNOFF_NETLIST": str(workdir / "netlist.spice"),
           "SIGNOFF_VDD": str(corner["vdd"]), "KIT_CELLS": str(spicebench.kit_cells(workdir))}
    return env, workdir, float(corner["vdd"])


# DECK

def bits(name, node, value, width):
    return "\n".join(f"V{name}{bit} {node}{bit} 0 PWL(0 {'{vdd}' if (value >> bit) & 1 else 0})"
                     for bit in range(width))


def deck(env, band, vctrl, n):
    trim = "\n".join(f"Vtrim{bit} trim{bit} 0 {'{vdd}' if (TRIM_CODE >> bit) & 1 else 0}" for bit in range(6))
    return f"""biome-pulse select window over the range
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}
.include {ROOT / 'spice' / 'ring.spice'}

* SUPPLIES
Vdd vdd 0 {pwl([(0, 0), (RAMP, "{vdd}")])}
Vvb vb 0 {{vdd}}
Vctrl vctrl 0 PWL(0 {vctrl:.6g})

* CODES, REWRITTEN AT EACH RATIO
{bits("b", "b", band, 5)}
{bits("ndiv", "ndiv", n, 5)}
{trim}

{balance_bench.controls()}

{balance_bench.BLOCKS}"""


# NGSPICE SESSION

class Run:
    """One ngspice session over every ratio, its sources rewritten as it goes."""

    def __init__(self, env, workdir, vdd, chosen, limit, name, first):
        self.vdd = vdd
        band, vctrl, _ = chosen[first]
        self.codes = {"b": [[(0.0, ((band >> bit) & 1) * vdd)] for bit in range(5)],
                      "ndiv": [[(0.0, ((first >> bit) & 1) * vdd)] for bit in range(5)]}
        self.values = {"b": band, "ndiv": first}
        self.vctrl = [(0.0, vctrl)]
        self.reference = [(0.0, 0.0)]
        self.inject = [(0.0, 0.0)]
        self.steady = RELEASE
        self.lead = LEAD_GUESS
        self.last = None
        self.session = ngspice_session.Session(name, deck(env, band, vctrl, first), workdir, limit, STOP_BOUND,
                                               {column: column for column in COLUMNS})
        self.first = first

    def level(self):
        return self.vdd / 2

    def switch(self, band, vctrl, n, at):
        for name, value in (("b", band), ("ndiv", n)):
            for bit, points in enumerate(self.codes[name]):
                old, new = (self.values[name] >> bit) & 1, (value >> bit) & 1
                if old != new:
                    points += [(at, old * self.vdd), (at + EDGE, new * self.vdd)]
                    self.session.alter(f"v{name}{bit}", points)
            self.values[name] = value
        self.vctrl += [(at, self.vctrl[-1][1]), (at + EDGE, vctrl)]
        self.session.alter("vctrl", self.vctrl)
        self.steady = at + SWITCH_STEADY

    def enable(self, at):
        self.inject += [(at, 0.0), (at + EDGE, self.vdd)]
        self.session.alter("vinjsrc", self.inject)

    def pulse(self, rise):
        self.reference += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + REFERENCE_HIGH, self.vdd),
                           (rise + REFERENCE_HIGH + EDGE, 0.0)]
        self.session.alter("vrefsrc", self.reference)

    def until(self, column, above):
        condition = f"{column} {'>' if above else '<'} {self.level():.6g}"
        table = self.session.run_until(condition)
        if table["time"][-1] >= STOP_BOUND * (1 - 1e-6):
            raise BenchError(f"the transient reached its nominal end, see {self.session.log_path}")
        if (table[column][-1] > self.level()) != above:
            raise BenchError(f"the run paused at {table['time'][-1] * 1e9:.3f} ns before {condition}")
        return table

    def next_count(self):
        """Pause at TC's next rise, waiting for it to fall first if it is high."""
        table = self.session.table()
        if table["v(tc)"][-1] > self.level():
            self.until("v(tc)", False)
        return self.until("v(tc)", True)

    def close(self):
        self.session.close()


# STALL CASES

def stall_cases(run, vdd):
    """INJ_EN raised inside an open window with REF low, then a window that sees no reference edge."""
    level = vdd / 2
    table = run.until("v(xwin.w)", True)
    raised = float(table["time"][-1])
    run.enable(raised)
    table = run.until("v(xwin.w)", False)
    closed = float(table["time"][-1])
    table = run.session.run_to(closed + 0.2e-9)
    period = np.median(np.diff(crossings(table["time"], table["v(xr.n1)"], level, "rise")[-6:]))
    inj = crossings(table["time"], table["v(inj_en)"], level, "rise")
    inside = bool(inj.size) and inj[-1] < closed
    found = {"raised": raised, "inj_en": float(inj[-1]) if inj.size else None, "inside": inside,
             "openings_a": margins.openings(table, vdd, raised - 0.1e-9, closed + 0.2e-9),
             "gap_a": margins.longest_gap(table, vdd, raised - 0.1e-9, closed + 0.2e-9), "period": period}

    table = run.until("v(xwin.w)", True)
    opened = float(table["time"][-1])
    table = run.until("v(xwin.w)", False)
    closed = float(table["time"][-1])
    table = run.session.run_to(closed + 0.3e-9)
    sel = crossings(table["time"], table["v(sel)"], level, "fall")
    sel = sel[sel > opened - 0.1e-9]
    found |= {"open_b": opened, "window_b": closed - opened,
              "sel_close_b": float(sel[0]) - opened if sel.size else None,
              "openings_b": margins.openings(table, vdd, opened - 0.1e-9, closed + 0.3e-9),
              "gap_b": margins.longest_gap(table, vdd, opened - 0.2e-9, closed + 0.3e-9)}
    return found


def report_stall(found, n):
    period = found["period"]
    reached = "never" if found["inj_en"] is None else f"at {found['inj_en'] * 1e9:.4f} ns"
    print(f"note: stall case a, N = {n}: INJ_EN raised at {found['raised'] * 1e9:.4f} ns with W open and REF low, "
          f"reached the window {reached} ({'inside' if found['inside'] else 'not inside'} the window), SEL opened "
          f"{found['openings_a']} times, longest gap between stage-1 edges {found['gap_a'] * 1e12:.1f} ps against "
          f"a half period of {period / 2 * 1e12:.1f} ps")
    closing = "never" if found["sel_close_b"] is None else f"{found['sel_close_b'] * 1e12:.1f} ps after W opened"
    print(f"note: stall case b, N = {n}: a window with no reference edge stayed open "
          f"{found['window_b'] * 1e12:.1f} ps, SEL opened {found['openings_b']} times and closed {closing}, "
          f"longest gap between stage-1 edges {found['gap_b'] * 1e12:.1f} ps")
    failed = []
    if not found["inside"] or found["openings_a"] != 0 or found["gap_a"] > 0.75 * period:
        failed.append("a")
    if (found["openings_b"] != 1 or found["sel_close_b"] is None or found["window_b"] > TIMEOUT_BOUND
            or found["gap_b"] > TIMEOUT_BOUND + period):
        failed.append("b")
    return failed


# INJECTED WINDOWS

def injected_window(run, vdd):
    """The next window with REF placed to land on the ring's own stage-1 rise inside it, and its margins."""
    level = vdd / 2
    table = run.next_count()
    now = float(table["time"][-1])
    rises = crossings(table["time"], table["v(xr.n1)"], level, "rise")
    rises = rises[rises > max(now - PERIOD_SPAN, run.steady)]
    if rises.size < 3:
        raise BenchError(f"too few stage-1 rises before {now * 1e9:.3f} ns to place the reference")
    period = float(np.median(np.diff(rises)))
    own = rises[-1] + period * np.ceil((now - rises[-1]) / period)
    # A lead longer than TC's rise leaves is cut short, and the window then reads as not aligned.
    source = max(own - run.lead, now + EDGE)
    run.pulse(source)
    table = run.session.run_to(own + AFTER)
    found = margins.window(table, vdd, max(now - 4 * period, run.steady), own + AFTER)
    ref = crossings(table["time"], table["v(ref)"], level, "rise")
    ref = ref[ref > source]
    if not ref.size:
        raise BenchError(f"REF did not rise after its source at {source * 1e9:.4f} ns")
    return found | {"own": own, "source": source, "buffer": float(ref[0]) - source, "reference": float(ref[0]),
                    "path": found["injected"] - float(ref[0]), "offset": found["injected"] - own,
                    "ready": margins.ready(table, vdd, found["injected"])}


def aligned_window(run, vdd, n):
    """Injected windows until one lands within ALIGNED of the ring's own edge, ALIGN_WINDOWS at most.

    Without one, the window that landed nearest is kept.
    """
    found, tried = [], []
    for count in range(1, ALIGN_WINDOWS + 1):
        window = injected_window(run, vdd)
        lead = window["own"] - window["source"]
        print(f"note: N = {n}, injected window {count}: REF source {lead * 1e12:.1f} ps ahead of the ring's own "
              f"edge, injected edge {window['offset'] * 1e12:+.1f} ps from it, buffer {window['buffer'] * 1e12:.1f} "
              f"ps, REF to stage 1 {window['path'] * 1e12:.1f} ps")
        found.append(window)
        tried.append((lead, window["offset"]))
        run.last = window
        if abs(window["offset"]) <= ALIGNED:
            run.lead = lead + window["offset"]
            return window, True
        run.lead = margins.next_lead(tried)
    run.lead = found[-1]["buffer"] + found[-1]["path"]
    return min(found, key=lambda window: abs(window["offset"])), False


def gain_windows(run, vdd, n):
    """Stage 1's gain: REF GAIN_SHIFT early, GAIN_SHIFT late and at the aligned lead, a window each.

    The aligned placement comes last, so that the early-edge case is placed from it.
    """
    base = run.lead
    windows = []
    try:
        for shift in (GAIN_SHIFT, -GAIN_SHIFT, 0.0):
            run.lead = base + shift
            window = injected_window(run, vdd)
            windows.append(window)
            run.last = window
            ready = window["ready"]
            levels = ", ".join(f"{name} {share:.2f}" for name, share in ready["levels"].items())
            print(f"note: N = {n}, stage-1 gain window: REF {(window['reference'] - window['own']) * 1e12:+.1f} ps "
                  f"and stage 2 {(window['stage2'] - window['own']) * 1e12:+.1f} ps from the ring's own stage-1 "
                  f"edge, REF {window['reference_after_open'] * 1e12:.1f} ps after SEL opens; at REF's start "
                  f"{levels} of VDD")
    finally:
        run.lead = base
    found = margins.gain([(w["reference"] - w["own"], w["stage2"] - w["own"]) for w in windows])
    worst = max(windows, key=lambda w: w["ready"]["worst_share"])["ready"]
    return found | {"ready_worst": worst["worst"], "ready_share": worst["worst_share"]}


def report_gain(found, n, wire):
    low, high = GAIN_LIMITS
    print(f"note: N = {n}, wire {wire}x: stage 1's gain from REF to stage 2 {found['gain']:.3f} over REF "
          f"{GAIN_SHIFT * 1e12:.0f} ps either side of the operating point ({found['least']:.3f} and "
          f"{found['greatest']:.3f} between neighbours); farthest from its rail at REF's start "
          f"{found['ready_worst']}, {found['ready_share']:.0%} of VDD off")
    print(f"row: N={n} gain={found['gain']:.3f} gain_least={found['least']:.3f} "
          f"gain_greatest={found['greatest']:.3f} ready_worst={found['ready_worst']} "
          f"ready_share={found['ready_share']:.3f}")
    failed = []
    if found["least"] < low or found["greatest"] > high:
        failed.append(f"stage-1 gain {found['least']:.3f} to {found['greatest']:.3f}, outside {low} to {high}")
    if found["ready_share"] > margins.READY_SHARE:
        failed.append(f"{found['ready_worst']} {found['ready_share']:.0%} of VDD from its rail at REF's start")
    return failed


def report_window(found, n, wire, aligned):
    eighth = found["period"] / 8
    name, value, _ = margins.least(found)
    back, closest = margins.least_return(found)
    ps = {key: value * 1e12 for key, value in found.items() if isinstance(value, float)}
    print(f"note: N = {n}, {1e-9 / found['period']:.3f} GHz, wire {wire}x: T/8 {eighth * 1e12:.1f} ps, "
          f"reference inside the window: {'yes' if found['reference_inside'] else 'no'}, injected edge "
          f"{ps['offset']:+.1f} ps from the ring's own{'' if aligned else ', NOT ALIGNED'}")
    print(f"  opens {ps['open_after_edge']:.1f} ps after stage 1's edge and {ps['open_before_injected']:.1f} ps "
          f"before the injected edge")
    print(f"  closes {ps['close_after_injected']:.1f} ps after the injected edge, {ps['close_before_next']:.1f} ps "
          f"before the next, {ps['close_after_stage2']:.1f} ps after stage 2's edge")
    print(f"  {found['return_node']} leaves its rail {ps['returning'] - ps['injected']:.1f} ps after the injected "
          f"edge, {ps['sel_before_return']:.1f} ps after SEL's fall and {ps['sely_before_return']:.1f} ps after "
          f"SELY's rise")
    if found["reference_after_open"] is not None:
        print(f"  REF rises {found['reference_after_open'] * 1e12:.1f} ps after SEL opens, and the gated REF "
              f"{ps.get('enable_before_reference', float('nan')):.1f} ps after SELD enables stage 1's REF half")
    print(f"  TC rises {ps['tc_before_open']:.1f} ps before the opening and falls {ps['tc_fall_after_close']:.1f} ps "
          f"after the close")
    print(f"  least margin {name} {value * 1e12:.1f} ps, {'above' if value >= eighth else 'BELOW'} T/8; "
          f"least return-edge margin {back} {closest * 1e12:.1f} ps, {'positive' if closest > 0 else 'NOT POSITIVE'}")
    print(f"row: N={n} f_ghz={1e-9 / found['period']:.3f} eighth_ps={eighth * 1e12:.1f} "
          + " ".join(f"{key}={ps[key]:.1f}" for key in margins.EIGHTH + ("close_after_stage2",) + margins.RETURN)
          + f" reference_after_open={ps.get('reference_after_open', float('nan')):.1f}"
          + f" enable_before_reference={ps.get('enable_before_reference', float('nan')):.1f}"
          + f" least={name} least_less_eighth_ps={(value - eighth) * 1e12:+.1f} least_return={back}")
    failed = []
    if value < eighth:
        failed.append(f"{name} {value * 1e12:.1f} ps below T/8 ({eighth * 1e12:.1f} ps)")
    if found["close_after_stage2"] <= 0:
        failed.append(f"close {-found['close_after_stage2'] * 1e12:.1f} ps before stage 2's edge")
    if not found["reference_inside"]:
        failed.append("REF not inside the window")
    elif found["reference_after_open"] < eighth:
        failed.append(f"REF {found['reference_after_open'] * 1e12:.1f} ps after the opening, below T/8")
    if closest <= 0:
        failed.append(f"{back} {closest * 1e12:.1f} ps, not positive")
    enable = found["enable_before_reference"]
    if enable is None:
        failed.append("no gated REF edge inside the window")
    elif enable <= 0:
        failed.append(f"gated REF {-enable * 1e12:.1f} ps before SELD enables the REF half")
    if not aligned:
        failed.append(f"placement, the injected edge nearest the ring's own landed {found['offset'] * 1e12:+.1f} ps "
                      "from it")
    return failed


def early_edge(run, vdd, n):
    """The next window with REF already high EARLY before it would open: SEL opens at most once, stage 2 runs clean.

    Windows come every n ring cycles, so the next opening is placed from the last injected window's.
    """
    period = run.last["period"]
    opening = run.last["opening"] + n * period
    source = opening - EARLY - run.last["buffer"]
    if source < float(run.session.table(["v(ref)"])["time"][-1]) + EDGE:
        raise BenchError(f"the early reference for the opening expected at {opening * 1e9:.4f} ns is already due")
    run.pulse(source)
    table = run.session.run_to(opening + period + AFTER)
    ref = crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    ref = ref[ref > source]
    if not ref.size:
        raise BenchError(f"REF did not rise after its source at {source * 1e9:.4f} ns")
    lead = opening - float(ref[0])
    opened = margins.openings(table, vdd, opening - period / 2, opening + period)
    gap = margins.longest_gap(table, vdd, opening - period / 2, opening + period)
    rails = ("v(xr.p2)", "v(xr.n2)")
    start = margins.resting(table, rails, vdd, opening - period / 4, after=False)
    stop = margins.resting(table, rails, vdd, opening + period, after=True)
    counts = {rail: margins.crossing_counts(table, f"v(xr.{rail}2)", vdd, start, stop) for rail in "pn"}
    clean = all(len(set(value)) == 1 for value in counts.values())
    own = run.last["injected"] + n * period
    rises = crossings(table["time"], table["v(xr.n1)"], vdd / 2, "rise")
    rises = rises[rises > opening - period / 4]
    if not rises.size:
        raise BenchError(f"stage 1 did not rise after the opening expected at {opening * 1e9:.4f} ns")
    shift = float(rises[0]) - own
    print(f"note: early edge, N = {n}: REF rose {lead * 1e12:.1f} ps before the expected opening, SEL opened "
          f"{opened} times, stage 1 rose {shift * 1e12:+.1f} ps from the ring's own edge, longest gap between "
          f"stage-1 edges {gap * 1e12:.1f} ps, crossings of stage 2 at 10, 50 and 90% of VDD from "
          f"{start * 1e9:.4f} to {stop * 1e9:.4f} ns: p2 {counts['p']}, n2 {counts['n']}")
    passed = clean and opened <= 1 and lead > 0 and gap < 0.75 * period
    return {"lead": lead, "openings": opened, "shift": shift, "gap": gap, "counts": counts}, passed


# RUN

def measure(env, workdir, vdd, chosen, wire, limit, name, ratios=RATIOS, margins_too=True):
    run = Run(env, workdir, vdd, chosen, limit, name, ratios[0])
    results, failed = {}, []
    try:
        run.session.run_to(RELEASE + 0.5e-9)
        for index, n in enumerate(ratios):
            if index:
                band, vctrl, _ = chosen[n]
                at = float(run.session.table()["time"][-1])
                run.switch(band, vctrl, n, at)
                run.session.run_to(at + SWITCH_SETTLE)
            elif margins_too:
                found = stall_cases(run, vdd)
                failed += [f"stall case {case}" for case in report_stall(found, n)]
                results["stall"] = found
            else:
                # INJ_EN latches at a window's opening, so raising it at any time is safe.
                run.enable(float(run.session.table()["time"][-1]))
            found, aligned = aligned_window(run, vdd, n)
            missed = report_window(found, n, wire, aligned)
            if margins_too:
                failed += [f"N = {n}: {miss}" for miss in missed]
            elif not aligned:
                failed.append(f"N = {n}: placement, the injected edge nearest the ring's own landed "
                              f"{found['offset'] * 1e12:+.1f} ps from it")
            results[n] = found
            results[("aligned", n)] = aligned
            results[("gain", n)] = gain_windows(run, vdd, n)
            failed += [f"N = {n}: {miss}" for miss in report_gain(results[("gain", n)], n, wire)]
            if margins_too and n == EARLY_RATIO:
                results["early"], passed = early_edge(run, vdd, n)
                if not passed:
                    failed.append("early edge")
    finally:
        run.close()
    return results, failed


def stage1_bench():
    """The command bench stage1: stage 1's gain and readiness at N = GAIN_RATIO, at signoff's corner."""
    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    vdd = spicebench.vdd(env)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        vmid = spicebench.corner_vmid(env, workdir)
        chosen = divider_bench.choose(env, workdir, vdd, vmid)
        band, vctrl, aimed = chosen[GAIN_RATIO]
        print(f"note: VMID {vmid:.4f} V; N = {GAIN_RATIO}: band {band}, VCTRL {vctrl:.4f} V, aimed at "
              f"{aimed / 1e9:.3f} GHz")
        results, failed = spicebench.attempts(
            "stage1", STEP_LIMITS, lambda limit, name: measure(env, workdir, vdd, chosen, 1, limit, name,
                                                               (GAIN_RATIO,), False))
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"note: ngspice used {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} CPU-s")
    # Placements around an edge that never landed on the ring's own would read the gain elsewhere.
    if not results[("aligned", GAIN_RATIO)]:
        raise BenchError("no injected edge landed within "
                         f"{ALIGNED * 1e12:.0f} ps of the ring's own, so the operating point is not found")
    found = results[("gain", GAIN_RATIO)]
    print(f"gain_least = {found['least']:.4f}")
    print(f"gain_greatest = {found['greatest']:.4f}")
    print(f"ready_off_pct = {found['ready_share'] * 100:.2f}")
    for miss in failed:
        print(f"note: missed: {miss}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "stage1":
        stage1_bench()
        return
    known = corners()
    parser = argparse.ArgumentParser(description="select window margins at N = 18, 16 and 10 on transistors")
    parser.add_argument("--corner", choices=sorted(known), required=True)
    parser.add_argument("--wire", type=int, choices=(1, 2), default=1)
    parser.add_argument("--ratio", type=int, choices=RATIOS,
                        help="stage 1's gain at this ratio alone, without the margins")
    args = parser.parse_args()

    env, workdir, vdd = environment(known[args.corner], args.wire, args.ratio)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        vmid = spicebench.corner_vmid(env, workdir)
        print(f"note: VMID {vmid:.4f} V at this corner, from a DC run of the bias")
        chosen = divider_bench.choose(env, workdir, vdd, vmid)
        for n in RATIOS:
            band, vctrl, aimed = chosen[n]
            print(f"note: N = {n}: band {band}, VCTRL {vctrl:.4f} V, aimed at {aimed / 1e9:.3f} GHz")
        ratios = RATIOS if args.ratio is None else (args.ratio,)
        results, failed = spicebench.attempts(
            "window", STEP_LIMITS, lambda limit, name: measure(env, workdir, vdd, chosen, args.wire, limit, name,
                                                               ratios, args.ratio is None))
    finally:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"note: ngspice used {cpu:.0f} CPU-s, logs in {workdir.relative_to(ROOT)}")
    if args.ratio is not None:
        if failed:
            raise BenchError("missed: " + "; ".join(failed))
        print("stage-1 gain: pass")
        return

    worst = min((margins.least(results[n])[1] - results[n]["period"] / 8, n) for n in RATIOS)
    back = min((margins.least_return(results[n])[::-1] + (n,)) for n in RATIOS)
    print(f"note: {args.corner}, wire {args.wire}x: least margin over T/8 {worst[0] * 1e12:+.1f} ps at N = {worst[1]}, "
          f"least return-edge margin {back[1]} {back[0] * 1e12:.1f} ps at N = {back[2]}")
    if failed:
        raise BenchError("missed: " + "; ".join(failed))
    print("window margins: pass")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"window bench failed: {error}")
        sys.exit(1)
