import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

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
