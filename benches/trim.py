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


def at_balance(session, stimulus, vdd, before, rise, period, code, balance, injected, delay=None, aim=0.0):
    """One reference edge placed so that its strobe meets the ring's own stage-4 edge at the flip point.

    before is the sample of the injected edge that the ring has run free from since, and rise its
    source rise. delay is the strobe delay expected, by default the one known at code, and aim the
    expected lateness of the buffered reference against the own edge beyond what the buffer and
    the extrapolation give, which the sample reports for the next edge. Changes already made to
    the stimulus are sent first. Returns the new edge's source rise, its sample and the free
    period seen.
    """
    stimulus.send(session)
    expected = before["edge"] + N_DIV * period - balance["ring_delay"]
    table = session.run_to(expected - LOOK_AHEAD)
    now = float(table["time"][-1])
    edges = balance_measure.edges(table, vdd)
    period = balance_measure.free_period(edges["stage1"], before["edge"] + period / 2, now)
    own = trim_measure.own_edge(edges["stage4"], period, expected)
    if delay is None:
        delay = trim_measure.delay_at(balance["delays"], code)
    placed = own + balance["flip"] - delay - balance["buffer"] - aim
    if placed < now + EDGE:
        raise BenchError(f"the edge at code {code} would rise at {placed * 1e9:.4f} ns, before the pause that "
                         "places it")
    stimulus.pulse(placed, (placed - rise) / 2)
    stimulus.send(session)
    table = session.run_to(placed + PAUSE)
    edges = balance_measure.edges(table, vdd)
    sample = balance_measure.strobe(edges, table, vdd, placed, period, DECISION, injected=injected)
    late = sample["ref"] - sample["own"] - (placed + balance["buffer"] - own)
    return placed, sample | {"table": table, "aim": late}, period


def reading(session, stimulus, vdd, samples, span_list, state):
    """The background trim read on transistors with the loop's condition held, from the balance code.

    Each code takes three reference edges one reference period apart. R0 is injected, placed so
    that its strobe meets the ring's own edge at the sampler's flip point, as tracking holds it. R1
    is skipped and R2 injected, and R2's decision steps the code as the logic does. state may leave
    out the direct error ("direct" false).
    """
    found = balance_measure.summary(samples, span_list)
    flip = found["offset"]
    balance = {"flip": flip, "ring_delay": found["ring_delay"], "delays": dict(found["strobe_delays"]),
               "buffer": float(np.mean([s["ref"] - s["source"] for s in samples]))}
    period = state["period"]
    code = found["code"]
    rise = state["rise"]
    last = samples[-1]
    cpu_start = cpu_seconds(session)

    # The balance run's vernier cycle already sits inside the flip bracket, so at the start code
    # it serves as the first R0.
    low, high = found["offset_bracket"]
    held = last["code"] == code and low <= last["skew"] <= high

    visits = []
    while True:
        # R0, INJECTED AT ITS BALANCE
        if held:
            first_rise, first, held = rise, last, False
        else:
            if code != stimulus.code:
                stimulus.set_code(code, rise + stimulus.width + EDGE)
            first_rise, first, period = at_balance(session, stimulus, vdd, last, rise, period, code, balance, True)
            balance["delays"][code] = first["strobe_delay"]

        # R1, SKIPPED, ONE REFERENCE PERIOD AFTER R0
        # The reference is periodic, so R1 rises where an injected edge would meet its balance, placed
        # with R0's strobe delay. A skipped strobe comes sooner after REF, which moves R1's own
        # decision and not the reference.
        stimulus.skip(True, first_rise + stimulus.width + EDGE)
        second_rise, second, period = at_balance(session, stimulus, vdd, first, first_rise, period, code, balance,
                                                 False, first["strobe_delay"], first.get("aim") or 0.0)
        if not trim_measure.skipped(second["table"], vdd, second["ref"] - SEL_GUARD, second["ref"] + SEL_GUARD):
            raise MeasureError(f"SEL opened with SKIP asserted at the reference edge at {second['ref'] * 1e9:.4f} ns")

        # R2, ONE MORE REFERENCE PERIOD LATER
        stimulus.skip(False, second_rise + stimulus.width + EDGE)
        third_rise = trim_measure.held_rise(first_rise, second_rise)
        stimulus.pulse(third_rise, stimulus.width)
        stimulus.send(session)
        table = session.run_to(third_rise + PAUSE)
        edges = balance_measure.edges(table, vdd)
        third = balance_measure.strobe(edges, table, vdd, third_rise, period, DECISION, injected=True)

        delay = float(np.mean([sample["strobe_delay"] for sample in (first, second, third)]))
        paths = [sample["ref"] - source + sample["strobe_delay"]
                 for sample, source in ((first, first_rise), (second, second_rise), (third, third_rise))]
        balance["delays"][code] = delay
        visit = {"code": code, "early": bool(third["early"]), "aim": first.get("aim"),
                 "injected_delays": [first["strobe_delay"], third["strobe_delay"]],
                 "skipped_path": (paths[0] + paths[2]) / 2 - paths[1],
                 "error": found["reference_delay"] - found["ring_delay"] - delay + flip,
                 "lead": third["skew"] - flip, "held": (first["skew"] - flip, second["skew"] - flip),
                 "reference_delay": (first["reference_delay"], third["reference_delay"]), "strobe_delay": delay}
        visits.append(visit)
        trim_measure.write(session.deck.parent / "trim_reading.txt", visits)
        note(len(visits), visit)

        following = trim_measure.step(visits)
        if following is None:
            break
        code, rise, last = following, third_rise, third

    cpu_stop = cpu_seconds(session)
    result = trim_measure.settled(visits) | {"visits": visits}
    if cpu_start is not None and cpu_stop is not None:
        result["cpu_s"] = cpu_stop - cpu_start

    # DIRECT ERROR AT THE SETTLED PAIR
    # The last code read comes first, so that its first span starts at R2, injected at that code.
    if not state.get("direct", True):
        return result
    result["direct"] = direct(session, stimulus, vdd, visits[::-1][:2], third, third_rise, period, balance)
    return result


def direct(session, stimulus, vdd, visits, last, rise, period, balance):
    """Injected-cycle error at each visit's code from the stage-1 intervals of SPANS spans, every edge held at its
    balance, with the samples of the last code's held edges and the free period at the end.

    last is the sample of the injected edge before the first span and rise its source rise.
    """
    cpu_start = cpu_seconds(session)

    # A skipped strobe comes earlier after the reference than an injected one, so the strobe delay
    # expected is the injected edges' alone. The lateness left over is carried from edge to edge,
    # as tracking would remove it.
    aims = [visit["aim"] for visit in visits if visit["aim"] is not None]
    runs = {}
    for visit in visits:
        code = visit["code"]
        if code != stimulus.code:
            stimulus.set_code(code, rise + stimulus.width + EDGE)
        delays = list(visit["injected_delays"])
        edges, held, early, samples = [last["edge"]], [], 0, []
        for _ in range(trim_measure.SPANS):
            rise, last, period = at_balance(session, stimulus, vdd, last, rise, period, code, balance, True,
                                            float(np.mean(delays)), float(np.mean(aims)) if aims else 0.0)
            last["source"] = rise
            edges.append(last["edge"])
            held.append(last["skew"] - balance["flip"])
            early += bool(last["early"])
            delays.append(last["strobe_delay"])
            aims.append(last["aim"])
            table = last.pop("table")
            samples.append(dict(last, code=code))
        runs[code] = {"edges": edges, "held": (min(held), max(held)), "early": early}

    stage1 = balance_measure.edges(table, vdd)["stage1"]
    # The last code's held edges are steady at one code, from which further cycles can be placed.
    found = {"codes": {}, "held": samples, "period": period}
    for code, run in runs.items():
        spans = trim_measure.injected_cycles(stage1, run["edges"], N_DIV)
        found["codes"][code] = trim_measure.direct_error(spans) | {"held": run["held"], "early": run["early"]}
    cpu_stop = cpu_seconds(session)
    if cpu_start is not None and cpu_stop is not None:
        found["cpu_s"] = cpu_stop - cpu_start
    return found


def note(count, visit):
    lead = visit["lead"] * 1e12
    held = ", ".join(f"{value * 1e12:+.2f}" for value in visit["held"])
    paths = ", ".join(f"{value * 1e12:.2f}" for value in visit["reference_delay"])
    print(f"note: trim reading {count} at code {visit['code']}: R2 decision {'early' if visit['early'] else 'late'}, "
          f"its own edge {abs(lead):.2f} ps {'before' if lead > 0 else 'after'} the balance, injected-cycle error "
          f"{visit['error'] * 1e12:+.2f} ps, so the skip adds {lead - visit['error'] * 1e12:+.2f} ps to the reading "
          f"(R0 and R1 {held} ps off the flip point, strobe {visit['strobe_delay'] * 1e12:.2f} ps, reference path "
          f"{paths} ps at R0 and R2, source to strobe {visit['skipped_path'] * 1e12:+.2f} ps shorter at R1 than at "
          "R0 and R2)")


def report(result):
    low, high = result["codes"]
    errors = result["errors"]
    path = " ".join(f"{v['code']}{'E' if v['early'] else 'L'}" for v in result["visits"])
    print(f"note: trim reading settles between codes {low} and {high} (codes read, E early, L late: {path})")
    print(f"note: injected-cycle error {errors[low] * 1e12:+.2f} ps at code {low} and {errors[high] * 1e12:+.2f} ps "
          f"at code {high}")
    if "cpu_s" in result:
        print(f"note: the trim reading used {result['cpu_s']:.0f} CPU-s of ngspice")

    # DIRECT ERROR
    if "direct" not in result:
        print("note: the direct error was not measured in this run")
        return
    direct = result["direct"]
    visits = {v["code"]: v for v in result["visits"]}
    for code in (low, high):
        found = direct["codes"][code]
        spans = ", ".join(f"{value * 1e12:+.2f}" for value in found["errors"])
        print(f"note: direct injected-cycle error at code {code}: {found['error'] * 1e12:+.2f} ps, spread "
              f"{found['spread'] * 1e12:.2f} ps over {len(found['errors'])} spans ({spans} ps), edges held "
              f"{found['held'][0] * 1e12:+.2f} to {found['held'][1] * 1e12:+.2f} ps off the flip point with "
              f"{found['early']} of {len(found['errors'])} decisions early, first cycle after an injection "
              f"{found['first'] * 1e12:+.2f} ps")
        visit = visits[code]
        injected = errors[code] + visit["strobe_delay"] - float(np.mean(visit["injected_delays"]))
        print(f"note: at code {code} the composition gives {errors[code] * 1e12:+.2f} ps, so the direct error lies "
              f"{(found['error'] - errors[code]) * 1e12:+.2f} ps from it ({injected * 1e12:+.2f} ps with the strobe "
              f"delay of the injected edges alone), and the skip adds {(visit['lead'] - found['error']) * 1e12:+.2f} "
              f"ps to the reading against the direct error ({(visit['lead'] - errors[code]) * 1e12:+.2f} ps against "
              "the composition)")
    if "cpu_s" in direct:
        print(f"note: the direct error used {direct['cpu_s']:.0f} CPU-s of ngspice")


def direct_figure(result, step):
    """Code and magnitude of the settled pair's worse direct error, and each R2 decision there that the direct error
    contradicts by more than step."""
    measured = result["direct"]["codes"]
    missing = [code for code in result["codes"] if code not in measured]
    if missing:
        raise MeasureError(f"no direct error at code {', '.join(map(str, missing))} of the settled pair")
    errors = {code: measured[code]["error"] for code in result["codes"]}
    code, error = trim_measure.worse(errors)
    decisions = {v["code"]: v["early"] for v in result["visits"][-2:]}
    wrong = trim_measure.disagreements(decisions, errors, step)
    return code, error, [f"the R2 decision at code {c} was {'early' if decisions[c] else 'late'}, which calls for a "
                         f"{'positive' if decisions[c] else 'negative'} error, but the direct error there is "
                         f"{errors[c] * 1e12:+.2f} ps" for c in wrong]
