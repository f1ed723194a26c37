import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import balance  # noqa: E402
from measure import trim  # noqa: E402
from measure.edges import MeasureError, read_table  # noqa: E402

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


def test_held_rise_moves_back_by_twice_a_late_r1():
    assert trim.held_rise(0.0, 4000 * PS, 40.1 * PS, 39.6 * PS) / PS == pytest.approx(7999.0)
    assert trim.held_rise(0.0, 4000 * PS, 39.3 * PS, 39.6 * PS) / PS == pytest.approx(8000.6)
    with pytest.raises(MeasureError):
        trim.held_rise(4000 * PS, 4000 * PS, 39.6 * PS, 39.6 * PS)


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
