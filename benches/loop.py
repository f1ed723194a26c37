#!/usr/bin/env python3
import argparse
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import balance as balance_bench  # noqa: E402
import band_table  # noqa: E402
import ring as ring_bench  # noqa: E402
import strobe_sweep  # noqa: E402
import session as ngspice_session  # noqa: E402
import spicebench  # noqa: E402
import trim as trim_bench  # noqa: E402
from spicebench import BenchError, pwl  # noqa: E402
from measure import acquisition  # noqa: E402
from measure import agreement  # noqa: E402
from measure import blocks  # noqa: E402
from measure import divider_fit  # noqa: E402
from measure import model as model_measure  # noqa: E402
from measure import loop as loop_measure  # noqa: E402
from measure import ring as ring_measure  # noqa: E402
from measure import balance as balance_measure  # noqa: E402
from measure import ring_fit  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402

# OPERATING POINT
N_DIV = 16
T_REF = 4e-9
F_TARGET = N_DIV / T_REF
VCTRL_POINTS = (0.22, 0.26, 0.30, 0.34, 0.38, 0.42, 0.46)

# RUNS
PHASE_STEP = T_REF * 30 / 360       # the settling run's reference steps this much late
CYCLES = 60                         # longest settling run, in reference cycles from the step
FIRST_LOOK = 32                     # cycles before the settling run is first read for lock
LOOK_EVERY = 1                      # cycles between later reads
# Each transistor run ends once LOCK has held HELD injected cycles after its last rise, or after
# MOST_INJECTED. LOCK rises with the first reversal, at the earliest with the third injected
# decision. The short run at tt reversed at its ninth injected cycle, and ff_cold's pump pulse is
# about 0.6 of tt's, so LOCK is given up to twelve.
HELD = 8
INJECTED = 3 + HELD                 # first read for lock
MOST_INJECTED = 12 + HELD
OFF_BALANCE = 3e-12                 # either side of the balance, one transistor run each
TRANSISTOR_POWER_CYCLES = 4
HOLD_FALLS = 6                      # reference falls from reset to the ring's release (benches/biome_ctrl_bench.sv)

# RUN TIMING (s)
EDGE = 20e-12
RST_RELEASE = 0.5e-9
REF_START = 1e-9                    # first reference rise
# Both runs start with the bias at its operating point, so the reference runs at 2 GHz while the
# logic holds the ring.
HOLD_PERIOD = 0.5e-9
LOOK_STEP = 1e-9                    # pause spacing while waiting for FB
FB_LOW = 1e-9                       # FB low at least this long before the rise that counts
SETTLE = 0.5e-9                     # ring start-up left out of its free period
PERIOD_CYCLES = 4                   # ring cycles that give the free period
# A run that dies of the model's Newton runaway is repeated from the start at the next limit.
# At ff_cold both transistor runs, 20 injected cycles long, once died at 2.0, 1.7 and 1.4 ps.
STEP_LIMITS = (2.0e-12, 1.7e-12, 1.4e-12, 1.1e-12, 0.9e-12)
# Bias and pump mirror nodes, started at their operating point
BIAS_NODES = ("ibn", "vmid", "vth_hi", "vth_lo", "xcp.vbn", "xcp.ibp_s", "xcp.mir_s", "xcp.ibn_s",
              "xbias.ref_n", "xbias.ref_p", "xbias.ref_s", "xbias.start")
VVP = ROOT / "build" / "rtl" / "biome_ctrl_bench.vvp"         # started from the bench preset
TRACKING_VVP = ROOT / "build" / "rtl" / "biome_ctrl_tracking.vvp"    # enters tracking at the first placed edge

# HAND FIGURES OF THE ACQUISITION LOOP
PUMP_CURRENT = 20e-6                # pump bench, tt
FILTER_R = 4.6e3
FILTER_C1 = 25e-12
FILTER_C2 = 1.5e-12

# PUMP CASES OF THE BIAS RUN
# PB held high in tracking, as (G1, G0, EARLY). EARLY high pulls C1 down.
PUMP_CASES = {"high_push": (1, 0, 0), "high_pull": (1, 0, 1), "low_push": (0, 1, 0), "low_pull": (0, 1, 1)}


# RING AT THIS CORNER

def nearest_band(measure, codes, target):
    """Band whose frequency is nearest target, by bisection on a bank whose frequency falls as the code rises."""
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    low, high = codes[0], codes[-1]
    if frequency(low) < target:
        raise BenchError(f"band {low} runs at {seen[low] / 1e9:.3f} GHz at VMID, below {target / 1e9:.3f} GHz")
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = [low, high] if frequency(high) < target else [high]
    return min(candidates, key=lambda code: abs(frequency(code) - target)), seen


def operating_point(env, workdir, vdd, vmid):
    """Band nearest the target at the corner's VMID, then the VCTRL that gives the target in it, from one
    ring session.

    Each segment's change starts at the last point simulated, where the paused run holds the old level.
    """
    codes = ring_bench.CODES
    ring = ring_bench.BandRun(env, workdir, vdd, vmid, "op", codes[0])
    now = ring_bench.FIRST_BAND

    def segment(band, vctrl):
        nonlocal now
        start = now
        ring.switch(band, start)
        ring.tune(vctrl, start)
        table = ring.run_to(start + ring_bench.DWELL)
        now = float(table["time"][-1])
        rails = [table[f"v(xr.{name})"] for name in ring_bench.PROBES]
        return ring_measure.frequency(table["time"], rails, vdd / 2, start + ring_bench.SETTLE, now)

    try:
        band, seen = nearest_band(lambda code: segment(code, vmid), codes, F_TARGET)
        tuning = [segment(band, volts) for volts in VCTRL_POINTS]
    finally:
        ring.close()
    print(f"note: bands at VMID ({vmid:.4f} V) " + ", ".join(f"{code}: {seen[code] / 1e9:.3f}" for code in sorted(seen)) + " GHz")
    vctrl, kvco = target_voltage(VCTRL_POINTS, tuning, F_TARGET)
    return band, vctrl, kvco, np.array(tuning)


def target_voltage(voltages, frequencies, target):
    """VCTRL that gives target, interpolated on a tuning curve that rises with VCTRL, and the gain there."""
    voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the tuning curve does not rise with VCTRL: " + ", ".join(f"{f / 1e9:.3f}" for f in frequencies))
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the band's {frequencies[0] / 1e9:.3f} to "
                         f"{frequencies[-1] / 1e9:.3f} GHz")
    k = int(np.searchsorted(frequencies, target)) - 1
    k = min(max(k, 0), len(voltages) - 2)
    slope = (frequencies[k + 1] - frequencies[k]) / (voltages[k + 1] - voltages[k])
    return float(voltages[k] + (target - frequencies[k]) / slope), float(slope)


def off_balance_voltage(vctrl, kvco, free_period, target):
    """VCTRL at which the injected cycle is target longer than a free one.

    free_period is the ring's own period at vctrl with injection on. A reference period
    holds N - 1 free cycles and the injected one, and a faster ring lengthens the injected
    cycle by N free periods times the relative change of frequency.
    """
    error = T_REF - N_DIV * free_period
    return vctrl + (target - error) / (N_DIV * free_period ** 2 * kvco), error


# BIAS

def bias_deck(env, vctrl, vdd):
    """The bias and the pump, parked as while the ring is held, then with PB held high in tracking."""
    nodes = " ".join(f"v({node})" for node in BIAS_NODES)
    cases = []
    for name, (g1, g0, early) in PUMP_CASES.items():
        cases += [f"alter vpb dc={vdd:.6g}", f"alter vg1 dc={g1 * vdd:.6g}", f"alter vg0 dc={g0 * vdd:.6g}",
                  f"alter vearly dc={early * vdd:.6g}", "op", f"echo CASE {name}", "print i(vvc1)"]
    lines = "\n".join(cases)
    return f"""bias and pump at their operating point
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

{spicebench.pump_fixture(vctrl, tracking=True)}

.options abstol=1e-10
.control
op
echo CASE parked
print {nodes} i(vvc1) i(vvctrl)
{lines}
quit
.endc
.end
"""


def bias_sections(text):
    """The printed text of each case of the bias run, by name."""
    return blocks.cases(text, ("parked", *PUMP_CASES))


def bias_values(text):
    """Node voltages of BIAS_NODES from the printed operating point."""
    values = spicebench.printed(text, [f"v({node})" for node in BIAS_NODES], "bias operating point")
    return {node: values[f"v({node})"] for node in BIAS_NODES}


def pump_figures(sections, cscale):
    """Tracking currents into C1 by case, the pump with C1, and C1's drift with the pump parked (V/s).

    A current that the source at C1 takes in is one that the pump drives into C1. With the pump
    parked, VCTRL and C1 drift together, so the drift is their leakage over C1 and C2 together.
    """
    currents = {name: spicebench.printed(sections[name], ["i(vvc1)"], "bias operating point")["i(vvc1)"]
                for name in PUMP_CASES}
    for name, current in currents.items():
        if (current > 0) != name.endswith("push"):
            raise BenchError(f"the pump drives {current * 1e6:+.2f} uA into C1 at {name}, the wrong way")
    parked = spicebench.printed(sections["parked"], ["i(vvc1)", "i(vvctrl)"], "bias operating point")
    leak = parked["i(vvc1)"] + parked["i(vvctrl)"]
    pump = loop_measure.Pump(high=min(abs(currents["high_push"]), abs(currents["high_pull"])),
                             low=min(abs(currents["low_push"]), abs(currents["low_pull"])),
                             c1=FILTER_C1 * cscale)
    return currents, pump, leak, leak / ((FILTER_C1 + FILTER_C2) * cscale)


def bias_point(env, workdir, vctrl, vdd):
    """Bias and pump mirror nodes at this corner's operating point, as the runs' initial conditions,
    and the pump's figures from the same run.

    From a supply ramp the bias takes over 30 ns to settle, because IBN slews down on the
    reference current, while the product holds PRESET for far longer before it counts.
    """
    deck = workdir / "bias.cir"
    deck.write_text(bias_deck(env, vctrl, vdd))
    text, found = spicebench.run_batch(deck, workdir)
    if found:
        raise BenchError(f"ngspice failed on {deck.name} ({', '.join(message for message, _ in found)}), "
                         f"see {deck.with_suffix('.log')}")
    sections = bias_sections(text)
    return bias_values(sections["parked"]), pump_figures(sections, corner_scale("cscale"))


def initial_conditions(vctrl, bias):
    """Supplies, filter and bias of the MDLL at the start of a loop run."""
    nodes = {"vdd": "{vdd}", "vb": "{vdd}", "xdut.vctrl": f"{vctrl:.6g}", "xdut.xcore.vc1": f"{vctrl:.6g}"}
    nodes |= {f"xdut.xcore.{node}": f"{value:.6g}" for node, value in bias.items()}
    return "\n".join(f".ic v({node})={value}" for node, value in nodes.items())


# LOOP DECK

# Saved vectors by column. The supply current is saved as ngspice gives it and turned
# into the current drawn by the MDLL when the table is read.
VECTORS = {"ref": "v(ref)", "sel": "v(xdut.sel)", "inj_en": "v(inj_en)", "cp_mode": "v(cp_mode)",
           "p1": "v(xdut.xring.p1)", "n4": "v(xdut.xring.n4)", "stb": "v(xdut.xcore.stb)",
           "pb": "v(xdut.xcore.pb)", "early": "v(early)", "vc1": "v(xdut.xcore.vc1)", "vctrl": "v(xdut.vctrl)", "ivdd": "i(vvdd)",
           "lock": "v(lock)", "g0": "v(g0)", "g1": "v(g1)", "ring_hold": "v(ring_hold)", "fb": "v(fb)",
           "refsrc": "v(refsrc)"}

LOCK_COLUMNS = ("ref", "inj_en", "lock")

VIEWS = {
    "transistor": ["ring.spice", "mdll_core.spice", "mdll.spice"],
    "model": ["ring_model.spice", "divider_model.spice", "mdll_core.spice", "mdll_model.spice"],
}


def loop_deck(env, title, view, reference, band, trim, vctrl, bias, parameters="", logic=VVP):
    includes = [env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["KIT_CELLS"]]
    includes += [ROOT / "spice" / name for name in VIEWS[view] + ["loop.spice"]]
    lines = "\n".join(f".include {path}" for path in includes)
    return f"""{title}
{lines}

* PARAMETERS
.param ndiv={N_DIV} band={band} trim={trim}
{parameters}
* STIMULUS
vrefsrc refsrc 0 {reference}
vrst rst_n 0 PWL(0 {{vdd}} 10p {{vdd}} 30p 0 {RST_RELEASE:.6g} 0 {RST_RELEASE + EDGE:.6g} {{vdd}})
{initial_conditions(vctrl, bias)}

* LOGIC
.model biome d_cosim simulation="ivlng" sim_args=["{logic.name}"] delay=1p
.end
"""


# REFERENCE

class Reference:
    """The reference source: steady while the logic holds the ring, then placed edges.

    Once the ring is released the reference stays low until the bench places its edges
    against the feedback edge that the run shows.
    """

    def __init__(self, vdd, hold_period=HOLD_PERIOD):
        self.vdd = vdd
        self.points = [(0.0, 0.0)]
        for k in range(HOLD_FALLS):
            self.pulse(REF_START + k * hold_period, hold_period / 2)
        self.release = REF_START + (HOLD_FALLS - 1) * hold_period + hold_period / 2

    def pulse(self, rise, width):
        self.points += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + width, self.vdd), (rise + width + EDGE, 0.0)]

    def place(self, first, count):
        for k in range(count):
            self.pulse(first + k * T_REF, T_REF / 2)

    def text(self):
        return pwl(self.points)


def buffer_delay(table, vdd):
    source = crossings(table["time"], table["refsrc"], vdd / 2, "rise")
    buffered = crossings(table["time"], table["ref"], vdd / 2, "rise")
    count = min(source.size, buffered.size)
    if count == 0:
        raise BenchError("the reference never rose before the ring's release")
    return float(np.median(buffered[:count] - source[:count]))


def first_feedback(table, vdd, release):
    """First FB rise after the release that follows at least FB_LOW of FB low, or None."""
    time, fb = table["time"], table["fb"]
    for rise in crossings(time, fb, vdd / 2, "rise"):
        if rise <= release + FB_LOW:
            continue
        before = (time > rise - FB_LOW) & (time < rise)
        if np.all(fb[before] < vdd / 2):
            return float(rise)
    return None


def stage_falls(table, vdd, start, stop):
    falls = crossings(table["time"], table["p1"], vdd / 2, "fall")
    return falls[(falls > start) & (falls < stop)]


def ring_cycles(table, vdd, start, stop):
    return max(stage_falls(table, vdd, start, stop).size - 1, 0)


def free_period(table, vdd, start, stop):
    """Median of the last PERIOD_CYCLES periods of stage 1 between start and stop."""
    falls = stage_falls(table, vdd, start, stop)
    if falls.size < PERIOD_CYCLES + 1:
        raise BenchError(f"stage 1 fell {falls.size} times between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                         "too few for its free period")
    return float(np.median(np.diff(falls[-PERIOD_CYCLES - 1:])))


def drawn(table):
    """The table with the supply current turned into the current that the MDLL draws."""
    table["ivdd"] = -table["ivdd"]
    return table


def read(run, time):
    return drawn(run.run_to(time))


def start(run, reference, vdd, step, cycles):
    """Runs to the first FB after the release and places the reference step after the next FB edge.

    Returns the time of the first placed source edge and the reference buffer's delay.
    """
    release = reference.release
    table = read(run, release + 0.3e-9)
    falls = crossings(table["time"], table["ring_hold"], vdd / 2, "fall")
    falls = falls[falls > REF_START]
    if falls.size != 1 or not release < falls[0] < release + 0.2e-9:
        raise BenchError(f"RING_HOLD did not fall once just after the reference fall {HOLD_FALLS} at "
                         f"{release * 1e9:.3f} ns (falls at {', '.join(f'{t * 1e9:.3f}' for t in falls)} ns)")
    delay = buffer_delay(table, vdd)

    now, feedback, period = float(table["time"][-1]), None, None
    while period is None:
        if now > release + 3 * T_REF:
            raise BenchError(f"FB did not rise within {3 * T_REF * 1e9:.0f} ns of the ring's release")
        table = read(run, now + LOOK_STEP)
        now = float(table["time"][-1])
        feedback = first_feedback(table, vdd, release)
        if feedback is not None and ring_cycles(table, vdd, release + SETTLE, now) >= PERIOD_CYCLES:
            period = free_period(table, vdd, release + SETTLE, now)

    first = feedback + N_DIV * period + step - delay
    if first < now + EDGE:
        raise BenchError("the placed reference would rise before the pause that places it")
    reference.place(first, cycles + 4)
    run.alter("vrefsrc", reference.points)
    print(f"note: {run.name}: ring released at {release * 1e9:.3f} ns, FB at {feedback * 1e9:.3f} ns, "
          f"free period {period * 1e12:.2f} ps, reference placed from {first * 1e9:.3f} ns")
    return first, delay


def session(name, text, workdir, limit, stop):
    return ngspice_session.Session(name, text, workdir, limit, stop, VECTORS)


# SETTLING RUN

def settling(env, workdir, vdd, op, trim, parameters, pump, limit, name, cycles=CYCLES, view="model",
             vctrl=None):
    """From the step, read every few cycles and ended once LOCK has held its 16 cycles.

    VCTRL and C1 start at vctrl, by default the corner's 4 GHz voltage.
    """
    reference = Reference(vdd)
    text = loop_deck(env, f"biome-pulse settling run ({view} oscillator and divider)", view, reference.text(),
                     op["band"], trim, op["vctrl"] if vctrl is None else vctrl, op["bias"], parameters)
    stop = reference.release + 4 * T_REF + (cycles + 2) * T_REF
    run = session(name, text, workdir, limit, stop)
    try:
        first, delay = start(run, reference, vdd, PHASE_STEP, cycles)
        step_time = first + delay
        # Each look reads the few columns that show lock, and the whole table once it has held.
        look = FIRST_LOOK
        while True:
            look = min(look, cycles)
            quick = run.run_to(first + (look + 0.5) * T_REF, LOCK_COLUMNS)
            if loop_measure.lock_held(quick, vdd, step_time) or look == cycles:
                table = drawn(run.table())
                result = loop_measure.analyse_table(table, vdd, N_DIV, look, step_time, pump)
                if result["locked"] or look == cycles:
                    print(f"note: {name}: ended after {look} reference cycles of {cycles}")
                    return {"table": table, "result": result, "cycles": look, "step_time": step_time}
            look += LOOK_EVERY
    finally:
        run.close()


# TRANSISTOR RUNS

def transistor(env, workdir, vdd, op, trim, vctrl, pump, limit, name):
    """Handed over at the first placed edge, in phase, and ended once LOCK has held HELD injected
    cycles after its last rise, or after MOST_INJECTED injected cycles."""
    reference = Reference(vdd)
    text = loop_deck(env, "biome-pulse transistor run, handed over off balance", "transistor", reference.text(),
                     op["band"], trim, vctrl, op["bias"], logic=TRACKING_VVP)
    stop = reference.release + 4 * T_REF + (MOST_INJECTED + 3) * T_REF
    run = session(name, text, workdir, limit, stop)
    try:
        first, delay = start(run, reference, vdd, 0.0, MOST_INJECTED + 1)
        step_time = first + delay
        cycles = INJECTED
        while True:
            quick = run.run_to(first + (cycles + 0.55) * T_REF, LOCK_COLUMNS)
            if loop_measure.lock_held(quick, vdd, step_time, HELD) or cycles == MOST_INJECTED:
                break
            cycles += 1
        table = drawn(run.table())
        rises = crossings(table["time"], table["ref"], vdd / 2, "rise")
        injected = int(np.sum(loop_measure.high_at(table, "inj_en", rises[rises > step_time - T_REF / 2], vdd)))
        if injected != cycles:
            raise BenchError(f"{name}: {injected} injected reference cycles of the {cycles} after the first placed "
                             "edge, so the logic did not hand over there")
        result = loop_measure.analyse_table(table, vdd, N_DIV, cycles, step_time, pump, TRANSISTOR_POWER_CYCLES,
                                            HELD)
        print(f"note: {name}: ended after {cycles} injected cycles of at most {MOST_INJECTED}, LOCK "
              f"{'high' if table['lock'][-1] > vdd / 2 else 'still low'} at the end")
        return {"table": table, "result": result, "cycles": cycles, "step_time": step_time}
    finally:
        run.close()


def attempts(name, run):
    """Each step limit in turn until one run reaches its end."""
    return spicebench.attempts(name, STEP_LIMITS, run)


# FITS

def fits(workdir, vdd, op, found):
    """The behavioural oscillator and divider fitted to this corner's ring and balance runs."""
    table = found["table"]
    for name in ("ring_model", "divider_model"):
        (workdir / name).mkdir(exist_ok=True)
    ring_params, ring_lines = ring_fit.fit_and_check(VCTRL_POINTS, op["tuning"], table, op["vctrl"], vdd,
                                                     workdir / "ring_model", [s["ref"] for s in found["placed"]])
    divider_params, divider_lines = divider_fit.fit_and_check(table, vdd, workdir / "divider_model")
    for line in ring_lines + divider_lines:
        print(f"note: {line}")
    return ring_fit.param_text(ring_params) + divider_fit.param_text(divider_params)


# ACQUISITION

def corner_scale(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise BenchError(f"environment lacks SIGNOFF_{name.upper()}")
    return float(value)


def hand_figures(kvco):
    rscale, cscale = corner_scale("rscale"), corner_scale("cscale")
    c1, c2 = FILTER_C1 * cscale, FILTER_C2 * cscale
    omega = np.sqrt(PUMP_CURRENT * kvco / (N_DIV * (c1 + c2)))
    return float(omega), float(FILTER_R * rscale * c1 * omega / 2)


def acquisition_fit(run, vdd, hand):
    table = run["table"]
    try:
        t, lags, first = acquisition.phase_errors(table["time"], table["ref"], table["fb"], table["inj_en"],
                                                  table["cp_mode"], vdd, run["step_time"])
        omega, damping, rms = acquisition.fit(t, lags, FILTER_C2 / FILTER_C1)
    except MeasureError as error:
        print(f"note: no natural frequency or damping fitted to the settling run: {error}")
        return
    gaps = (omega / hand[0] - 1, damping / hand[1] - 1)
    print(f"note: acquisition: natural frequency {omega / 1e6:.2f} Mrad/s and damping {damping:.3f} fitted to the "
          f"PFD's phase error at {t.size} reference edges from the first that the PFD drives the pump "
          f"({first} after the stepped edge, whose lag it starts from) to handover in the settling run, "
          f"with the filter's C2 at {FILTER_C2 / FILTER_C1:.3f} of C1, "
          f"{rms * 1e12:.1f} ps rms off the fit; hand figures from the measured gain and a "
          f"{PUMP_CURRENT * 1e6:.0f} uA pump: {hand[0] / 1e6:.1f} Mrad/s and {hand[1]:.2f} "
          f"({gaps[0]:+.0%} and {gaps[1]:+.0%})")


# FIGURES

def report_settling(settle, figures=("lock_cycles", "injected_cycles", "hold_error_ps")):
    result = settle["result"]
    for name in figures:
        show(name, result[name], "settling run")
    if result["locked"]:
        print(f"note: settling run: LOCK rose for the last time at {result['lock_time'] * 1e9:.3f} ns")
    for flag in result["flags"]:
        print(f"note: settling run: {flag}")
    errors = ", ".join(f"{cycle}: {error:+.2f} ps" for cycle, error in result["errors"]) or "none"
    print(f"note: settling run: injected-cycle errors by reference cycle {errors}")
    print(f"note: settling run (behavioural oscillator and divider): {result['count_errors']} count errors, "
          f"{result['sign_wrong']} wrong of {result['decisions']} judged decisions, not figures")


def report_transistor(runs, pump, vdd, op, free_period):
    """count_errors, sign_errors and power_mw from the transistor runs together, then each run's decisions."""
    results = {name: run["result"] for name, run in runs.items()}
    figures, notes = loop_measure.combine(results)
    for name in ("count_errors", "sign_errors", "power_mw"):
        show(name, figures[name], "pair of transistor runs")
    for note in notes:
        print(f"note: transistor runs: {note}")

    per_volt = N_DIV * free_period ** 2 * op["kvco"] * FILTER_C1 / (FILTER_C1 + FILTER_C2)
    widths = []
    margins = []
    for name, run in runs.items():
        result = run["result"]
        # The sign of the judged decisions belongs to the pair, not to one run.
        for flag in result["flags"]:
            if "no sign figure" not in flag:
                print(f"note: {name}: {flag}")
        errors = ", ".join(f"{error:+.2f}" for _, error in result["errors"])
        print(f"note: {name}: injected-cycle errors {errors} ps; {result['span_errors']} injected spans not of "
              f"{N_DIV} ring cycles, {result['sel_errors']} reference cycles in which SEL did not open exactly once; "
              f"{result['sign_wrong']} wrong of {result['decisions']} judged decisions ({result['judged_down']} "
              f"calling for C1 to fall, {result['judged_up']} to rise); decisions "
              f"{'reversed' if result['reversed'] else 'never reversed'}")
        lock = crossings(run["table"]["time"], run["table"]["lock"], vdd / 2, "rise")
        if lock.size:
            print(f"note: {name}: LOCK rose at {', '.join(f'{t * 1e9:.3f}' for t in lock)} ns")
        if result["locked"]:
            print(f"note: {name}: LOCK rose for the last time in reference cycle {result['lock_cycles']} from the "
                  f"first placed edge, with {result['injected_cycles']} injected cycles after it")
        for gain, step in result["steps"].items():
            print(f"note: {name}: a full pulse at {gain} gain steps C1 by {step * 1e3:.4f} mV "
                  f"({pump.current(gain) * 1e6:.2f} uA for {result['widths'][gain] * 1e12:.1f} ps into "
                  f"{pump.c1 * 1e12:.1f} pF), and a decision counts only at half that")
        for pulse in result["pulses"]:
            widths.append(pulse["width"])
            timing = "no strobe before it"
            if pulse["strobe"] is not None:
                timing = f"PB {(pulse['start'] - pulse['strobe']) * 1e12:.1f} ps after STB, "
                if pulse["settled"] is None:
                    timing += "EARLY held from the decision before"
                elif not np.isfinite(pulse["settled"]):
                    timing += "EARLY still moving at PB's end"
                    margins.append((-np.inf, name, pulse["start"]))
                else:
                    margin = pulse["start"] - pulse["settled"]
                    margins.append((margin, name, pulse["start"]))
                    timing += f"{margin * 1e12:.1f} ps after EARLY settled"
            error = "no error of its own cycle" if pulse["error"] is None else f"error {pulse['error'] * 1e12:+.2f} ps"
            verdict = {None: "not judged", True: "right", False: "wrong"}[pulse["right"]]
            print(f"note: {name}: decision at {pulse['start'] * 1e9:.3f} ns, {pulse['gain']} gain, EARLY "
                  f"{int(pulse['early'])}, {error}, C1 {pulse['change'] * 1e3:+.4f} mV, {verdict}; {timing}; "
                  f"PB {pulse['width'] * 1e12:.1f} ps wide")

    if margins:
        least, name, start = min(margins)
        shown = "EARLY still moving at PB's end" if not np.isfinite(least) else f"{least * 1e12:.1f} ps"
        print(f"note: PB against EARLY: least start after EARLY settled {shown} ({name}, decision at "
              f"{start * 1e9:.3f} ns), over the {len(margins)} decisions that moved EARLY")
    else:
        print("note: PB against EARLY: no decision moved EARLY, so PB's start is not measured against it")
    if widths:
        width = float(np.median(widths))
        print(f"note: PB {min(widths) * 1e12:.1f} to {max(widths) * 1e12:.1f} ps wide, median {width * 1e12:.1f} ps; "
              f"a decision moves the injected cycle by {pump.high * width / pump.c1 * per_volt * 1e12:.3f} ps "
              f"at high gain and {pump.low * width / pump.c1 * per_volt * 1e12:.3f} ps at low gain")


def report_hold(settle, runs):
    """hold_error_ps, the worst of the settling run's and the transistor runs' own, each given in a note."""
    results = {"settling run": settle["result"]} | {f"{name} transistor run": run["result"]
                                                     for name, run in runs.items()}
    for name, result in results.items():
        if result["hold_error_ps"] is None:
            print(f"note: hold: the {name} gives no hold error of its own ({result['hold_reason']})")
        else:
            print(f"note: hold: the {name}'s largest injected-cycle error over its {result['injected_cycles']} "
                  f"injected cycles after LOCK is {result['hold_error_ps']:.3f} ps")
    worst, source = loop_measure.worst_hold(results)
    if worst is not None:
        print(f"note: hold_error_ps is the {source}'s")
    show("hold_error_ps", worst, "settling and transistor runs together")


def show(name, value, run):
    if value is None:
        print(f"note: the {run} does not show {name}")
    else:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def save(workdir, run, name):
    """The table by column name, with the step time and cycles for the lock plot."""
    names = ["time", *VECTORS]
    path = workdir / f"{name}.dat"
    path.unlink(missing_ok=True)
    np.savetxt(path, np.column_stack([run["table"][column] for column in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    (workdir / f"{name}_step_time.txt").write_text(f"{run['step_time']:.12g}\n")
    (workdir / f"{name}_cycles.txt").write_text(f"{run['cycles']}\n")


def period_error(found):
    """Worse of the two codes between which the trim reading settles, at nominal devices."""
    trim_bench.report(found["reading"])
    errors = found["errors_ps"]
    low, high = found["codes"]
    print(f"note: the balance run's code {found['code']} ({low}/{high}, {errors[low]:+.2f} and {errors[high]:+.2f} ps) "
          "is where the open deck's decision changes sign, and is the reading's start, not the trim's result")
    code, error, wrong = trim_bench.direct_figure(found["reading"], found["lsb_ps"] * 1e-12)
    print(f"note: the direct error is the figure, worse at code {code}")
    print(f"error_ps = {error * 1e12:.3f}")
    print("note: nominal devices only; the mismatch seeds are not run, so period.seeds and period.sigma_mv "
          "are not printed")
    if wrong:
        raise MeasureError("the trim reading and the direct injected-cycle error disagree: " + "; ".join(wrong)
                           + f", more than one trim step ({found['lsb_ps']:.3f} ps) the other way")

# MODEL
COLD_START_RATIOS = (10, 16, 18)
ALIGNED = 0.1e-12          # model's settled error against the direct one, at most, once the flip is moved
SPUR_RECORD = "lock_edges.txt"
MODEL_PARAMS = ROOT / "model" / "params"     # written by the model bench, one file a corner


def strobe_aligned(sweep, measured):
    """The sweep's strobe delays moved onto the balance run's, which carry the ring's own loads.

    measured holds the balance run's delays by code; the sweep gives every code's step.
    """
    gaps = [measured[code] - sweep[code] for code in measured]
    if not gaps:
        raise MeasureError("the balance run measured the strobe at no code")
    offset = float(np.mean(gaps))
    return [value + offset for value in sweep], offset, float(np.ptp(gaps))


def ring_gain(tuning, vmid):
    """Fractional change of frequency per volt at VMID, from the tuning curve's segment there."""
    frequency = float(np.interp(vmid, VCTRL_POINTS, tuning))
    return target_voltage(VCTRL_POINTS, tuning, frequency)[1] / frequency


def model_parameters(env, workdir, vdd, vmid, corner):
    """The model's parameters from this corner's block runs on transistors, the runs that measured
    them, and the directly measured injected-cycle error where the trim settles."""
    band, vctrl, kvco, tuning = operating_point(env, workdir, vdd, vmid)
    print(f"note: band {band}, VCTRL {vctrl:.4f} V for {F_TARGET / 1e9:.3f} GHz, KVCO {kvco / 1e9:.3f} GHz/V")
    bias, (currents, _, _, _) = bias_point(env, workdir, vctrl, vdd)
    vc_low, vc_high = bias["vth_lo"], bias["vth_hi"]
    points = [vc_low, vmid, vc_high]

    # The runs share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=5) as pool:
        jobs = {
            "balance": pool.submit(balance_bench.balance, env, workdir, vdd, band, vctrl, trim_bench.reading, True),
            "bands": pool.submit(band_table.band_table, env, workdir, vdd, points),
            "supply": pool.submit(band_table.supply_per_volt, env, workdir, vdd, band, vctrl),
            "strobe": pool.submit(strobe_sweep.strobe_table, env, workdir, vdd),
            "settle": pool.submit(strobe_sweep.bias_settle, env, workdir, vdd, vmid),
        }
        found = {name: job.result() for name, job in jobs.items()}
    acquire_up, acquire_down = band_table.acquire_currents(env, workdir, vdd, vctrl)
    balance = found["balance"]
    reading_result = balance["reading"]
    trim_bench.report(reading_result)

    # STAGE 1
    # The feedthrough comes from the search's probes and spans. The placed cycles follow the
    # direct error's last held edges, which give the steady phase they are placed from.
    table = balance["table"]
    search = ring_fit.before(table, reading_result["search_end"])
    feed = ring_fit.feedthrough(search, vdd)
    for line in ring_fit.feedthrough_lines(feed):
        print(f"note: {line}")
    held = reading_result["direct"]["held"]
    placed = [sample["ref"] for sample in balance["placed"]]
    gain = ring_fit.placements(ring_fit.after(table, held[0]["source"] - T_REF / 2), vdd, placed)["stage1"]["gain"]
    print(f"note: stage 1 passes REF's placement on with gain {gain:.3f} (REF placed 5 ps either side of the "
          f"direct error's {len(held)} held edges at code {held[-1]['code']})")

    # SAMPLER, WINDOW AND PUMP PULSE
    steady = [sample for sample in balance["samples"] if balance_measure.steady(sample)]
    ring_delay = balance["ring_delay_ps"] * 1e-12
    sel_lead, sel_width = blocks.select_window(search, vdd, steady, ring_delay)
    decision = float(np.median(blocks.decision_delays(search, vdd)))
    pb_delay = float(np.median([sample["pb_delay"] for sample in balance["samples"]]))
    measured = {code: value * 1e-12 for code, value in balance["strobe_delay_ps"].items()}
    for visit in reading_result["visits"]:
        measured[visit["code"]] = visit["strobe_delay"]
    strobe, offset, spread = strobe_aligned(found["strobe"]["strobe"], measured)
    print(f"note: the strobe sweep moved {offset * 1e12:+.2f} ps onto the balance run's delays at codes "
          f"{', '.join(map(str, sorted(measured)))} (spread {spread * 1e12:.2f} ps)")

    rscale, cscale = corner_scale("rscale"), corner_scale("cscale")
    runs = {
        "vdd": "corner supply", "vmid": "DC run of the bias",
        "vctrl_points": "bias operating point (VTH_LO, VTH_HI) and VMID",
        "band_hz": "ring band sweeps at the three VCTRL points",
        "supply_per_volt": f"ring at band {band} and {vctrl:.4f} V, supply 1% either side",
        "ring_gain": f"ring session, band {band} at {len(VCTRL_POINTS)} VCTRL points, slope at VMID",
        "d_ref": "balance run", "d_ring": "balance run", "flip": "balance run",
        "decision_delay": "balance run, STB to EARLY", "strobe": "strobe sweep, moved onto the balance run",
        "pb_delay": "balance run", "pb_width": "strobe sweep",
        "kick": "balance run, probes with SEL low", "first_cycle": "balance run, spans after injected edges",
        "injection_gain": "balance run, REF placed 5 ps either side",
        "r2_offset": "trim reading on transistors, settled pair",
        "sel_lead": "balance run, steady injected cycles", "sel_width": "balance run, steady injected cycles",
        "icp_acquire_up": "pump operating point in acquisition", "icp_acquire_down": "pump operating point in acquisition",
        "icp_track": "pump operating point with PB held high", "r": "filter at the corner's rscale",
        "c1": "filter at the corner's cscale", "c2": "filter at the corner's cscale",
        "preset_tau": "bias, pump and filter with PRESET rising 0.1 V either side of VMID, slowest fit",
        "bias_start": "bias from a 1 ns supply ramp",
        "vc_high": "bias operating point", "vc_low": "bias operating point",
    }
    params = {
        "corner": corner, "vdd": vdd, "vmid": vmid, "vctrl_points": points, "band_hz": found["bands"],
        "supply_per_volt": found["supply"], "ring_gain": ring_gain(tuning, vmid),
        "d_ref": balance["reference_delay_ps"] * 1e-12, "d_ring": ring_delay, "flip": balance["offset_ps"] * 1e-12,
        "decision_delay": decision, "strobe": strobe,
        "pb_delay": pb_delay, "pb_width": found["strobe"]["pb_width"],
        "kick": feed["pulse"], "first_cycle": feed["recovery"], "injection_gain": gain,
        "r2_offset": blocks.r2_offset(reading_result["visits"]),
        "sel_lead": sel_lead, "sel_width": sel_width,
        "icp_acquire_up": acquire_up, "icp_acquire_down": acquire_down,
        "icp_track": {gain_name: [abs(currents[f"{gain_name}_push"]), abs(currents[f"{gain_name}_pull"])]
                      for gain_name in ("high", "low")},
        "r": FILTER_R * rscale, "c1": FILTER_C1 * cscale, "c2": FILTER_C2 * cscale,
        "preset_tau": found["settle"]["preset_tau"], "bias_start": found["settle"]["bias_start"],
        "vc_high": vc_high, "vc_low": vc_low, "runs": runs,
    }
    code, _, wrong = trim_bench.direct_figure(reading_result, balance["lsb_ps"] * 1e-12)
    measured_error = {"code": code, "error": reading_result["direct"]["codes"][code]["error"]}
    print(f"note: injected-cycle error {measured_error['error'] * 1e12:+.3f} ps measured directly at code {code}, "
          "the worse of the settled pair")
    for line in wrong:
        print(f"note: {line}")
    return model_measure.check_parameters(params), measured_error


def model_runs(params, workdir, measured=None):
    """Cold start at each ratio, and the spur where the direct error is given (its code and error), from
    the output's edges in lock with the trim held at that code and the model's error moved onto the
    measured one."""
    folder = Path(workdir) / "model"
    package = model_measure.write_parameters(params, folder / "biome_params.sv")
    images = {top: model_measure.build(top, package, folder) for top in ("cold_start_tb", "lock_tb")}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {divide: pool.submit(model_measure.run, images["cold_start_tb"], folder, {"ndiv": divide},
                                    ["cold_start_us", "locked", "last_error_ps"])
                for divide in COLD_START_RATIOS}
        starts = {divide: job.result() for divide, job in jobs.items()}
    fired = sum(found["assert_failures"] for found in starts.values())
    for divide, found in starts.items():
        print(f"note: model cold start at N = {divide}: lock at {found['cold_start_us']} us, band "
              f"{found.get('band')}, trim {found.get('trim')}, VCTRL {found.get('vctrl_v')} V, "
              f"{found['assert_failures']} assertions fired")
        print(f"note: model states at N = {divide}: {found.get('state_history')}")
        for line in found["asserts"][:10]:
            print(f"note: model at N = {divide}: {line}")
    unlocked = [divide for divide, found in starts.items() if found["locked"] != 1]
    figures = {"assert_failures": fired}
    if unlocked:
        print(f"note: the model did not lock at N = {', '.join(map(str, unlocked))} within its run")
    else:
        figures["cold_start_us"] = max(found["cold_start_us"] for found in starts.values())

    if measured is not None:
        code, error = measured["code"], measured["error"]
        held = {"hold_trim": code}
        own = model_measure.run(images["lock_tb"], folder, held | {"edges": "own_" + SPUR_RECORD},
                                ["mean_error_ps", "error_spread_ps"])
        shift = error * 1e12 - own["mean_error_ps"]
        fed = model_measure.run(images["lock_tb"], folder, held | {"edges": SPUR_RECORD, "flip_shift_ps": f"{shift:.4f}"},
                                ["mean_error_ps", "error_spread_ps", "locked", "lock_dropped"])
        figures["assert_failures"] += own["assert_failures"] + fed["assert_failures"]
        print(f"note: model in lock at N = 16 with the trim held at code {code}: {own['mean_error_ps']:+.3f} ps of "
              f"injected-cycle error on average; with the sampler's flip moved {shift:+.3f} ps, "
              f"{fed['mean_error_ps']:+.3f} ps (spread {fed['error_spread_ps']:.3f} ps) against {error * 1e12:+.3f} ps "
              "measured directly there")
        if fed["locked"] != 1 or fed["lock_dropped"]:
            raise MeasureError("the model lost lock while its output's edges were recorded")
        if abs(fed["mean_error_ps"] * 1e-12 - error) > ALIGNED:
            raise MeasureError(f"the model settled {fed['mean_error_ps'] - error * 1e12:+.3f} ps from the direct "
                               f"error, more than {ALIGNED * 1e12:.1f} ps")
        edges = model_measure.read_edges(folder / SPUR_RECORD)
        figures["spur_dbc"] = model_measure.spur_dbc(edges, F_TARGET / N_DIV)
        print(f"note: spur from {edges.size} output edges over the recorded reference cycles, the trim held at the "
              "worse code of the settled pair rather than stepping between the two")
    return figures


def model_bench(env, workdir, vdd, vmid):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("environment lacks SIGNOFF_CORNER")
    params, measured = model_parameters(env, workdir, vdd, vmid, corner)
    path = Path(workdir) / "params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")
    print(f"note: the model's parameters are in {path.name} of the run folder")
    figures = model_runs(params, workdir, measured)
    for name in ("cold_start_us", "spur_dbc"):
        if name in figures:
            print(f"{name} = {figures[name]:.3f}")
    print(f"assert_failures = {figures['assert_failures']}")
    if "cold_start_us" not in figures:
        raise MeasureError("the model did not lock at every ratio, so no cold-start time is printed")


def step_agreement(workdir, vdd, op, trim, settle, corner):
    """The model's run from the settling run's start against the settling run itself.

    The model takes this corner's committed parameters, which the model bench writes, with the
    settling run's band, trim and starting VCTRL.
    """
    source = MODEL_PARAMS / f"{corner}.json"
    if not source.is_file():
        raise BenchError(f"{source.relative_to(ROOT)} is missing, so the model cannot run at {corner}")
    params = json.loads(source.read_text())
    folder = Path(workdir) / "model"
    package = model_measure.write_parameters(params, folder / "biome_params.sv")
    image = model_measure.build("step_tb", package, folder)
    cycles = settle["cycles"]
    found = model_measure.run(image, folder, {"band": op["band"], "trim": trim, "vctrl": f"{op['vctrl']:.6f}",
                                              "cycles": cycles, "track": "step_track.txt"},
                              ["cycles_written", "lock_cycles"])
    model_track = model_measure.read_step(folder / "step_track.txt")
    table = settle["table"]
    transistor_track = agreement.transistor_track(table["time"], table["ref"], table["fb"], table["vctrl"], vdd,
                                                  settle["step_time"], min(cycles, model_track[0].size))
    gaps = agreement.gaps(transistor_track, model_track, PHASE_STEP)
    print(f"note: model step run from {source.relative_to(ROOT)}: lock at cycle {found['lock_cycles']:.0f}, "
          f"{found['assert_failures']} assertions fired")
    print(f"note: model against the settling run over {gaps['edges']} reference edges: phase gap "
          f"{gaps['phase_pct']:.1f}% of the step at edge {gaps['phase_edge']}, VCTRL gap {gaps['vctrl_pct']:.1f}% of "
          f"the settling run's {gaps['excursion'] * 1e3:.2f} mV excursion at edge {gaps['vctrl_edge']}")

    # Both fits take the edges from the settling run's first PFD-driven one to its handover.
    try:
        t, lags, first = acquisition.phase_errors(table["time"], table["ref"], table["fb"], table["inj_en"],
                                                  table["cp_mode"], vdd, settle["step_time"])
        fitted = {"settling run": acquisition.fit(t, lags, FILTER_C2 / FILTER_C1)}
        model_lags = model_track[0][first:first + t.size]
        fitted["model"] = acquisition.fit(t[:model_lags.size], model_lags, FILTER_C2 / FILTER_C1)
        for name, (omega, damping, rms) in fitted.items():
            print(f"note: {name}: natural frequency {omega / 1e6:.2f} Mrad/s, damping {damping:.3f}, "
                  f"{rms * 1e12:.1f} ps rms off the fit over {t.size} edges from edge {first}")
    except MeasureError as error:
        print(f"note: no natural frequency or damping fitted to both runs: {error}")
    print(f"step_agreement_pct = {agreement.agreement_pct(gaps):.2f}")
    return found["assert_failures"]


def model_step(workdir, vdd, op, trim, settle):
    """The agreement with the model, whose failure leaves its row unmeasured and the rest of the bench standing."""
    try:
        step_agreement(workdir, vdd, op, trim, settle, os.environ.get("SIGNOFF_CORNER", ""))
    except (BenchError, MeasureError, model_measure.ModelError) as error:
        print(f"note: no step_agreement_pct, because the model's step run failed: {error}")


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench of biome-pulse")
    parser.add_argument("mode", choices=["loop", "period", "whole", "fit", "preset", "model"],
                        help="loop: the settling and transistor runs; whole: the settling run on transistors alone; "
                             "fit: the oscillator's fit to the balance run and stage 1's feedthrough figures; "
                             "preset: the settling run alone from VMID; model: the model's parameters from block "
                             "runs, then the model's cold start, lock and spur")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args()
    if args.mode == "loop" and os.environ.get("LOOP_WHOLE") == "1":
        args.mode = "whole"
        print("note: LOOP_WHOLE=1, so the settling run is on transistors alone and the transistor runs are left out")
    if args.mode == "loop" and os.environ.get("LOOP_FIT") == "1":
        args.mode = "fit"
        print("note: LOOP_FIT=1, so only the ring session, the balance run and the fits are run")
    if args.mode == "loop" and os.environ.get("LOOP_SETTLE") == "1":
        args.mode = "settle"
        print("note: LOOP_SETTLE=1, so the settling run and the model's step run are run and the transistor runs "
              "are left out")
    if args.mode == "loop" and os.environ.get("LOOP_PRESET") == "1":
        args.mode = "preset"
        print("note: LOOP_PRESET=1, so the settling run starts with VCTRL and C1 at the corner's VMID and the "
              "transistor runs are left out")

    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    vdd = spicebench.vdd(env)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))
    for image in (VVP, TRACKING_VVP):
        (workdir / image.name).unlink(missing_ok=True)
        if not image.exists():
            raise BenchError(f"{image.relative_to(ROOT)} is missing: run make rtl first")
        (workdir / image.name).symlink_to(image)

    vmid = spicebench.corner_vmid(env, workdir)
    print(f"note: VMID {vmid:.4f} V at this corner, from a DC run of the bias")
    if args.mode == "model":
        model_bench(env, workdir, vdd, vmid)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"note: the model bench used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes")
        return
    band, vctrl, kvco, tuning = operating_point(env, workdir, vdd, vmid)
    op = {"band": band, "vctrl": vctrl, "kvco": kvco, "tuning": tuning}
    print(f"note: band {band}, VCTRL {vctrl:.4f} V for {F_TARGET / 1e9:.3f} GHz, KVCO {kvco / 1e9:.3f} GHz/V")
    pump = None
    if args.mode not in ("period", "fit"):
        op["bias"], (currents, pump, leak, drift) = bias_point(env, workdir, vctrl, vdd)
        print("note: loop runs start with the bias at its operating point, " +
              ", ".join(f"{node} {value:.4f} V" for node, value in op["bias"].items()))
        print("note: tracking current into C1 with PB held high, " +
              ", ".join(f"{name} {current * 1e6:+.3f} uA" for name, current in currents.items()))
        print(f"note: C1 drift with the pump parked at {vctrl:.4f} V: {drift * 1e-3:+.4f} mV/us "
              f"({leak * 1e9:+.4f} nA into C1 and VCTRL over C1 and C2, "
              f"{(FILTER_C1 + FILTER_C2) * corner_scale('cscale') * 1e12:.1f} pF), "
              f"{drift * 10e-6 * 1e3:+.3f} mV over a 10 us sleep")
    found = balance_bench.balance(env, workdir, vdd, band, vctrl,
                                  trim_bench.reading if args.mode == "period" else None)
    if args.mode == "period":
        period_error(found)
        return
    steady = ring_fit.steady_part(found["table"], [s["ref"] for s in found["placed"]])
    for line in ring_fit.feedthrough_lines(ring_fit.feedthrough(steady, vdd)):
        print(f"note: {line}")
    if args.mode == "fit":
        fits(workdir, vdd, op, found)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"note: ring session, balance run and fits used {(used.ru_utime + used.ru_stime) / 60:.1f} CPU-minutes")
        return
    trim = found["code"]
    print(f"note: TRIM preset to the balance code {trim} measured at this corner")

    if args.mode == "whole":
        settle = attempts("whole", lambda limit, attempt: settling(env, workdir, vdd, op, trim, "", pump, limit,
                                                                    attempt, args.cycles, "transistor"))
        save(workdir, settle, "whole")
        result = settle["result"]
        for name in loop_measure.FIGURES:
            show(name, result[name], "whole transistor run")
        for flag in result["flags"]:
            print(f"note: {flag}")
        return

    parameters = fits(workdir, vdd, op, found)
    if args.mode == "preset":
        settle = attempts("preset", lambda limit, attempt: settling(env, workdir, vdd, op, trim, parameters, pump,
                                                                     limit, attempt, args.cycles, vctrl=vmid))
        save(workdir, settle, "preset")
        print(f"note: settling run from VMID: VCTRL and C1 start at {vmid:.4f} V, {(vmid - vctrl) * 1e3:+.1f} mV "
              f"from the 4 GHz voltage in band {band}")
        report_settling(settle)
        print("note: no acquisition fit, since this run starts with a frequency error and not a phase step alone")
        return

    if args.mode == "settle":
        settle = attempts("settle", lambda limit, attempt: settling(env, workdir, vdd, op, trim, parameters, pump,
                                                                     limit, attempt, args.cycles))
        save(workdir, settle, "settle")
        report_settling(settle)
        acquisition_fit(settle, vdd, hand_figures(kvco))
        model_step(workdir, vdd, op, trim, settle)
        return

    balanced = found["errors_ps"][trim] * 1e-12
    free = found["free_period_ps"] * 1e-12
    presets = {}
    for name, sign in (("long", 1), ("short", -1)):
        presets[name], error = off_balance_voltage(vctrl, kvco, free, balanced + sign * OFF_BALANCE)
        print(f"note: {name} transistor run preset to VCTRL {presets[name]:.5f} V for "
              f"{(balanced + sign * OFF_BALANCE) * 1e12:+.2f} ps of injected-cycle error, "
              f"{OFF_BALANCE * 1e12:.0f} ps {name} of the balance code's {balanced * 1e12:+.2f} ps "
              f"({error * 1e12:+.2f} ps at {vctrl:.5f} V from the balance run's free period)")

    # The three runs share nothing, so they run side by side.
    with ThreadPoolExecutor(max_workers=3) as pool:
        settle_job = pool.submit(attempts, "settle", lambda limit, attempt: settling(
            env, workdir, vdd, op, trim, parameters, pump, limit, attempt, args.cycles))
        jobs = {name: pool.submit(attempts, name, lambda limit, attempt, preset=preset: transistor(
            env, workdir, vdd, op, trim, preset, pump, limit, attempt)) for name, preset in presets.items()}
        settle = settle_job.result()
        runs = {name: job.result() for name, job in jobs.items()}
    save(workdir, settle, "settle")
    for name, run in runs.items():
        save(workdir, run, name)
    report_settling(settle, ("lock_cycles", "injected_cycles"))
    report_transistor(runs, pump, vdd, op, free)
    report_hold(settle, runs)
    acquisition_fit(settle, vdd, hand_figures(kvco))
    model_step(workdir, vdd, op, trim, settle)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, model_measure.ModelError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
