import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import balance  # noqa: E402
from measure import trim  # noqa: E402
from measure.edges import MeasureError, read_table  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import trim as trim_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VDD = 0.7


def curve(name="trim_curve.txt"):
    return {visit["code"]: visit for visit in trim.read(CASES / name)}


def walk(table, start, limit=trim.LIMIT):
    visits = [table[start]]
    while (code := trim.step(visits, limit)) is not None:
        visits.append(table[code])
    return visits


def visit(code, early, error_ps):
    return {"code": code, "early": early, "error": error_ps * PS}


# STEPPING

def test_walk_settles_on_the_known_pair():
    # e = +0.48 ps at code 20 falling 0.787 ps a code, and the skipped span reads 2 ps short,
    # so R2 turns early where e passes 2 ps
    visits = walk(curve(), 21)
    assert [v["code"] for v in visits] == [21, 20, 19, 18]
    found = trim.settled(visits)
    assert found["codes"] == (18, 19)
    assert found["code"] == 18
    assert found["error"] / PS == pytest.approx(2.054, abs=1e-3)


def test_walk_from_the_other_side_settles_on_the_same_pair():
    visits = walk(curve(), 15)
    assert [v["code"] for v in visits] == [15, 16, 17, 18, 19]
    found = trim.settled(visits)
    assert found["codes"] == (18, 19)
    assert found["error"] / PS == pytest.approx(2.054, abs=1e-3)


def test_recorded_reading_known_answer():
    found = trim.settled(trim.read(CASES / "trim_reading.txt"))
    assert found["codes"] == (18, 19)
    assert found["errors"] == {18: pytest.approx(2.054 * PS), 19: pytest.approx(1.267 * PS)}
    assert found["error"] / PS == pytest.approx(2.054, abs=1e-3)


def test_step_direction():
    assert trim.step([visit(30, True, -1.0)]) == 31
    assert trim.step([visit(30, False, 1.0)]) == 29
    assert trim.step([visit(30, False, 1.0), visit(29, True, 1.8)]) is None


@pytest.mark.parametrize("errors, worst", [((0.5, 1.3), 1.3), ((1.3, 0.5), 1.3), ((-1.9, -0.6), 1.9),
                                           ((0.6, -1.9), 1.9)])
def test_worse_error_in_either_order(errors, worst):
    visits = [visit(22, False, 0.1), visit(21, False, errors[0]), visit(20, True, errors[1])]
    found = trim.settled(visits)
    assert found["codes"] == (20, 21)
    assert found["error"] / PS == pytest.approx(worst)
    assert found["code"] == (21 if abs(errors[0]) > abs(errors[1]) else 20)


def test_reading_that_never_reverses_fails():
    late = {code: visit(code, False, 1.0) for code in range(64)}
    with pytest.raises(MeasureError, match="without a reversal"):
        walk(late, 40)
    with pytest.raises(MeasureError, match="end of the trim"):
        walk(late, 3)
    early = {code: visit(code, True, -1.0) for code in range(64)}
    with pytest.raises(MeasureError, match="end of the trim"):
        walk(early, 60)


def test_unreversed_reading_has_no_pair():
    with pytest.raises(MeasureError, match="did not reverse"):
        trim.settled([visit(21, False, 0.3), visit(20, False, 1.1)])


def test_walk_that_steps_the_wrong_way_fails():
    with pytest.raises(MeasureError, match="steps to 20"):
        trim.settled([visit(21, False, 0.3), visit(22, True, -0.5)])
    with pytest.raises(MeasureError, match="past its reversal"):
        trim.step([visit(21, False, 0.3), visit(20, True, 1.1), visit(21, False, 0.3)])


@pytest.mark.parametrize("bad", [visit(64, True, 0.1), visit(-1, True, 0.1), visit(20, None, 0.1),
                                 visit(20, True, float("nan")), {"code": 20, "early": True}])
def test_garbled_visit_fails(bad):
    with pytest.raises(MeasureError):
        trim.step([bad])


# RECORD

def test_record_round_trip(tmp_path):
    visits = walk(curve(), 21)
    trim.write(tmp_path / "reading.txt", visits)
    again = trim.read(tmp_path / "reading.txt")
    assert [(v["code"], v["early"]) for v in again] == [(v["code"], v["early"]) for v in visits]
    assert trim.main([str(tmp_path / "reading.txt")]) == 0


@pytest.mark.parametrize("name", ["trim_garbled.txt", "trim_no_decision.txt", "balance_cycle.dat", "absent.txt"])
def test_garbled_or_missing_record_fails(name):
    with pytest.raises(MeasureError):
        trim.read(CASES / name)
    assert trim.main([str(CASES / name)]) == 1


# PLACEMENT

def test_own_edge_extrapolates_to_the_nearest_fall():
    stage4 = np.array([0, 250, 500]) * PS
    assert trim.own_edge(stage4, 250 * PS, 1240 * PS) / PS == pytest.approx(1250)
    assert trim.own_edge(stage4, 249.5 * PS, 1140 * PS) / PS == pytest.approx(1248.5)
    with pytest.raises(MeasureError):
        trim.own_edge(stage4, 250 * PS, 300 * PS)
    with pytest.raises(MeasureError):
        trim.own_edge([], 250 * PS, 1240 * PS)


def test_delay_at_measured_or_between_neighbours():
    delays = {0: 23.0 * PS, 18: 39.2 * PS, 21: 41.6 * PS, 63: 72.8 * PS}
    assert trim.delay_at(delays, 18) / PS == pytest.approx(39.2)
    assert trim.delay_at(delays, 20) / PS == pytest.approx(40.8)
    with pytest.raises(MeasureError):
        trim.delay_at({18: 39.2 * PS, 21: 41.6 * PS}, 25)


def test_held_rise_one_reference_period_after_r1():
    assert trim.held_rise(1000 * PS, 5000 * PS) / PS == pytest.approx(9000.0)
    assert trim.held_rise(1000 * PS, 4999.3 * PS) / PS == pytest.approx(8998.6)
    with pytest.raises(MeasureError):
        trim.held_rise(4000 * PS, 4000 * PS)
    with pytest.raises(MeasureError):
        trim.held_rise(5000 * PS, 1000 * PS)


def test_skipped_reads_sel():
    table = read_table(CASES / "balance_cycle.dat", balance.COLUMNS)
    assert trim.skipped(table, VDD, 0.9e-9, 1.1e-9) is False
    assert trim.skipped(table, VDD, 0.3e-9, 0.9e-9) is True
    with pytest.raises(MeasureError):
        trim.skipped(table, VDD, 1.0e-9, 1.5e-9)
    table["v(sel)"] = table["v(sel)"].copy()
    table["v(sel)"][10] = np.nan
    with pytest.raises(MeasureError):
        trim.skipped(table, VDD, 0.2e-9, 0.9e-9)


# DIRECT ERROR

def ring(cycles_ps, start_ps=1000.0):
    """Stage-1 falls of spans given as lists of cycles, and the injected edges between them."""
    falls, injected = [start_ps], [start_ps]
    for cycles in cycles_ps:
        for cycle in cycles:
            falls.append(falls[-1] + cycle)
        injected.append(falls[-1])
    return np.array(falls) * PS, np.array(injected) * PS


def span(first_ps, last_ps, free_ps=250.0):
    return [free_ps + first_ps] + [free_ps] * 14 + [free_ps + last_ps]


def test_injected_cycle_known_answer():
    # injected cycles 1.5 ps long and 1.2 ps short, first cycles 0.8 ps short
    falls, injected = ring([span(-0.8, 1.5), span(-0.8, -1.2, free_ps=249.6)])
    spans = trim.injected_cycles(falls, injected, 16)
    assert [s["error"] / PS for s in spans] == pytest.approx([1.5, -1.2], abs=1e-6)
    assert [s["first"] / PS for s in spans] == pytest.approx([-0.8, -0.8], abs=1e-6)
    assert [s["free_period"] / PS for s in spans] == pytest.approx([250.0, 249.6], abs=1e-6)


def test_injected_cycle_ignores_stage1_falls_outside_the_spans():
    falls, injected = ring([span(-0.8, 1.5)])
    before = falls[0] - np.array([500.0, 250.0]) * PS
    after = falls[-1] + np.array([250.0, 500.0]) * PS
    spans = trim.injected_cycles(np.concatenate([before, falls, after]), injected, 16)
    assert spans[0]["error"] / PS == pytest.approx(1.5, abs=1e-6)


def test_injected_cycle_with_a_missing_or_extra_fall_fails():
    falls, injected = ring([span(-0.8, 1.5)])
    with pytest.raises(MeasureError, match="15 ring cycles"):
        trim.injected_cycles(np.delete(falls, 7), injected, 16)
    with pytest.raises(MeasureError, match="not 17"):
        trim.injected_cycles(falls, injected, 17)


@pytest.mark.parametrize("case", ["not_a_fall", "one_edge", "backwards", "nan", "short_span"])
def test_injected_cycle_garbled_input_fails(case):
    falls, injected = ring([span(-0.8, 1.5), span(-0.8, 0.4)])
    if case == "not_a_fall":
        injected[1] += 3 * PS
    elif case == "one_edge":
        injected = injected[:1]
    elif case == "backwards":
        injected = injected[::-1]
    elif case == "nan":
        falls[5] = np.nan
    with pytest.raises(MeasureError):
        trim.injected_cycles(falls, injected, 3 if case == "short_span" else 16)


def test_direct_error_known_answer():
    spans = [{"error": value * PS, "first": -0.8 * PS} for value in (1.2, 1.8, 1.4, 1.6)]
    found = trim.direct_error(spans)
    assert found["error"] / PS == pytest.approx(1.5)
    assert found["spread"] / PS == pytest.approx(0.6)
    assert found["first"] / PS == pytest.approx(-0.8)


def test_direct_error_needs_four_spans_of_numbers():
    spans = [{"error": 1.0 * PS, "first": -0.8 * PS}] * 3
    with pytest.raises(MeasureError, match="fewer than 4"):
        trim.direct_error(spans)
    with pytest.raises(MeasureError, match="not a number"):
        trim.direct_error(spans + [{"error": float("nan"), "first": -0.8 * PS}])
    with pytest.raises(MeasureError, match="not a number"):
        trim.direct_error(spans + [{"first": -0.8 * PS}])


@pytest.mark.parametrize("errors, code, worst", [({29: 0.3, 30: -0.9}, 30, 0.9), ({29: -0.9, 30: 0.3}, 29, 0.9),
                                                 ({31: 1.8, 32: 1.0}, 31, 1.8), ({31: 1.0, 32: 1.8}, 32, 1.8)])
def test_worse_direct_error_in_either_order(errors, code, worst):
    found = trim.worse({c: value * PS for c, value in errors.items()})
    assert found[0] == code
    assert found[1] / PS == pytest.approx(worst)


@pytest.mark.parametrize("errors", [{}, {29: float("nan"), 30: 0.1 * PS}, {29: None, 30: 0.1 * PS}])
def test_worse_of_nothing_or_garbled_fails(errors):
    with pytest.raises(MeasureError):
        trim.worse(errors)


def test_disagreement_early_calls_for_a_positive_error():
    # early steps the code up, which shortens the injected cycle
    step = 0.9 * PS
    assert trim.disagreements({31: True, 32: False}, {31: 1.8 * PS, 32: -0.4 * PS}, step) == []
    assert trim.disagreements({31: True, 32: False}, {31: -1.0 * PS, 32: 1.0 * PS}, step) == [31, 32]
    assert trim.disagreements({31: True, 32: False}, {31: -0.8 * PS, 32: 0.8 * PS}, step) == []
    assert trim.disagreements({32: False, 33: False}, {32: 1.0 * PS, 33: 0.2 * PS}, step) == [32]


@pytest.mark.parametrize("decisions, errors, step", [
    ({31: True}, {32: 0.1 * PS}, 0.9 * PS),
    ({31: None}, {31: 0.1 * PS}, 0.9 * PS),
    ({31: True}, {31: float("nan")}, 0.9 * PS),
    ({31: True}, {31: 0.1 * PS}, 0.0),
    ({31: True}, {31: 0.1 * PS}, None),
    ({}, {31: 0.1 * PS}, 0.9 * PS),
])
def test_disagreement_with_garbled_input_fails(decisions, errors, step):
    with pytest.raises(MeasureError):
        trim.disagreements(decisions, errors, step)


def reading_at(decisions, direct_ps):
    """A settled reading with the direct error at each of its last two codes."""
    visits = [visit(code, early, 0.0) for code, early in decisions]
    codes = tuple(sorted(code for code, _ in decisions[-2:]))
    return {"codes": codes, "visits": visits,
            "direct": {"codes": {code: {"error": value * PS} for code, value in direct_ps.items()}}}


def test_direct_figure_takes_the_worse_code_and_checks_the_decisions():
    code, error, wrong = trim_bench.direct_figure(reading_at([(29, True), (30, False)], {29: 0.4, 30: -0.9}),
                                                  0.78 * PS)
    assert (code, wrong) == (30, [])
    assert error / PS == pytest.approx(0.9)

    # the ss_hot walk: late at 32 while the direct error there is well positive
    code, error, wrong = trim_bench.direct_figure(
        reading_at([(33, False), (32, False), (31, True)], {31: 1.81, 32: 1.0}), 0.896 * PS)
    assert code == 31
    assert error / PS == pytest.approx(1.81)
    assert len(wrong) == 1 and "code 32 was late" in wrong[0] and "+1.00 ps" in wrong[0]


def test_direct_figure_without_a_code_of_the_pair_fails():
    with pytest.raises(MeasureError, match="no direct error at code 30"):
        trim_bench.direct_figure(reading_at([(29, True), (30, False)], {29: 0.4}), 0.78 * PS)
