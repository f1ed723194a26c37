import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
from measure import ring  # noqa: E402
from measure.edges import MeasureError, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RAILS = ["time", "v(xr.p1)", "v(xr.n1)"]


def sine(time, frequency, lag=0.0):
    return 0.35 + 0.35 * np.sin(2 * np.pi * frequency * (time - lag))


# FREQUENCY

def test_frequency_of_a_known_sine():
    time = np.arange(0, 3e-9, 1e-12)
    f = ring.frequency(time, [sine(time, 4e9)], 0.35, 0.2e-9, 3e-9)
    assert f == pytest.approx(4e9, rel=1e-3)


def test_frequency_pools_rails():
    time = np.arange(0, 1e-9, 1e-12)
    rails = [sine(time, 2.5e9), sine(time, 2.5e9, lag=0.2e-9)]
    assert ring.frequency(time, rails, 0.35, 0.0, 1e-9) == pytest.approx(2.5e9, rel=1e-3)


def test_band_segments_in_both_orders():
    time = np.arange(0, 8e-9, 1e-12)
    for first, second in ((3e9, 5e9), (5e9, 3e9)):
        value = np.where(time < 4e-9, sine(time, first), sine(time, second))
        found = ring.band_frequencies(time, [value], 0.35, [0.0, 4e-9, 8e-9], 0.5e-9)
        assert found == pytest.approx([first, second], rel=2e-3)


def test_stopped_ring_raises():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError, match="did not run"):
        ring.frequency(time, [np.full_like(time, 0.7)], 0.35, 0.0, 4e-9)


def test_segments_shorter_than_settling_raise():
    time = np.arange(0, 4e-9, 1e-12)
    with pytest.raises(MeasureError):
        ring.band_frequencies(time, [sine(time, 4e9)], 0.35, [0.0, 0.3e-9, 4e-9], 0.5e-9)


# RAIL PHASE AND STAGE DELAY

def test_rails_half_a_period_apart_from_case_file():
    table = read_table(CASES / "ring_rails.dat", RAILS)
    phase, period = ring.rail_phase(table["time"], table["v(xr.p1)"], table["v(xr.n1)"], 0.35, 0.0, 2e-9)
    assert phase == pytest.approx(0.5, abs=0.01)
    assert period == pytest.approx(250e-12, rel=1e-3)


@pytest.mark.parametrize("lag, expected", [(0.25, 0.25), (-0.25, 0.75), (0.0, 0.0)])
def test_rail_phase_sign(lag, expected):
    time = np.arange(0, 3e-9, 1e-12)
    period = 250e-12
    phase, _ = ring.rail_phase(time, sine(time, 4e9), sine(time, 4e9, lag=lag * period + 1e-15),
                               0.35, 0.5e-9, 3e-9)
    assert phase % 1.0 == pytest.approx(expected, abs=0.01)


def test_stage_delay_of_an_inverter():
    time = np.arange(0, 3e-9, 1e-12)
    stage_in = sine(time, 4e9)
    stage_out = 0.7 - sine(time, 4e9, lag=30e-12)
    assert ring.stage_delay(time, stage_in, stage_out, 0.35, 0.5e-9, 3e-9) == pytest.approx(30e-12, abs=0.5e-12)


# BAND SPANS AND OVERLAP

def test_overlap_known_answer():
    pct = ring.overlaps_pct([1.0, 1.5], [2.0, 2.5])
    assert pct == pytest.approx([50.0])


def test_overlap_against_the_narrower_band():
    pct = ring.overlaps_pct([1.0, 1.8], [2.0, 2.3])
    assert pct == pytest.approx([40.0])


def test_disjoint_bands_give_negative_overlap():
    pct = ring.overlaps_pct([3.0, 1.0], [4.0, 2.0])
    assert pct[0] == pytest.approx(-100.0)


def test_spans_do_not_depend_on_tuning_sense():
    low, high = ring.band_spans([2.0, 1.5], [1.0, 1.0])
    assert list(low) == [1.0, 1.0]
    assert list(high) == [2.0, 1.5]


def test_least_overlap_first_pair():
    result = ring.summary([4.0, 3.5, 3.0, 2.6], [5.0, 4.1, 3.8, 3.4])
    assert result["overlap_pair"] == (0, 1)
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.1 / 0.6)


def test_least_overlap_last_pair():
    result = ring.summary([4.0, 3.5, 3.0, 2.0], [4.8, 4.3, 3.8, 3.1])
    assert result["overlap_pair"] == (2, 3)
    assert result["overlap_min_pct"] == pytest.approx(100 * 0.1 / 0.8)


def test_fmin_and_fmax_picked_in_both_orders():
    rising = ring.summary([2.0, 2.2, 2.4], [2.5, 2.7, 2.9])
    falling = ring.summary([2.4, 2.2, 2.0], [2.9, 2.7, 2.5])
    for result in (rising, falling):
        assert result["fmin"] == pytest.approx(2.0)
        assert result["fmax"] == pytest.approx(2.9)


def test_untuned_band_raises():
    with pytest.raises(MeasureError, match="no width"):
        ring.overlaps_pct([2.0, 1.8], [2.0, 2.1])


def test_missing_band_frequency_raises():
    with pytest.raises(MeasureError):
        ring.overlaps_pct([2.0, np.nan], [2.4, 2.2])


def test_unequal_band_tables_raise():
    with pytest.raises(MeasureError):
        ring.summary([2.0, 1.8, 1.6], [2.4, 2.2])


# SUPPLY CURRENT

def test_mean_over_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    current = 100e-6 + 50e-6 * np.sin(2 * np.pi * 4e9 * time)
    assert ring.mean_over(time, current, 0.0, 1e-9) == pytest.approx(100e-6, rel=1e-3)


# DATA FILES

def test_missing_data_file_raises():
    with pytest.raises(MeasureError, match="no such file"):
        read_table(CASES / "ring_not_written.dat", RAILS)


def test_garbled_data_file_raises():
    with pytest.raises(MeasureError):
        read_table(CASES / "ring_garbled.dat", RAILS)


def test_short_rows_raise():
    with pytest.raises(MeasureError):
        read_table(CASES / "ring_short_row.dat", RAILS)


# BAND HOLD SCHEDULE

def test_first_band_planned_at_the_floor():
    assert ring_bench.planned_span(None) == ring_bench.FLOOR


def test_slow_band_planned_from_the_code_before():
    # 1.5 periods of 1 ns, lengthened by one 4.5% step
    assert ring_bench.planned_span(1e-9) == pytest.approx(1.5675e-9, rel=1e-6)


def test_fast_band_planned_at_the_floor():
    assert ring_bench.planned_span(100e-12) == ring_bench.FLOOR


@pytest.mark.parametrize("period", [0.0, -1e-9, np.nan])
def test_garbled_period_raises(period):
    with pytest.raises(MeasureError):
        ring_bench.planned_span(period)


def test_window_with_enough_periods_ends():
    assert ring_bench.run_on_to(10e-9, 10.6e-9, 2.5e9) is None


def test_short_window_runs_on_to_one_and_a_half_periods_and_a_step():
    assert ring_bench.run_on_to(10e-9, 10.6e-9, 1e9) == pytest.approx(11.5675e-9, rel=1e-6)


def test_unread_window_doubles():
    assert ring_bench.run_on_to(10e-9, 10.6e-9, None) == pytest.approx(11.2e-9, rel=1e-6)


def test_window_stops_at_the_dwell():
    last = 10e-9 + ring_bench.DWELL - ring_bench.SETTLE
    assert ring_bench.run_on_to(10e-9, 11.2e-9, 0.5e9) == pytest.approx(last, rel=1e-9)
    assert ring_bench.run_on_to(10e-9, last, None) is None


@pytest.mark.parametrize("frequency", [0.0, -1e9, np.nan])
def test_garbled_reading_raises(frequency):
    with pytest.raises(MeasureError):
        ring_bench.run_on_to(10e-9, 10.6e-9, frequency)


class SineRun:
    """Eight rails of a ring whose frequency and supply current follow the code, on a 1 ps grid."""

    STEP = 1e-12

    def __init__(self, frequency, current, first_code, stop=40e-9):
        self.frequency = frequency
        self.current = current
        self.switches = [(0.0, first_code)]
        self.stop = stop
        self.ends = []

    def switch(self, code, time):
        assert time > self.switches[-1][0]
        self.switches.append((time, code))

    def run_to(self, time):
        assert time <= self.stop
        self.ends.append(time)
        grid = np.arange(0.0, time + 1.5 * self.STEP, self.STEP)
        code = np.zeros(grid.size, dtype=int)
        for begin, value in self.switches:
            code[grid >= begin] = value
        frequency = np.array([self.frequency(c) for c in code])
        phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * self.STEP)])
        table = {"time": grid, "i(vdd)": -np.array([self.current(c) for c in code])}
        for k in range(4):
            for rail, offset in (("p", 0.0), ("n", 0.5)):
                table[f"v(xr.{rail}{k + 1})"] = 0.35 + 0.35 * np.sin(2 * np.pi * (phase - k / 8 - offset))
        return table


def bank(codes_to_ghz):
    return lambda code: codes_to_ghz[code] * 1e9


def current(code):
    return (150 + 5 * code) * 1e-6


def test_held_bands_known_answer():
    ghz = {0: 8.0, 1: 7.6, 2: 7.2, 3: 2.0}
    run = SineRun(bank(ghz), current, 0)
    frequencies, currents, stop = ring_bench.held_bands(run, 0.35, [0, 1, 2, 3])
    assert frequencies == pytest.approx([8e9, 7.6e9, 7.2e9, 2e9], rel=2e-3)
    assert currents == pytest.approx([150e-6, 155e-6, 160e-6, 165e-6], rel=1e-9)

    # Fast bands sit at the floor, and the slow one is held its 1.5 periods.
    starts = [ring_bench.FIRST_BAND + ring_bench.SETTLE] + [time + ring_bench.SETTLE for time, _ in run.switches[1:]]
    spans = np.diff([*starts, stop + ring_bench.SETTLE]) - ring_bench.SETTLE
    assert spans[:3] == pytest.approx([ring_bench.FLOOR] * 3, abs=2e-12)
    assert 1.5 / 2e9 <= spans[3] <= 1.5 * 1.045 / 2e9 + 2e-12


@pytest.mark.parametrize("ghz", [{0: 2.0, 1: 1.15, 2: 1.1}, {0: 1.15, 1: 2.0, 2: 1.9}])
def test_held_bands_follow_a_jump_either_way(ghz):
    run = SineRun(bank(ghz), current, 0)
    frequencies, _, _ = ring_bench.held_bands(run, 0.35, [0, 1, 2])
    assert frequencies == pytest.approx([ghz[c] * 1e9 for c in (0, 1, 2)], rel=2e-3)


def test_held_bands_slower_than_planned_run_on():
    ghz = {0: 4.0, 1: 1.15}
    run = SineRun(bank(ghz), current, 0)
    frequencies, _, stop = ring_bench.held_bands(run, 0.35, [0, 1])

    # Band 1 was planned at the floor from band 0 and ran on until it held 1.5 periods.
    assert len(run.ends) > 2
    assert run.ends[1] == pytest.approx(run.switches[1][0] + ring_bench.SETTLE + ring_bench.FLOOR)
    assert (stop - run.switches[1][0] - ring_bench.SETTLE) * frequencies[1] >= 1.5


def test_stopped_band_fails_after_a_whole_dwell():
    ghz = {0: 3.0, 1: 0.0}
    run = SineRun(bank(ghz), current, 0)
    with pytest.raises(MeasureError, match="did not run"):
        ring_bench.held_bands(run, 0.35, [0, 1])
    start = run.switches[1][0] + ring_bench.SETTLE
    assert run.ends[-1] == pytest.approx(start + ring_bench.DWELL - ring_bench.SETTLE, abs=1e-15)


def test_garbled_table_fails():
    run = SineRun(bank({0: 3.0}), current, 0)
    good = run.run_to

    def garbled(time):
        table = good(time)
        table["v(xr.p1)"][-50:] = np.nan
        return table

    run.run_to = garbled
    with pytest.raises(MeasureError, match="not a number"):
        ring_bench.held_bands(run, 0.35, [0])
