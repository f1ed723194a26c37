#!/usr/bin/env python3
import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
import session as ngspice_session  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, pwl  # noqa: E402
from measure import balance as balance_measure  # noqa: E402
from measure.edges import MeasureError, crossings  # noqa: E402

N_DIV = 16

# RUN TIMING (s)
EDGE = ring_bench.EDGE
RAMP = 1.0e-9
RELEASE = 1.5e-9
SETTLE = 0.5e-9          # ring start-up left out of its free period
QUIET = 1.2e-9           # free run measured before the first probe
PROBE_HIGH = 0.6e-9      # reference pulse of a probe, and the least gap after it
TRIM_SETTLE = 1.0e-9     # code change to the next reference edge, at least
PROBE_PAUSE = 0.4e-9     # source edge to the pause that reads a probe
PAUSE = 1.0e-9           # source edge to the pause that reads an injected cycle
DECISION = 0.3e-9        # buffered reference edge to the read of EARLY
GUARD = 1.0e-9           # least time from INJ_EN to the window it serves
STOP_BOUND = 200e-9      # nominal end of the transient, which the bench always leaves earlier
# At ff_cold the run lost its time step at 21 ns with a 2.0 ps limit, so it starts at 1.7 ps.
STEP_LIMITS = (1.7e-12, 1.4e-12)

# First guesses, used only to aim the first probes
BUFFER_GUESS = 15e-12
STROBE_GUESS = 25e-12
STEP_GUESS = 0.75e-12

# The slowest code comes first, from the rest since power-up, because its trim node
# settles too slowly between probes for a full measure of the range.
PROBE_ORDER = (63, 0)
FIRST_CODE = PROBE_ORDER[0]

# COUNTS
PROBES = 5
EXTRA_PROBES = 3         # while waiting for the window to inject in
CYCLES = 6               # injected reference cycles judged, the first included
VERNIERS = 1
PLACEMENTS = (5e-12, -5e-12)    # REF against the steady cycles' phase, one cycle each, for stage 1's gain

# Saved as well for the loop bench, which fits its behavioural ring and divider to this run.
FIT_COLUMNS = (tuple(f"v(xr.{rail}{k})" for k in (2, 3) for rail in "pn")
               + tuple(f"v(t{rail}{k})" for k in (1, 2, 3, 4) for rail in "pn") + ("v(fb)", "v(ring_hold)"))



# BLOCKS
# The window bench runs the same blocks and loads.
BLOCKS = """* RING, DIVIDER, WINDOW, SAMPLER AND OUTPUT BUFFER AS IN THE MDLL
xr ref sel ring_hold tc vctrl b0 b1 b2 b3 b4 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd 0 ring
xdiv tn3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb tc vdd 0 divider
xwin tc tn1 tp2 tn2 ref inj_en skip trim0 trim1 trim2 trim3 trim4 trim5 done sel in_win stb pb vdd 0 window_gen
xsamp stb tp4 tn4 early done vdd 0 sampler
xbuf tp2 tn2 clk_p clk_n vdd 0 out_buffer

* LOADS OF THE BLOCKS LEFT OUT
* PB and EARLY drive the charge pump's input gates (2 and 1 fins), FB the PFD's
* (2 p-fins, 3 n-fins), and the logic takes FB, EARLY and IN_WIN through kit inverters.
Npb_p pb_load pb vdd vdd pmos_lvt l=20n nfin=2
Npb_n pb_load pb 0 0 nmos_lvt l=20n nfin=2
Near_p early_load early vdd vdd pmos_lvt l=20n nfin=1
Near_n early_load early 0 0 nmos_lvt l=20n nfin=1
Nfb_p fb_load fb vdd vdd pmos_lvt l=20n nfin=2
Nfb_n fb_load fb 0 0 nmos_lvt l=20n nfin=3
Cpb_load pb_load 0 {cwire}
Cear_load early_load 0 {cwire}
Cfb_load fb_load 0 {cwire}
xlogic_fb fb vb 0 fb_logic INVx1_ASAP7_75t_R
xlogic_early early vb 0 early_logic INVx1_ASAP7_75t_R
xlogic_in_win in_win vb 0 in_win_logic INVx1_ASAP7_75t_R
Cclk_p clk_p 0 50f
Cclk_n clk_n 0 50f

* WIRE LOAD OF THE NETS BETWEEN BLOCKS
Cw_sel sel 0 {cwire}
Cw_tc tc 0 {cwire}
Cw_stb stb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_done done 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_tp1 tp1 0 {cwire}
Cw_tn1 tn1 0 {cwire}
Cw_tp2 tp2 0 {cwire}
Cw_tn2 tn2 0 {cwire}
Cw_tp3 tp3 0 {cwire}
Cw_tn3 tn3 0 {cwire}
Cw_tp4 tp4 0 {cwire}
Cw_tn4 tn4 0 {cwire}

* A resting BSIM-CMG circuit crawls at femtosecond steps with the default abstol of 1 pA.
.options method=trap abstol=1e-10
.end
"""


def controls():
    """REF, RING_HOLD, INJ_EN and SKIP from sources that the bench rewrites, through kit buffers."""
    hold = pwl([(0, "{vdd}"), (RELEASE, "{vdd}"), (RELEASE + EDGE, 0)])
    return f"""* REFERENCE AND CONTROLS THROUGH KIT BUFFERS
Vrefsrc refsrc 0 PWL(0 0)
xbuf_ref refsrc vb 0 ref BUFx2_ASAP7_75t_R
Vholdsrc hold_src 0 {hold}
xbuf_hold hold_src vb 0 ring_hold BUFx2_ASAP7_75t_R
Vinjsrc inj_src 0 PWL(0 0)
xbuf_inj inj_src vb 0 inj_en BUFx2_ASAP7_75t_R
Vskipsrc skip_src 0 PWL(0 0)
xbuf_skip skip_src vb 0 skip BUFx2_ASAP7_75t_R"""


# DECK

def deck(env, band, vctrl):
    bands = "\n".join(f"Vb{bit} b{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}" for bit in range(5))
    ndiv = "\n".join(f"Vndiv{bit} ndiv{bit} 0 {'{vdd}' if (N_DIV >> bit) & 1 else 0}" for bit in range(5))
    trim = "\n".join(f"Vtrim{bit} trim{bit} 0 PWL(0 {'{vdd}' if (FIRST_CODE >> bit) & 1 else 0})"
                     for bit in range(6))
    return f"""biome-pulse sampler balance against the trim code
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}
.include {ROOT / 'spice' / 'ring.spice'}

* SUPPLIES
* The window generator has no operating point at some trim codes, so the
* blocks power up from a ramp. The bench's buffers have a supply of their own.
Vdd vdd 0 {pwl([(0, 0), (RAMP, "{vdd}")])}
Vvb vb 0 {{vdd}}
Vctrl vctrl 0 {vctrl:.6g}

* STATIC CODES
{bands}
{ndiv}

* TRIM, STEPPED BY THE BENCH AFTER THE REFERENCE'S FALLING EDGE
{trim}

{controls()}

{BLOCKS}"""


# NGSPICE SESSION

class Session(ngspice_session.Session):
    """Paused between reference cycles while the bench chooses the next code."""

    def __init__(self, name, text, workdir, step_limit):
        super().__init__(name, text, workdir, step_limit, STOP_BOUND,
                         {column: column for column in balance_measure.COLUMNS[1:] + FIT_COLUMNS})

    def table(self, names=None):
        table = super().table(names)
        if table["time"][-1] >= STOP_BOUND * (1 - 1e-6):
            raise BenchError(f"the transient reached its nominal end, see {self.log_path}")
        return table


# SCHEDULE

class Stimulus:
    """Reference, trim and injection-enable waveforms, extended as the run goes."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.reference = [(0.0, 0.0)]
        self.trim = [[(0.0, ((FIRST_CODE >> bit) & 1) * vdd)] for bit in range(6)]
        self.inject = [(0.0, 0.0)]
        self.skips = [(0.0, 0.0)]
        self.code = FIRST_CODE
        self.width = None

    def pulse(self, rise, width):
        self.reference += [(rise, 0.0), (rise + EDGE, self.vdd), (rise + width, self.vdd),
                           (rise + width + EDGE, 0.0)]
        self.width = width

    def set_code(self, code, at):
        for bit, points in enumerate(self.trim):
            old, new = (self.code >> bit) & 1, (code >> bit) & 1
            if old != new:
                points += [(at, old * self.vdd), (at + EDGE, new * self.vdd)]
        self.code = code

    def enable(self, at):
        self.inject += [(at, 0.0), (at + EDGE, self.vdd)]

    def skip(self, asserted, at):
        old, new = (0.0, self.vdd) if asserted else (self.vdd, 0.0)
        self.skips += [(at, old), (at + EDGE, new)]

    def send(self, session):
        session.alter("vrefsrc", self.reference)
        session.alter("vinjsrc", self.inject)
        session.alter("vskipsrc", self.skips)
        for bit, points in enumerate(self.trim):
            session.alter(f"vtrim{bit}", points)


def next_edge(edges, period, earliest):
    """The first of a periodic train of edges, extrapolated from its last one, at or after earliest."""
    last = float(edges[-1])
    return last + period * max(0, math.ceil((earliest - last) / period))


def probe(session, stimulus, vdd, samples, start, deadline=math.inf):
    """One reference pulse with injection off: the sampler's decision against a free-running stage-4 edge.

    Returns None, and changes nothing, when the pulse would end after deadline.
    """
    table = session.table()
    found = balance_measure.edges(table, vdd)
    now = float(table["time"][-1])
    probes = [s for s in samples if not s["injected"]]
    period = start["period"]
    target = balance_measure.probe_target(probes, start["chain"])

    delays = balance_measure.strobe_delays(probes) if probes else {}
    if len(probes) < len(PROBE_ORDER):
        code = PROBE_ORDER[len(probes)]
    else:
        code = round(balance_measure.balance_code(probes, target, 0.0))
    if code in delays:
        strobe_delay = delays[code]
    elif len(delays) >= 2:
        strobe_delay = np.interp(code, sorted(delays), [delays[c] for c in sorted(delays)])
    else:
        strobe_delay = STROBE_GUESS + STEP_GUESS * code
    buffer = np.mean([s["ref"] - s["source"] for s in probes]) if probes else BUFFER_GUESS

    earliest = now + EDGE
    if probes:
        earliest = max(earliest, probes[-1]["source"] + 2 * PROBE_HIGH)
    change = max(now, probes[-1]["source"] + PROBE_HIGH if probes else now) + EDGE
    if code != stimulus.code:
        earliest = max(earliest, change + TRIM_SETTLE)
    offset = target - strobe_delay - buffer
    rise = next_edge(found["stage4"], period, earliest - offset) + offset
    if rise + PROBE_HIGH + EDGE > deadline:
        return None
    if code != stimulus.code:
        stimulus.set_code(code, change)
    stimulus.pulse(rise, PROBE_HIGH)
    stimulus.send(session)

    table = session.run_to(rise + PROBE_PAUSE)
    found = balance_measure.edges(table, vdd)
    sample = balance_measure.strobe(found, table, vdd, rise, period, DECISION, injected=False)
    sample |= {"code": code, "source": rise}
    print(f"note: probe {len(probes) + 1} at code {code}: strobe {sample['strobe_delay'] * 1e12:.2f} ps after "
          f"the reference, {sample['skew'] * 1e12:.2f} ps after a free-running stage-4 edge, "
          f"{sample['data_skew'] * 1e12:+.2f} ps from the delayed data, decision "
          f"{'early' if sample['early'] else 'late'}")
    return sample


def terminal_counts(session, vdd, after):
    """Rising edges of TC after the given time, simulating on to the first one if there is none yet."""
    level = vdd / 2
    table = session.table()
    rises = crossings(table["time"], table["v(tc)"], level, "rise")
    if not rises[rises > after].size:
        if table["v(tc)"][-1] > level:
            table = session.run_until(f"v(tc) < {level:.6g}")
        table = session.run_until(f"v(tc) > {level:.6g}")
        if table["v(tc)"][-1] < level:
            raise BenchError(f"the run paused at {table['time'][-1] * 1e9:.3f} ns before TC rose")
        rises = crossings(table["time"], table["v(tc)"], level, "rise")
    return table, rises[rises > after]


def injected_cycle(session, stimulus, vdd, samples, rise, period, **flags):
    table = session.run_to(rise + PAUSE)
    found = balance_measure.edges(table, vdd)
    sample = balance_measure.strobe(found, table, vdd, rise, period, DECISION, injected=True)
    sample |= {"code": stimulus.code, "source": rise, **flags}
    count = sum(s["injected"] for s in samples)
    label = (" (first injection)" if flags.get("catch") else " (reference shifted)" if flags.get("shifted")
             else " (after the first injection)" if flags.get("settling") else "")
    kind = "injected"
    if "placed" in flags:
        kind, label = "placed", f" (REF placed {flags['placed'] * 1e12:+.1f} ps from the steady cycles' phase)"
    print(f"note: {kind} cycle {count} at code {sample['code']}{label}: strobe "
          f"{sample['strobe_delay'] * 1e12:.2f} ps after the reference, {sample['skew'] * 1e12:.2f} ps after the "
          f"own stage-4 edge, decision {'early' if sample['early'] else 'late'}")
    samples.append(sample)
    return found


def place(session, stimulus, vdd, samples, period, held=False):
    """Injected cycles with REF placed PLACEMENTS from the steady cycles' phase, after them.

    Each REF is placed against the injected edge before it, since the ring and its select window
    run free from that edge. The cycles stay out of the balance, which they would move by the
    reference path's gain. Held samples follow each other one reference period apart, and their
    phase is the mean time from each injected edge to the next source rise, which stays true
    whatever the injected-cycle error.
    """
    steady = [s for s in samples if balance_measure.steady(s)]
    lead = float(np.mean([s["ref"] - s["source"] + s["reference_delay"] for s in steady]))
    lag = float(np.mean([after["source"] - before["edge"] for before, after in zip(samples, samples[1:])])) \
        if held else N_DIV * period - lead
    placed = []
    for offset in PLACEMENTS:
        rise = (placed or samples)[-1]["edge"] + lag + offset
        stimulus.pulse(rise, N_DIV * period / 2)
        stimulus.send(session)
        injected_cycle(session, stimulus, vdd, placed, rise, period, placed=offset)
    return placed


def search(env, workdir, vdd, band, vctrl, step_limit, name, reading=None, placing=False):
    """One session: probes while the ring runs free, then injected cycles at the codes around the balance.

    reading, where given, goes on in the same session from the last injected cycle, and with placing set
    the placed cycles follow the reading's direct error.
    """
    session = Session(name, deck(env, band, vctrl), workdir, step_limit)
    try:
        # FREE RUN
        quiet = RELEASE + SETTLE + QUIET
        table = session.run_to(quiet)
        found = balance_measure.edges(table, vdd)
        period = balance_measure.free_period(found["stage1"], RELEASE + SETTLE, quiet)
        start = {"period": period, "chain": balance_measure.chain_delay(found, RELEASE + SETTLE, quiet),
                 "ring_delay": balance_measure.ring_delay(found, RELEASE + SETTLE, quiet - period)}
        reference_period = N_DIV * period
        print(f"note: ring free period {period * 1e12:.3f} ps with injection off")

        # PROBES
        stimulus = Stimulus(vdd)
        samples = []
        for _ in range(PROBES):
            samples.append(probe(session, stimulus, vdd, samples, start))

        # WINDOWS
        # Enabling injection while a select window is open, with the reference low, stops
        # the ring for good, since SEL then closes only on the ring's own edges. So INJ_EN
        # rises between two windows, placed from a terminal count seen with injection off.
        table, counts = terminal_counts(session, vdd, RELEASE + SETTLE)
        now = float(table["time"][-1])
        window = counts[-1] + reference_period * max(1, math.ceil((now + GUARD - counts[-1]) / reference_period))
        for _ in range(EXTRA_PROBES):
            extra = probe(session, stimulus, vdd, samples, start, window - GUARD)
            if extra is None:
                break
            samples.append(extra)

        # FIRST INJECTION
        # The reference meets the ring's own stage-4 edge in that window, near where it
        # will sit in steady injection, so that the ring settles in a cycle.
        flip = balance_measure.flip_estimate(samples, start["chain"])
        table = session.table()
        stimulus.set_code(round(balance_measure.balance_code(samples, flip, 0.0)),
                          max(float(table["time"][-1]), samples[-1]["source"] + PROBE_HIGH) + EDGE)
        stimulus.enable(window - GUARD / 2)
        stimulus.send(session)
        table = session.run_to(window - GUARD / 4)
        if table["v(tc)"][-1] > vdd / 2:
            raise BenchError(f"TC is high at {table['time'][-1] * 1e9:.3f} ns, before the window expected at "
                             f"{window * 1e9:.3f} ns")
        table, _ = terminal_counts(session, vdd, window - GUARD / 4)
        found = balance_measure.edges(table, vdd)
        now = float(table["time"][-1])
        buffer = float(np.mean([s["ref"] - s["source"] for s in samples]))
        rise = next_edge(found["stage1"], period, now) - start["ring_delay"] - buffer
        if rise < now + EDGE:
            raise BenchError(f"the ring's own edge at {(rise + buffer) * 1e9:.4f} ns follows the terminal count "
                             "too closely for the reference to meet it")
        stimulus.pulse(rise, reference_period / 2)
        stimulus.send(session)
        found = injected_cycle(session, stimulus, vdd, samples, rise, period, catch=True, shifted=True)

        # INJECTED CYCLES
        # Each reference period is N times the ring's free period in the span before it.
        # Enabling injection alone moves that period by 0.04 to 0.08%, and N times that
        # would shift the sampler's balance by up to three codes.
        verniers = 0
        while sum(s["injected"] for s in samples) < CYCLES:
            injected = [s for s in samples if s["injected"]]
            steady = [s for s in injected if balance_measure.steady(s)]
            if steady:
                lag = float(np.mean([s["strobe_delay"] - s["skew"] for s in steady]))
            elif len(injected) > 1:
                settling = injected[1]
                lag = (settling["strobe_delay"] - settling["skew"] + settling["reference_delay"]
                       - injected[0]["reference_delay"])
            else:
                lag = injected[0]["reference_delay"] - start["ring_delay"]
            flip = balance_measure.flip_estimate(samples, start["chain"])
            code = balance_measure.next_code(samples, balance_measure.balance_code(samples, flip, lag))
            shift, flags = 0.0, {"settling": len(injected) == 1}
            if code is None:
                if verniers >= VERNIERS:
                    break
                code, shift = balance_measure.vernier_shift(samples)
                flags = {"shifted": True}
                verniers += 1
            stimulus.set_code(code, rise + reference_period / 2 + EDGE)
            if len(injected) == 1:
                stimulus.send(session)
                table = session.run_to(rise + (N_DIV - 2) * period)
                found = balance_measure.edges(table, vdd)
                period = balance_measure.free_period(found["stage1"], samples[-1]["edge"], float(table["time"][-1]))
                print(f"note: ring free period {period * 1e12:.3f} ps after the first injection, so the reference "
                      f"period is {N_DIV * period * 1e12:.2f} ps ({1e-6 / (N_DIV * period):.3f} MHz)")
            else:
                edges = [s["edge"] for s in injected[-2:]]
                period = balance_measure.spans(found, edges, N_DIV)[0]["free_period"]
            reference_period = N_DIV * period
            rise += reference_period + shift
            stimulus.pulse(rise, reference_period / 2)
            stimulus.send(session)
            found = injected_cycle(session, stimulus, vdd, samples, rise, period, **flags)

        edges = [s["edge"] for s in samples if s["injected"]]
        span_list = balance_measure.spans(found, edges, N_DIV)
        placed = place(session, stimulus, vdd, samples, period) if reading is None else []
        table = session.table()
        extra = None
        if reading is not None:
            search_end = float(table["time"][-1])
            extra = reading(session, stimulus, vdd, samples, span_list, {"rise": rise, "period": period})

            # Placed after the direct error, whose last code's edges are held steady at one code, so
            # that a trim that cannot reach the balance still leaves a steady phase to place from.
            if placing:
                direct = extra["direct"]
                placed = place(session, stimulus, vdd, direct["held"], direct["period"], held=True)
                table = session.table()
                extra |= {"search_end": search_end}
        return samples, span_list, reference_period, table, extra, placed
    finally:
        session.close()


# BALANCE

def balance(env, workdir, vdd, band, vctrl, reading=None, placing=False):
    """Trim code at which the sampler's decision changes sign, on transistors at this corner.

    Values in the result are in ps. The errors of both codes come from the measured delays and
    the sampler's flip point, which is known within error_bound_ps. Without a reading the placed
    cycles follow the search in the same run (placed), with a reading and placing set they follow its
    direct error, and the table holds them.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spicebench.spice_init(workdir)
    if "KIT_CELLS" not in env:
        env = dict(env, KIT_CELLS=str(spicebench.kit_cells(workdir)))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    samples, spans, reference_period, table, extra, placed = spicebench.attempts(
        "balance", STEP_LIMITS, lambda limit, name: search(env, workdir, vdd, band, vctrl, limit, name, reading, placing))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    found = balance_measure.summary(samples, spans)
    low, high = found["codes"]
    try:
        free = balance_measure.flip_bracket([s for s in samples if not s["injected"]])
    except MeasureError as error:
        free = (None, None)
        print(f"note: the probes do not bracket the flip point ({error})")
    result = {
        "code": found["code"],
        "codes": (low, high),
        "errors_ps": {code: value * 1e12 for code, value in found["errors"].items()},
        "error_bound_ps": found["error_bound"] * 1e12,
        "lsb_ps": found["lsb"] * 1e12,
        "step_ps": found["step"] * 1e12,
        "range_ps": found["range"] * 1e12,
        "strobe_delay_ps": {code: value * 1e12 for code, value in found["strobe_delays"].items()},
        "reference_delay_ps": found["reference_delay"] * 1e12,
        "ring_delay_ps": found["ring_delay"] * 1e12,
        "offset_ps": found["offset"] * 1e12,
        "offset_bracket_ps": tuple(value * 1e12 for value in found["offset_bracket"]),
        "free_offset_bracket_ps": tuple(None if value is None else value * 1e12 for value in free),
        "free_period_ps": found["free_period"] * 1e12,
        "reference_period_ps": reference_period * 1e12,
        "span_errors_ps": [value * 1e12 for value in found["span_errors"]],
        "lags_ps": [value * 1e12 for value in found["lags"]],
        "pb_delays_ps": tuple(value * 1e12 for value in found["pb_delays"]),
        "cycles": len(samples),
        "cpu_s": cpu,
        "table": table,
        "reading": extra,
        "placed": placed,
        "samples": samples,
    }
    report(result)
    return result


def report(result):
    low, high = result["codes"]
    errors = result["errors_ps"]
    print(f"note: the sampler's decision changes sign between trim codes {low} and {high}, "
          f"balance code {result['code']}")
    print(f"note: injected-cycle error {errors[low]:+.2f} ps at code {low} and {errors[high]:+.2f} ps at code "
          f"{high}, each within {result['error_bound_ps']:.2f} ps")
    print(f"note: trim step {result['lsb_ps']:.3f} ps on average over codes 0 to 63, {result['step_ps']:.3f} ps "
          f"from {low} to {high}, range {result['range_ps']:.2f} ps")
    print(f"note: reference path {result['reference_delay_ps']:.2f} ps, ring path {result['ring_delay_ps']:.2f} ps, "
          f"sampler flip {result['offset_ps']:.2f} ps after the own stage-4 edge")
    free = result["free_offset_bracket_ps"]
    if None not in free:
        print(f"note: the flip lies between {result['offset_bracket_ps'][0]:.2f} and "
              f"{result['offset_bracket_ps'][1]:.2f} ps in injected cycles, and between {free[0]:.2f} and "
              f"{free[1]:.2f} ps against free-running edges")
    lags = result["lags_ps"]
    print(f"note: in steady cycles the own stage-4 edge came {min(lags):.2f} to {max(lags):.2f} ps after the "
          "reference")
    print(f"note: PB started {result['pb_delays_ps'][0]:.2f} to {result['pb_delays_ps'][1]:.2f} ps after STB")
    spans = ", ".join(f"{value:+.2f}" for value in result["span_errors_ps"])
    print(f"note: ring free period {result['free_period_ps']:.3f} ps while injected, spans off by {spans} ps")
    print(f"note: {result['cycles']} strobes judged, ngspice used {result['cpu_s']:.0f} CPU-s")


def main():
    parser = argparse.ArgumentParser(description="sampler balance against the trim code, for runs by hand")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    args = parser.parse_args()
    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))
    balance(env, workdir, spicebench.vdd(env), args.band, args.vctrl)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"balance failed: {error}")
        sys.exit(1)
