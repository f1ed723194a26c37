import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import balance  # noqa: E402
from measure.edges import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12
PERIOD = 250 * PS
LAG = 1.8 * PS           # own stage-4 edge after the reference in a steady injected cycle


def cycle_table():
    return read_table(CASES / "balance_cycle.dat", balance.COLUMNS)


def sample(code, skew_ps, early, injected=True, **extra):
    """A judged strobe whose delay follows the code at 0.8 ps a step from 24.8 ps."""
    delay = (24.8 + 0.8 * code) * PS
    return {"code": code, "skew": skew_ps * PS, "early": early, "injected": injected, "strobe_delay": delay,
            "data_skew": skew_ps * PS - 47 * PS, "reference_delay": 31.8 * PS, "pb_delay": 62 * PS, **extra}


def steady_cycle(code, early):
    return sample(code, (24.8 + 0.8 * code) - LAG / PS, early)


# ONE STROBE

def test_strobe_known_answer():
    table = cycle_table()
    found = balance.edges(table, VDD)
    result = balance.strobe(found, table, VDD, 0.99e-9, PERIOD, 0.2e-9, injected=True)
    assert result["strobe_delay"] / PS == pytest.approx(40.0, abs=0.01)
    assert result["reference_delay"] / PS == pytest.approx(31.8, abs=0.01)
    assert result["skew"] / PS == pytest.approx(41.5, abs=0.01)
    assert result["data_skew"] / PS == pytest.approx(-5.5, abs=0.01)
    assert result["pb_delay"] / PS == pytest.approx(62.0, abs=0.01)
    assert result["early"] is True


def test_strobe_without_a_pump_pulse_raises():
    table = cycle_table()
    table["v(pb)"] = np.zeros_like(table["v(pb)"])
    with pytest.raises(MeasureError, match="pump pulse"):
        balance.strobe(balance.edges(table, VDD), table, VDD, 0.99e-9, PERIOD, 0.2e-9, injected=True)


def test_pump_pulse_before_the_strobe_is_not_taken():
    table = cycle_table()
    table["v(pb)"] = np.interp(table["time"], [0, 1.030e-9, 1.034e-9, 2e-9], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="pump pulse"):
        balance.strobe(balance.edges(table, VDD), table, VDD, 0.99e-9, PERIOD, 0.2e-9, injected=True)


def test_decision_read_before_the_latch_changes():
    table = cycle_table()
    result = balance.strobe(balance.edges(table, VDD), table, VDD, 0.99e-9, PERIOD, 0.12e-9, injected=False)
    assert result["early"] is False
    assert result["skew"] / PS == pytest.approx(41.5, abs=0.01)


def test_edge_with_sel_closed_is_not_injected():
    table = cycle_table()
    table["v(sel)"] = np.zeros_like(table["v(sel)"])
    with pytest.raises(MeasureError, match="SEL was closed"):
        balance.strobe(balance.edges(table, VDD), table, VDD, 0.99e-9, PERIOD, 0.2e-9, injected=True)


def test_run_cut_before_the_strobe_raises():
    table = read_table(CASES / "balance_cut.dat", balance.COLUMNS)
    with pytest.raises(MeasureError, match="strobe rise"):
        balance.strobe(balance.edges(table, VDD), table, VDD, 0.99e-9, PERIOD, 0.2e-9, injected=True)


def test_free_running_delays_known_answer():
    found = balance.edges(cycle_table(), VDD)
    assert balance.free_period(found["stage1"], 0.2e-9, 0.8e-9, least=2) / PS == pytest.approx(250.0, abs=0.01)
    assert balance.ring_delay(found, 0.2e-9, 0.76e-9) / PS == pytest.approx(30, abs=0.01)
    assert balance.chain_delay(found, 0.2e-9, 1.0e-9) / PS == pytest.approx(47, abs=0.01)
    with pytest.raises(MeasureError):
        balance.free_period(found["stage1"], 0.2e-9, 0.8e-9, least=4)


# INPUT

def test_missing_column_raises():
    table = cycle_table()
    del table["v(early)"]
    with pytest.raises(MeasureError, match="v\\(early\\)"):
        balance.edges(table, VDD)


def test_value_that_is_not_a_number_raises():
    table = cycle_table()
    table["v(stb)"][10] = np.nan
    with pytest.raises(MeasureError):
        balance.edges(table, VDD)


@pytest.mark.parametrize("name", ["balance_garbled.dat", "balance_short_row.dat", "balance_not_written.dat"])
def test_bad_data_files_raise(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, balance.COLUMNS)


# SPANS

def spans_of(injected_ps, free_ps=250.0):
    """Edges of a ring whose injected stage-1 edges fall at injected_ps, running free between them."""
    stage1, stage4 = [], []
    for start, end in zip(injected_ps[:-1], injected_ps[1:]):
        falls = start + free_ps * np.arange(16)
        stage1 += list(falls)
        stage4 += list(falls[1:] - 30.0)
    stage1.append(injected_ps[-1])
    found = {"stage1": np.array(stage1) * PS, "stage4": np.array(stage4) * PS}
    return balance.spans(found, np.array(injected_ps) * PS, 16)


def test_longer_injected_cycle_gives_a_positive_error():
    result = spans_of([0.0, 4002.0, 8003.0])
    assert [span["error"] / PS for span in result] == pytest.approx([2.0, 1.0], abs=1e-6)
    assert result[0]["free_period"] / PS == pytest.approx(250.0)
    assert result[0]["ring_delay"] / PS == pytest.approx(30.0)


def test_shorter_injected_cycle_gives_a_negative_error():
    result = spans_of([0.0, 3999.0])
    assert result[0]["error"] / PS == pytest.approx(-1.0)


def test_span_of_the_wrong_count_raises():
    stage1 = np.arange(17) * PERIOD
    found = {"stage1": np.concatenate([stage1, [16.5 * PERIOD]]), "stage4": stage1[1:] - 30 * PS}
    with pytest.raises(MeasureError, match="not 16"):
        balance.spans(found, np.array([0.0, 16.5 * PERIOD]), 16)


# FLIP POINT

def test_flip_bracket_takes_the_nearest_decisions_in_either_order():
    samples = [sample(0, 38.0, False), sample(0, 41.0, True), sample(0, 39.5, False), sample(0, 40.2, True)]
    assert [value / PS for value in balance.flip_bracket(samples)] == pytest.approx([39.5, 40.2])
    assert [value / PS for value in balance.flip_bracket(samples[::-1])] == pytest.approx([39.5, 40.2])


def test_flip_bracket_open_on_a_side_not_reached():
    assert balance.flip_bracket([sample(0, 38.0, False)]) == (38.0 * PS, None)
    assert balance.flip_bracket([sample(0, 38.0, True)]) == (None, 38.0 * PS)


def test_decisions_out_of_order_with_the_skew_raise():
    with pytest.raises(MeasureError, match="do not order"):
        balance.flip_bracket([sample(0, 41.0, False), sample(0, 40.0, True)])


def test_probe_target_searches_before_the_data_first_and_widens_on_an_open_side():
    chain = 47 * PS
    assert balance.probe_target([], chain) / PS == pytest.approx(39.0)
    assert balance.probe_target([sample(0, 45.0, True)], chain) / PS == pytest.approx(38.0)
    assert balance.probe_target([sample(0, 30.0, True)], chain) / PS == pytest.approx(26.0)
    assert balance.probe_target([sample(0, 35.0, False)], chain) / PS == pytest.approx(41.0)
    assert balance.probe_target([sample(0, 50.0, False)], chain) / PS == pytest.approx(54.0)
    assert balance.probe_target([sample(0, 38.0, False), sample(0, 42.0, True)], chain) / PS == pytest.approx(40.0)


def test_flip_estimate_falls_back_to_the_injected_cycles():
    chain = 47 * PS
    samples = [sample(0, 40.0, False, injected=False), sample(0, 39.6, True), sample(0, 39.2, False)]
    assert balance.flip_estimate(samples, chain) / PS == pytest.approx(39.4)
    samples = [sample(0, 40.0, False, injected=False), sample(0, 39.6, True), sample(0, 39.8, False)]
    assert balance.flip_estimate(samples, chain) / PS == pytest.approx(43.5)


# TRIM CODES

def test_code_for_a_strobe_delay():
    delays = {0: 20 * PS, 63: 70.4 * PS}
    assert balance.code_for(delays, 40 * PS) == pytest.approx(25.0)
    assert balance.code_for(delays | {20: 38 * PS}, 40 * PS) == pytest.approx(20 + 2 / 32.4 * 43)


def test_strobe_delay_that_falls_with_the_code_raises():
    with pytest.raises(MeasureError, match="does not rise"):
        balance.code_for({0: 40 * PS, 63: 20 * PS}, 30 * PS)


def test_balance_code_held_to_the_trim_range():
    samples = [sample(0, 38.0, True, injected=False), sample(63, 40.0, True, injected=False)]
    assert balance.balance_code(samples, 40 * PS, LAG) == pytest.approx(21.25)
    assert balance.balance_code(samples, 80 * PS, LAG) == 63
    assert balance.balance_code(samples, 10 * PS, LAG) == 0


def test_sign_change_between_neighbours_in_either_order():
    samples = [steady_cycle(19, False), steady_cycle(22, True)]
    assert balance.sign_change(samples) is None
    assert balance.sign_change(samples + [steady_cycle(21, False)]) == (21, 22)
    assert balance.sign_change([steady_cycle(21, False)] + samples[::-1]) == (21, 22)


def test_sign_change_ignores_cycles_off_the_steady_grid():
    samples = [steady_cycle(21, False), sample(22, 60.0, False, catch=True, shifted=True), steady_cycle(22, True),
               sample(21, 50.0, True, settling=True), sample(22, 30.0, False, shifted=True)]
    assert balance.sign_change(samples) == (21, 22)
    assert balance.next_code(samples[1:], 21.3) == 21


def test_decision_back_to_late_raises():
    with pytest.raises(MeasureError, match="back to late"):
        balance.sign_change([steady_cycle(20, True), steady_cycle(21, False)])


def test_next_code_tries_the_predicted_neighbours_then_walks():
    assert balance.next_code([], 21.3) == 21
    assert balance.next_code([], 21.7) == 22
    assert balance.next_code([steady_cycle(21, False)], 21.3) == 22
    assert balance.next_code([steady_cycle(21, True)], 21.3) == 20
    assert balance.next_code([steady_cycle(21, False), steady_cycle(22, False)], 21.3) == 23
    assert balance.next_code([steady_cycle(21, False), steady_cycle(22, True)], 21.3) is None


def test_no_sign_change_in_the_range_raises():
    with pytest.raises(MeasureError, match="late at the end of the trim range"):
        balance.next_code([steady_cycle(62, False), steady_cycle(63, False)], 62.5)
    with pytest.raises(MeasureError, match="early at the end of the trim range"):
        balance.next_code([steady_cycle(0, True), steady_cycle(1, True)], 0.5)


def test_vernier_aims_mid_way_across_the_injected_bracket():
    samples = [steady_cycle(21, False), steady_cycle(22, True)]
    code, shift = balance.vernier_shift(samples)
    assert code == 21
    assert shift / PS == pytest.approx(0.4)


# RESULT

def result_with_vernier(early):
    """Codes 21 and 22 around the balance, and a cycle at 21 shifted 0.4 ps later with the given decision."""
    samples = [sample(0, 23.0, False, injected=False), sample(63, 70.0, True, injected=False),
               sample(22, 60.0, True, catch=True, shifted=True),
               steady_cycle(21, False), steady_cycle(22, True), sample(21, 40.2, early, shifted=True)]
    spans = [{"ring_delay": 30.0 * PS, "free_period": PERIOD, "error": 0.01 * PS}] * 3
    return balance.summary(samples, spans)


def test_balance_code_with_the_flip_near_the_upper_code():
    result = result_with_vernier(False)
    assert result["codes"] == (21, 22)
    assert result["errors"][21] / PS == pytest.approx(0.6)
    assert result["errors"][22] / PS == pytest.approx(-0.2)
    assert result["error_bound"] / PS == pytest.approx(0.2)
    assert result["code"] == 22


def test_balance_code_with_the_flip_near_the_lower_code():
    result = result_with_vernier(True)
    assert result["errors"][21] / PS == pytest.approx(0.2)
    assert result["errors"][22] / PS == pytest.approx(-0.6)
    assert result["code"] == 21


def test_step_and_range_known_answer():
    result = result_with_vernier(True)
    assert result["lsb"] / PS == pytest.approx(0.8)
    assert result["step"] / PS == pytest.approx(0.8)
    assert result["range"] / PS == pytest.approx(50.4)
    assert result["reference_delay"] / PS == pytest.approx(31.8)
    assert [lag / PS for lag in result["lags"]] == pytest.approx([1.8, 1.8])


def test_pump_pulse_starts_give_the_earliest_and_latest_in_either_order():
    samples = [sample(0, 23.0, False, injected=False), sample(63, 70.0, True, injected=False),
               steady_cycle(21, False) | {"pb_delay": 71.5 * PS}, steady_cycle(22, True) | {"pb_delay": 58.25 * PS}]
    spans = [{"ring_delay": 30.0 * PS, "free_period": PERIOD, "error": 0.01 * PS}]
    for order in (samples, samples[::-1]):
        result = balance.summary(order, spans)
        assert [value / PS for value in result["pb_delays"]] == pytest.approx([58.25, 71.5])


def test_errors_that_do_not_straddle_zero_raise():
    samples = [sample(0, 23.0, False, injected=False), sample(63, 70.0, True, injected=False),
               steady_cycle(21, False), steady_cycle(22, True)]
    spans = [{"ring_delay": 28.0 * PS, "free_period": PERIOD, "error": 2.0 * PS}]
    with pytest.raises(MeasureError, match="do not straddle zero"):
        balance.summary(samples, spans)


def test_unfinished_search_raises():
    samples = [sample(0, 23.0, False, injected=False), sample(63, 70.0, True, injected=False),
               steady_cycle(19, False), steady_cycle(22, True)]
    spans = [{"ring_delay": 30.0 * PS, "free_period": PERIOD, "error": 0.0}]
    with pytest.raises(MeasureError, match="did not finish"):
        balance.summary(samples, spans)
