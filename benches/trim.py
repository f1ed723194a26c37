import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import balance as balance_bench  # noqa: E402
from spicebench import BenchError  # noqa: E402
from measure import balance as balance_measure  # noqa: E402
from measure import trim as trim_measure  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

N_DIV = balance_bench.N_DIV
EDGE = balance_bench.EDGE
PAUSE = balance_bench.PAUSE
DECISION = balance_bench.DECISION
LOOK_AHEAD = 0.3e-9      # pause before R1's own edge is due, for its extrapolation
SEL_GUARD = 0.4e-9       # SEL must stay low this far either side of the skipped edge


def cpu_seconds(session):
    """CPU time of the session's ngspice so far, or None where /proc does not give it."""
    try:
        fields = Path(f"/proc/{session.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, ValueError, IndexError):
        return None


def reading(session, stimulus, vdd, samples, span_list, state):
    """The background trim read on transistors with R1 held at its balance, from the balance code.

    Each code takes two reference edges. R1 is skipped and placed so that its strobe meets the
    ring's own edge at the sampler's flip point, as tracking holds it. R2 follows one loop period
    later and is injected, and its decision steps the code as the logic does. The reading edge of
    one code is the injected edge R0 of the next.
    """
    found = balance_measure.summary(samples, span_list)
    flip = found["offset"]
    delays = dict(found["strobe_delays"])
    buffer = float(np.mean([s["ref"] - s["source"] for s in samples]))
    period = state["period"]
    code = found["code"]
    first_rise = state["rise"]
    injected = samples[-1]
    cpu_start = cpu_seconds(session)

    def error(delay):
        return found["reference_delay"] - found["ring_delay"] - delay + flip

    visits = []
    while True:
        # CODE AND SKIP AT R0'S FALL
        change = first_rise + stimulus.width + EDGE
        if code != stimulus.code:
            stimulus.set_code(code, change)
        stimulus.skip(True, change)
        stimulus.send(session)

        # R1, SKIPPED AT ITS BALANCE
        expected = injected["edge"] + N_DIV * period - found["ring_delay"]
        table = session.run_to(expected - LOOK_AHEAD)
        now = float(table["time"][-1])
        edges = balance_measure.edges(table, vdd)
        period = balance_measure.free_period(edges["stage1"], injected["edge"] + period / 2, now)
        own = trim_measure.own_edge(edges["stage4"], period, expected)
        second_rise = own + flip - trim_measure.delay_at(delays, code) - buffer
        if second_rise < now + EDGE:
            raise BenchError(f"R1 would rise at {second_rise * 1e9:.4f} ns, before the pause that places it")
        width = (second_rise - first_rise) / 2
        stimulus.pulse(second_rise, width)
        stimulus.send(session)
        table = session.run_to(second_rise + PAUSE)
        edges = balance_measure.edges(table, vdd)
        skip = balance_measure.strobe(edges, table, vdd, second_rise, period, DECISION, injected=False)
        if not trim_measure.skipped(table, vdd, skip["ref"] - SEL_GUARD, skip["ref"] + SEL_GUARD):
            raise MeasureError(f"SEL opened with SKIP asserted at the reference edge at {skip['ref'] * 1e9:.4f} ns")

        # R2, ONE LOOP PERIOD LATER
        stimulus.skip(False, second_rise + width + EDGE)
        third_rise = trim_measure.held_rise(first_rise, second_rise, skip["skew"], flip)
        stimulus.pulse(third_rise, width)
        stimulus.send(session)
        table = session.run_to(third_rise + PAUSE)
        edges = balance_measure.edges(table, vdd)
        read = balance_measure.strobe(edges, table, vdd, third_rise, period, DECISION, injected=True)

        delays[code] = float(np.mean([skip["strobe_delay"], read["strobe_delay"]]))
        visit = {"code": code, "early": bool(read["early"]), "error": error(delays[code]),
                 "reading": read["skew"] - flip, "held": skip["skew"] - flip,
                 "reference_delay": read["reference_delay"], "strobe_delay": delays[code]}
        visits.append(visit)
        trim_measure.write(session.deck.parent / "trim_reading.txt", visits)
        lead = visit["reading"] * 1e12
        print(f"note: trim reading {len(visits)} at code {code}: R2 decision {'early' if visit['early'] else 'late'}, "
              f"its own edge {abs(lead):.2f} ps {'before' if lead > 0 else 'after'} the balance, injected-cycle error "
              f"{visit['error'] * 1e12:+.2f} ps, so the skip adds {lead - visit['error'] * 1e12:+.2f} ps to the "
              f"reading (R1 {visit['held'] * 1e12:+.2f} ps off the flip point, strobe {visit['strobe_delay'] * 1e12:.2f}"
              f" ps, reference path {visit['reference_delay'] * 1e12:.2f} ps at R2)")

        following = trim_measure.step(visits)
        if following is None:
            break
        code, first_rise, injected = following, third_rise, read

    cpu_stop = cpu_seconds(session)
    result = trim_measure.settled(visits) | {"visits": visits}
    if cpu_start is not None and cpu_stop is not None:
        result["cpu_s"] = cpu_stop - cpu_start
    return result


def report(result):
    low, high = result["codes"]
    errors = result["errors"]
    path = " ".join(f"{v['code']}{'E' if v['early'] else 'L'}" for v in result["visits"])
    print(f"note: trim reading settles between codes {low} and {high} (codes read, E early, L late: {path})")
    print(f"note: injected-cycle error {errors[low] * 1e12:+.2f} ps at code {low} and {errors[high] * 1e12:+.2f} ps "
          f"at code {high}")
    if "cpu_s" in result:
        print(f"note: the trim reading used {result['cpu_s']:.0f} CPU-s of ngspice")
