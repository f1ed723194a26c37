import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.edges import MeasureError
from measure.loop import COLUMNS, LOCK_ERROR_PS, Pump, analyse, analyse_table, combine, lock_held, worst_hold
from measure.plot import plot_lock

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
N = 16
CYCLES = 30
BEFORE = 2                          # reference edges saved ahead of the stepped one
T_REF = 4e-9
T_RING = T_REF / N
EDGE = 10e-12                       # transition time of every logic waveform
FIRST_REF = 0.5e-9
D_REF = 30e-12                      # reference edge to injected p1 fall
LOGIC_DELAY = 50e-12                # falling reference edge to a logic output
LOCK_CYCLE = 3
STROBE = 150e-12                    # reference edge to STB
PULSE = 200e-12                     # reference edge to PB, and PB's width
# 1 mV a full pulse at high gain and 0.25 mV at low gain
PUMP = Pump(high=5e-6, low=1.25e-6, c1=1e-12)


# SYNTHETIC RUN

def start(c):
    """Rising reference edge that begins cycle c, the stepped edge beginning cycle 1."""
    return FIRST_REF + T_REF * (c - 1 + BEFORE)


STEP_TIME = start(1)


def pulses(starts, ends):
    """Breakpoints of a logic waveform that is high from each start to its end."""
    times, values = [], []
    for begin, end in sorted(zip(starts, ends)):
        times += [begin - EDGE / 2, begin + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def logic(level, cycles):
    """Logic waveform at level(c) from the falling reference edge before cycle c to the next one."""
    first = 1 - BEFORE
    times, values = [0.0], [VDD * level(first)]
    for c in range(first + 1, cycles + 2):
        change = start(c) - T_REF / 2 + LOGIC_DELAY
        times += [change - EDGE / 2, change + EDGE / 2]
        values += [values[-1], VDD * level(c)]
    return np.array(times), np.array(values)


def run_file(folder, error_ps=lambda c: 2.0, count=lambda c: N, step=None, lock=((LOCK_CYCLE, None),),
             inject=(1, None), track_from=1, gain=lambda c: (1, 0), skip=(), twice=(),
             tail=T_REF - 0.1e-9, ivdd=lambda t: 5e-3 + 0 * t, cycles=CYCLES, decide=None, early_at=170e-12):
    """The injected cycle that ends in reference cycle c is error_ps(c) longer than a free one, and the
    span that starts in cycle c holds count(c) ring cycles. C1 moves by step(c) volts over the pump pulse
    of cycle c, by default 1 mV the right way. LOCK rises on the falling reference edge of each cycle pair
    (rise, fall) of lock and falls on that of its fall cycle (None: never). INJ_EN is high from the falling
    edge before cycle inject[0] to the one before inject[1], CP_MODE from the one before track_from, and
    CP_GAIN is gain(c) = (g1, g0). SEL stays shut in the skip cycles and opens twice in the twice cycles.
    EARLY takes decide(c), by default whether error_ps(c) is positive, early_at after the edge of cycle c.
    The run ends tail after the last reference edge."""
    if step is None:
        step = lambda c: -1e-3 * np.sign(error_ps(c))
    if decide is None:
        decide = lambda c: error_ps(c) > 0
    cycle_numbers = range(1 - BEFORE, cycles + 1)
    refs = np.array([start(c) for c in cycle_numbers])
    stop = refs[-1] + tail

    # ring falls, one span a reference cycle
    falls = []
    for c, edge in zip(cycle_numbers, refs + D_REF):
        cycles_in_span = count(c)
        period = (T_REF - error_ps(c + 1) * 1e-12) / N if cycles_in_span == N else T_REF / cycles_in_span
        falls += list(edge + period * np.arange(cycles_in_span))
    falls = np.array(falls)
    falls = falls[falls < stop - EDGE]

    # select window
    opened = [(edge, c) for c, edge in zip(cycle_numbers, refs + D_REF) if c not in skip]
    sel_starts = [edge - T_RING / 4 for edge, _ in opened]
    sel_ends = [edge + T_RING / 4 for edge, _ in opened]
    sel_starts += [edge - 0.45 * T_RING for edge, c in opened if c in twice]
    sel_ends += [edge - 0.3 * T_RING for edge, c in opened if c in twice]

    # strobe, decision, pump pulses and the C1 node
    pumps = refs + PULSE
    vc1_times, vc1_values, level = [0.0], [0.3], 0.3
    for c, pump in zip(cycle_numbers, pumps):
        vc1_times += [pump, pump + PULSE]
        vc1_values += [level, level + step(c)]
        level += step(c)
    early_times, early_values = [0.0], [VDD * decide(cycle_numbers[0])]
    for c, edge in zip(cycle_numbers[1:], refs[1:] + early_at):
        early_times += [edge - EDGE / 2, edge + EDGE / 2]
        early_values += [early_values[-1], VDD * decide(c)]

    def injecting(c):
        return inject[0] <= c and (inject[1] is None or c < inject[1])

    def locked(c):
        return any(rise < c and (fall is None or c <= fall) for rise, fall in lock)

    waves = {
        "ref": pulses(refs, refs + T_REF / 2),
        "sel": pulses(sel_starts, sel_ends),
        "inj_en": logic(injecting, cycles),
        "cp_mode": logic(lambda c: c >= track_from, cycles),
        "p1": pulses(falls - np.diff(falls, prepend=falls[0] - T_RING) / 2, falls),
        "stb": pulses(refs + STROBE, refs + STROBE + 100e-12),
        "pb": pulses(pumps, pumps + PULSE),
        "early": (np.array(early_times), np.array(early_values)),
        "vc1": (np.array(vc1_times), np.array(vc1_values)),
        "lock": logic(locked, cycles),
        "g1": logic(lambda c: gain(c)[0], cycles),
        "g0": logic(lambda c: gain(c)[1], cycles),
    }
    grid = np.concatenate([times for times, _ in waves.values()] + [[0.0, stop]])
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    table = {"time": grid}
    table.update({name: np.interp(grid, times, values) for name, (times, values) in waves.items()})
    table["vctrl"] = table["vc1"] + 0.02
    table["ivdd"] = ivdd(grid)
    return write(folder / "run.txt", table)


def write(path, table, names=COLUMNS):
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.15e")
    return path


def load(path):
    return dict(zip(COLUMNS, np.loadtxt(path, skiprows=1, unpack=True)))


def figures(path, cycles=CYCLES, step_time=STEP_TIME, pump=PUMP):
    return analyse(path, VDD, N, cycles, step_time, pump)


# INJECTED-CYCLE ERROR

@pytest.mark.parametrize("error", [3.0, -3.0])
def test_error_sign_and_size(tmp_path, error):
    result = figures(run_file(tmp_path, error_ps=lambda c: error))
    cycles, errors = zip(*result["errors"])
    assert cycles == tuple(range(2, CYCLES + 1))
    assert np.allclose(errors, error, atol=1e-3)
    assert result["locked"]
    assert result["lock_cycles"] == LOCK_CYCLE
    assert result["injected_cycles"] == CYCLES - LOCK_CYCLE
    assert result["hold_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert result["count_errors"] == 0
    assert result["flags"] == [f"every one of the {CYCLES - 1} judged decisions called for C1 to "
                               f"{'fall' if error > 0 else 'rise'}, so there is no sign figure"]


@pytest.mark.parametrize("early, late", [(-4.5, 3.0), (3.0, -4.5)])
def test_hold_error_picks_worst_in_either_order(tmp_path, early, late):
    error = {5: early, 25: late}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 1.0)))
    assert result["lock_cycles"] == LOCK_CYCLE
    assert result["hold_error_ps"] == pytest.approx(4.5, abs=1e-3)


# LOCK AND HOLD

def test_lock_rising_at_a_large_error_fails_hold(tmp_path):
    error = {5: 12.0, 6: 8.0}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 20.0 if c < 5 else 2.0),
                              lock=((5, None),)))
    assert result["lock_cycles"] == 5
    assert result["injected_cycles"] == CYCLES - 5
    assert result["hold_error_ps"] == pytest.approx(8.0, abs=1e-3)
    assert result["hold_error_ps"] > LOCK_ERROR_PS


def test_error_settling_under_the_limit_after_lock(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 30.0 if c <= 5 else 4.9, lock=((5, None),)))
    assert result["lock_cycles"] == 5
    assert result["hold_error_ps"] == pytest.approx(4.9, abs=1e-3)


def test_last_lock_rise_counts(tmp_path):
    error = {8: 7.0, 9: -7.0}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 2.0), lock=((4, 7), (9, None))))
    assert result["locked"]
    assert result["lock_cycles"] == 9
    assert result["injected_cycles"] == CYCLES - 9
    assert result["hold_error_ps"] == pytest.approx(2.0, abs=1e-3)


def test_lock_that_falls_is_no_lock(tmp_path):
    result = figures(run_file(tmp_path, lock=((4, 20),)))
    assert not result["locked"]
    assert result["flags"][0] == "no lock"
    assert "falls" in result["flags"][1]
    assert result["lock_cycles"] == CYCLES + 1
    assert result["injected_cycles"] == 0
    assert result["hold_error_ps"] is None


def test_lock_needs_sixteen_injected_cycles_after(tmp_path):
    result = figures(run_file(tmp_path, lock=((CYCLES - 16, None),)))
    assert result["locked"]
    assert result["lock_cycles"] == CYCLES - 16 and result["injected_cycles"] == 16

    result = figures(run_file(tmp_path, lock=((CYCLES - 15, None),)))
    assert not result["locked"]
    assert result["lock_cycles"] == CYCLES + 1 and result["hold_error_ps"] is None
    assert "15 injected cycles" in result["flags"][1]


def test_lock_counts_only_with_injection_on(tmp_path):
    result = figures(run_file(tmp_path, error_ps=alternating, inject=(6, None), lock=((4, None),)))
    assert not result["locked"]
    assert result["flags"] == ["no lock", "LOCK never rises with injection on"]

    result = figures(run_file(tmp_path, inject=(6, None), lock=((7, None),)))
    assert result["errors"][0][0] == 7
    assert result["lock_cycles"] == 7
    assert result["injected_cycles"] == CYCLES - 7


def test_lock_before_the_step_is_no_lock(tmp_path):
    result = figures(run_file(tmp_path, inject=(0, None), lock=((0, None),)))
    assert not result["locked"]
    assert "before the stepped reference edge" in result["flags"][1]


def test_edge_past_the_run_end_is_not_counted(tmp_path):
    result = figures(run_file(tmp_path, tail=D_REF - EDGE))
    assert result["lock_cycles"] == LOCK_CYCLE
    assert result["injected_cycles"] == CYCLES - LOCK_CYCLE - 1


# STEPPED EDGE

@pytest.mark.parametrize("step_time, cycles, lock", [(STEP_TIME, CYCLES, 5), (STEP_TIME + 40e-12, CYCLES, 5),
                                                    (STEP_TIME - 40e-12, CYCLES, 5), (start(0), CYCLES, 6),
                                                    (start(2), CYCLES - 1, 4)])
def test_cycles_count_from_the_stepped_edge(tmp_path, step_time, cycles, lock):
    result = figures(run_file(tmp_path, lock=((5, None),)), cycles=cycles, step_time=step_time)
    assert result["lock_cycles"] == lock
    assert result["reference_times"][0] == pytest.approx(step_time, abs=50e-12)


@pytest.mark.parametrize("offset", [60e-12, -60e-12, T_REF / 2])
def test_step_time_off_every_edge(tmp_path, offset):
    with pytest.raises(MeasureError, match="within 50 ps"):
        figures(run_file(tmp_path), step_time=STEP_TIME + offset)


# COUNT ERRORS

@pytest.mark.parametrize("cycles_in_span", [N + 1, N - 1])
def test_span_count_error(tmp_path, cycles_in_span):
    result = figures(run_file(tmp_path, count=lambda c: cycles_in_span if c == 10 else N))
    assert result["count_errors"] == 1
    assert (result["span_errors"], result["sel_errors"]) == (1, 0)
    assert result["hold_error_ps"] == pytest.approx(T_REF / cycles_in_span * 1e12, rel=1e-6)


def test_skipped_edge_is_a_span_and_a_sel_error(tmp_path):
    result = figures(run_file(tmp_path, skip=(12,)))
    assert (result["span_errors"], result["sel_errors"]) == (1, 1)
    assert result["count_errors"] == 2


def test_second_sel_opening_is_a_count_error(tmp_path):
    result = figures(run_file(tmp_path, twice=(14,)))
    assert (result["span_errors"], result["sel_errors"]) == (0, 1)
    assert result["count_errors"] == 1
    assert result["hold_error_ps"] == pytest.approx(2.0, abs=1e-3)


def test_skipped_edges_at_the_end_count(tmp_path):
    result = figures(run_file(tmp_path, skip=(CYCLES - 1, CYCLES)))
    assert (result["span_errors"], result["sel_errors"]) == (0, 2)
    assert result["injected_cycles"] == CYCLES - LOCK_CYCLE - 2


def test_sel_counted_only_with_injection_on(tmp_path):
    result = figures(run_file(tmp_path, inject=(1, 26), twice=(0,), skip=(27,)))
    assert result["count_errors"] == 0
    assert result["injected_cycles"] == 25 - LOCK_CYCLE


# SIGN ERRORS

def alternating(c):
    return 3.0 if c % 2 else -3.0


@pytest.mark.parametrize("error, wrong", [(alternating, False), (alternating, True),
                                          (lambda c: -alternating(c), False), (lambda c: -alternating(c), True)])
def test_sign_of_a_decision(tmp_path, error, wrong):
    sign = -1 if wrong else 1
    result = figures(run_file(tmp_path, error_ps=error, step=lambda c: -sign * 1e-3 * np.sign(error(c))))
    assert result["decisions"] == CYCLES - 1
    assert (result["judged_up"], result["judged_down"]) in [(14, 15), (15, 14)]
    assert result["sign_errors"] == (CYCLES - 1 if wrong else 0)
    assert result["steps"] == {"high": pytest.approx(1e-3, rel=0.01)}
    assert result["widths"] == {"high": pytest.approx(PULSE, rel=0.01)}


@pytest.mark.parametrize("error", [3.0, -3.0])
def test_decisions_of_one_sign_give_no_figure(tmp_path, error):
    result = figures(run_file(tmp_path, error_ps=lambda c: error, step=lambda c: 1e-3 * np.sign(error)))
    assert result["decisions"] == CYCLES - 1
    assert result["sign_wrong"] == CYCLES - 1
    assert result["sign_errors"] is None
    assert any("no sign figure" in flag for flag in result["flags"])


@pytest.mark.parametrize("share, wrong", [(0.0, True), (0.4, True), (0.6, False), (-0.6, True)])
def test_a_pulse_short_of_half_a_step_is_wrong(tmp_path, share, wrong):
    def step(c):
        right = -1e-3 * np.sign(alternating(c))
        return share * right if c == 9 else right

    result = figures(run_file(tmp_path, error_ps=alternating, step=step))
    assert result["sign_errors"] == int(wrong)


def test_half_step_follows_the_gain_and_the_pump(tmp_path):
    def step(c):
        return -0.2e-3 * np.sign(alternating(c))

    low = figures(run_file(tmp_path, error_ps=alternating, step=step, gain=lambda c: (0, 1)))
    assert low["steps"] == {"low": pytest.approx(0.25e-3, rel=0.01)}
    assert low["sign_errors"] == 0
    high = figures(run_file(tmp_path, error_ps=alternating, step=step))
    assert high["sign_errors"] == CYCLES - 1
    stronger = figures(run_file(tmp_path, error_ps=alternating, step=step, gain=lambda c: (0, 1)),
                       pump=Pump(high=5e-6, low=2.5e-6, c1=1e-12))
    assert stronger["sign_errors"] == CYCLES - 1


@pytest.mark.parametrize("flip", [1, -1])
def test_decision_judged_on_its_own_cycle(tmp_path, flip):
    def error(c):
        return flip * alternating(c)

    def step(c):
        right = -1e-3 * np.sign(error(c))
        return -right if c in (6, 11, 12) else right

    result = figures(run_file(tmp_path, error_ps=error, step=step))
    assert result["decisions"] == CYCLES - 1
    assert result["sign_errors"] == 3


@pytest.mark.parametrize("wrong_cycles", [(4, 5, 20), (20, 25, 26, 27, 28)])
def test_known_mix_of_right_and_wrong_in_either_order(tmp_path, wrong_cycles):
    def error(c):
        return 2.0 + c if c < 15 else -2.0 - c

    def step(c):
        right = -1e-3 * np.sign(error(c))
        return -right if c in wrong_cycles else right

    result = figures(run_file(tmp_path, error_ps=error, step=step))
    assert (result["judged_down"], result["judged_up"]) == (13, 16)
    assert result["sign_errors"] == len(wrong_cycles)


def test_only_errors_above_one_ps_are_judged(tmp_path):
    error = {20: 0.5, 21: -0.9, 22: 1.5, 23: -1.2}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 3.0),
                              step=lambda c: 1e-3 * np.sign(error[c]) if c in error else -1e-3))
    assert result["decisions"] == CYCLES - 3
    assert (result["judged_up"], result["judged_down"]) == (1, CYCLES - 4)
    assert result["sign_errors"] == 2


def test_only_tracking_pulses_with_gain_count(tmp_path):
    gains = {10: (0, 0), 11: (0, 0), 20: (0, 1), 21: (1, 1)}
    result = figures(run_file(tmp_path, error_ps=alternating, gain=lambda c: gains.get(c, (1, 0)),
                              step=lambda c: 1e-3 * np.sign(alternating(c)) if c in gains else
                              -1e-3 * np.sign(alternating(c)), track_from=5))
    assert result["tracking_decisions"] == CYCLES - 4 - 2
    assert result["decisions"] == CYCLES - 4 - 2
    assert result["sign_errors"] == 2
    assert set(result["steps"]) == {"high", "low"}


def test_no_decision_judged_gives_no_sign_figure(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 0.8))
    assert result["decisions"] == 0 and result["tracking_decisions"] == CYCLES
    assert result["sign_errors"] is None


def test_no_pump_currents_judge_nothing(tmp_path):
    result = figures(run_file(tmp_path, error_ps=alternating), pump=None)
    assert result["decisions"] == 0 and result["sign_errors"] is None
    assert "no pump currents" in " ".join(result["flags"])


# REVERSAL AND PB AGAINST EARLY

def test_reversal_seen_in_early(tmp_path):
    once = figures(run_file(tmp_path, error_ps=lambda c: 3.0 if c < 12 else -0.5))
    assert once["reversed"]
    never = figures(run_file(tmp_path, error_ps=lambda c: 3.0 if c < 12 else -0.5, decide=lambda c: True))
    assert not never["reversed"]


@pytest.mark.parametrize("early_at, margin", [(170e-12, 26e-12), (160e-12, 36e-12)])
def test_pb_starts_after_early_has_settled(tmp_path, early_at, margin):
    result = figures(run_file(tmp_path, error_ps=alternating, early_at=early_at))
    moved = [pulse for pulse in result["pulses"] if pulse["settled"] is not None]
    assert len(moved) == CYCLES
    for pulse in moved:
        assert pulse["start"] - pulse["settled"] == pytest.approx(margin, abs=0.2e-12)
        assert pulse["start"] - pulse["strobe"] == pytest.approx(PULSE - STROBE, abs=0.2e-12)
        assert pulse["width"] == pytest.approx(PULSE, abs=0.2e-12)


def test_early_still_moving_at_pb_start_and_early_held(tmp_path):
    late = figures(run_file(tmp_path, error_ps=alternating, early_at=220e-12))
    margins = [pulse["start"] - pulse["settled"] for pulse in late["pulses"] if pulse["settled"] is not None]
    assert margins and all(margin == pytest.approx(-24e-12, abs=0.2e-12) for margin in margins)
    after = figures(run_file(tmp_path, error_ps=alternating, early_at=PULSE + PULSE - 2e-12))
    assert all(pulse["settled"] in (None, np.inf) for pulse in after["pulses"])
    assert any(pulse["settled"] == np.inf for pulse in after["pulses"])
    held = figures(run_file(tmp_path, error_ps=lambda c: 3.0))
    assert all(pulse["settled"] is None for pulse in held["pulses"][1:])


# RUNS TOGETHER

def summary(count=0, power=0.5, wrong=0, up=3, down=0, reversed=True):
    return {"count_errors": count, "power_mw": power, "sign_wrong": wrong, "judged_up": up, "judged_down": down,
            "reversed": reversed}


@pytest.mark.parametrize("order", [1, -1])
def test_runs_together_take_the_worse_and_the_sum(order):
    runs = [("long", summary(count=0, power=0.52, wrong=1, up=0, down=3)),
            ("short", summary(count=2, power=0.49, wrong=1, up=3, down=0))][::order]
    found, notes = combine(dict(runs))
    assert found == {"count_errors": 2, "power_mw": 0.52, "sign_errors": 2}
    assert notes == []


def test_runs_together_need_both_signs_and_every_reversal():
    found, notes = combine({"long": summary(up=0, down=3), "short": summary(up=0, down=2)})
    assert found["sign_errors"] is None and "0 decisions calling for C1 to rise and 5" in notes[0]
    found, notes = combine({"long": summary(up=0, down=3), "short": summary(reversed=False)})
    assert found["sign_errors"] is None and notes == ["short never reversed its decisions, so there is no sign figure"]
    found, _ = combine({"long": summary(count=None), "short": summary(power=None)})
    assert found["count_errors"] is None and found["power_mw"] is None


# POWER

def test_power_of_constant_current(tmp_path):
    result = figures(run_file(tmp_path))
    assert result["power_mw"] == pytest.approx(VDD * 5.0, rel=1e-9)


def test_power_window_is_last_eight_cycles(tmp_path):
    result = figures(run_file(tmp_path, ivdd=lambda t: 2e-3 + 1e4 * t))
    begin, end = start(CYCLES - 8), start(CYCLES)
    assert result["power_mw"] == pytest.approx(VDD * (2e-3 + 1e4 * (begin + end) / 2) * 1e3, rel=1e-9)


def test_no_power_without_injection(tmp_path):
    result = figures(run_file(tmp_path, inject=(1, CYCLES - 2)))
    assert result["power_mw"] is None
    assert any("injection is off" in flag for flag in result["flags"])


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        figures(path)


@pytest.mark.parametrize("name", ["loop_garbled.dat", "loop_short_row.dat"])
def test_garbled_file(name):
    with pytest.raises(MeasureError, match="unreadable"):
        figures(CASES / name)


def test_header_and_columns_disagree(tmp_path):
    path = run_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(MeasureError, match="names but"):
        figures(path)


@pytest.mark.parametrize("name", ["vc1", "lock", "g0", "early", "stb"])
def test_missing_column(tmp_path, name):
    path = run_file(tmp_path)
    table = load(path)
    write(path, table, [column for column in COLUMNS if column != name])
    with pytest.raises(MeasureError, match=f"no column {name}"):
        figures(path)

    del table[name]
    with pytest.raises(MeasureError, match=f"no column {name}"):
        analyse_table(table, VDD, N, CYCLES, STEP_TIME, PUMP)


@pytest.mark.parametrize("name", ["ivdd", "lock"])
def test_not_a_number(tmp_path, name):
    path = run_file(tmp_path)
    table = load(path)
    table[name][40] = np.nan
    write(path, table)
    with pytest.raises(MeasureError, match=f"column {name}"):
        figures(path)
    with pytest.raises(MeasureError, match=f"column {name}"):
        analyse_table(table, VDD, N, CYCLES, STEP_TIME, PUMP)


@pytest.mark.parametrize("name, message", [("ref", "reference"), ("p1", "ring")])
def test_flat_waveform(tmp_path, name, message):
    path = run_file(tmp_path)
    table = load(path)
    table[name][:] = 0.0
    write(path, table)
    with pytest.raises(MeasureError, match=message):
        figures(path)


def test_run_ended_early(tmp_path):
    with pytest.raises(MeasureError, match="ended early"):
        figures(run_file(tmp_path), cycles=CYCLES + 1)

    path = run_file(tmp_path)
    table = load(path)
    half = table["time"] < start(CYCLES // 2)
    write(path, {name: column[half] for name, column in table.items()})
    with pytest.raises(MeasureError, match="ended early"):
        figures(path)


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def options(step_time=STEP_TIME):
    return ["--vdd", VDD, "--n", N, "--cycles", CYCLES, "--step-time", repr(step_time), "--pump-high", PUMP.high,
            "--pump-low", PUMP.low, "--c1", PUMP.c1]


def test_command_prints_figures(tmp_path):
    done = command(run_file(tmp_path, error_ps=lambda c: 3.0 if c % 2 else -3.0), *options())
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed == {"lock_cycles": str(LOCK_CYCLE), "injected_cycles": str(CYCLES - LOCK_CYCLE),
                       "hold_error_ps": "3.000", "count_errors": "0", "sign_errors": "0", "power_mw": "3.500"}
    assert f"{CYCLES - 1} of {CYCLES} tracking decisions judged" in done.stderr


def test_command_fails_on_missing_file(tmp_path):
    done = command(tmp_path / "absent.txt", *options())
    assert done.returncode != 0
    assert "no such file" in done.stderr and done.stdout == ""


def test_command_fails_on_a_step_time_off_every_edge(tmp_path):
    done = command(run_file(tmp_path), *options(STEP_TIME + T_REF / 2))
    assert done.returncode != 0
    assert "stepped edge" in done.stderr and done.stdout == ""


def test_command_leaves_out_what_it_cannot_measure(tmp_path):
    done = command(run_file(tmp_path, track_from=CYCLES + 1, lock=((4, 20),)), *options())
    assert done.returncode != 0
    assert "sign_errors" in done.stderr and "sign_errors" not in done.stdout
    assert "hold_error_ps" in done.stderr and "hold_error_ps" not in done.stdout
    assert f"lock_cycles = {CYCLES + 1}" in done.stdout
    assert "no lock" in done.stderr


# LOCK PLOT

@pytest.mark.parametrize("lock", [((5, None),), ((5, 20),)])
def test_lock_plot(tmp_path, lock):
    output = tmp_path / "lock.png"
    error = {2: 30.0, 3: -20.0, 4: 12.0, 5: 8.0}
    plot_lock(run_file(tmp_path, error_ps=lambda c: error.get(c, 2.0), lock=lock), VDD, N, CYCLES, STEP_TIME,
              output)
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 800 and int.from_bytes(data[20:24], "big") == 500
    assert len(data) < 100_000


# QUICK LOCK CHECK

def lock_table(lock_rise, injection_from=0, lock_fall=None, edges=30):
    """REF rises every 4 ns from 2 ns, edges + 1 times; LOCK rises half a period after edge lock_rise,
    INJ_EN half a period before edge injection_from."""
    time = np.arange(0, (edges + 1) * 4e-9, 20e-12)
    ref = np.where((time - 2e-9) % 4e-9 < 2e-9, 0.7, 0.0) * (time > 2e-9)
    lock = np.where(time > 2e-9 + (lock_rise + 0.5) * 4e-9, 0.7, 0.0)
    if lock_fall is not None:
        lock[time > 2e-9 + (lock_fall + 0.5) * 4e-9] = 0.0
    inj_en = np.where(time > 2e-9 + (injection_from - 0.5) * 4e-9, 0.7, 0.0)
    return {"time": time, "ref": ref, "inj_en": inj_en, "lock": lock}


def test_lock_held_counts_injected_edges_after_the_last_rise():
    assert lock_held(lock_table(10, edges=26), 0.7, 1e-9)
    assert not lock_held(lock_table(10, edges=25), 0.7, 1e-9)


def test_lock_held_fails_on_a_fall_or_without_injection_or_before_the_step():
    assert not lock_held(lock_table(5, lock_fall=12), 0.7, 1e-9)
    assert not lock_held(lock_table(5, injection_from=8), 0.7, 1e-9)
    assert not lock_held(lock_table(5), 0.7, 30e-9)


def test_lock_held_needs_its_columns():
    table = lock_table(5)
    del table["lock"]
    with pytest.raises(MeasureError):
        lock_held(table, 0.7, 1e-9)


# TRANSISTOR RUNS PAST LOCK

def figures_after(path, settled):
    return analyse(path, VDD, N, CYCLES, STEP_TIME, PUMP, settled)


def held(hold, reason=None):
    return {"hold_error_ps": hold, "hold_reason": reason}


def test_lock_of_a_transistor_run_needs_eight_injected_cycles_after(tmp_path):
    error = {CYCLES - 8: 9.0, CYCLES - 3: -4.2}
    path = run_file(tmp_path, error_ps=lambda c: error.get(c, 1.5), lock=((CYCLES - 8, None),))
    result = figures_after(path, 8)
    assert result["locked"]
    assert result["lock_cycles"] == CYCLES - 8 and result["injected_cycles"] == 8
    assert result["hold_error_ps"] == pytest.approx(4.2, abs=1e-3)

    result = figures_after(run_file(tmp_path, lock=((CYCLES - 7, None),)), 8)
    assert not result["locked"] and result["hold_error_ps"] is None
    assert result["hold_reason"] == f"LOCK rises last in cycle {CYCLES - 7} with 7 injected cycles after it"


def test_transistor_run_whose_lock_never_rises_has_no_hold(tmp_path):
    result = figures_after(run_file(tmp_path, lock=()), 8)
    assert result["hold_error_ps"] is None
    assert result["hold_reason"] == "LOCK never rises with injection on"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_hold_of_the_runs_in_either_order(order):
    runs = [("settling run", held(1.53)), ("long transistor run", held(4.21)), ("short transistor run", held(2.0))]
    assert worst_hold(dict(runs[::order])) == (pytest.approx(4.21), "long transistor run")


def test_a_run_without_a_hold_leaves_the_figure_out():
    runs = {"settling run": held(1.53), "long transistor run": held(None, "LOCK never rises with injection on"),
            "short transistor run": held(9.0)}
    assert worst_hold(runs) == (None, None)
    assert worst_hold({}) == (None, None)


@pytest.mark.parametrize("value", [float("nan"), -1.0, float("inf")])
def test_a_garbled_hold_fails(value):
    with pytest.raises(MeasureError, match="short transistor run"):
        worst_hold({"settling run": held(1.0), "short transistor run": held(value)})


def test_command_takes_the_cycles_after_lock(tmp_path):
    path = run_file(tmp_path, error_ps=lambda c: 3.0 if c % 2 else -3.0, lock=((CYCLES - 8, None),))
    done = command(path, *options())
    assert done.returncode != 0 and "hold_error_ps" not in done.stdout
    done = command(path, *options(), "--after-lock", 8)
    assert done.returncode == 0, done.stderr
    assert "hold_error_ps = 3.000" in done.stdout and "injected_cycles = 8" in done.stdout
