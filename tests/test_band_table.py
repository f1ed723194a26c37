import math
from pathlib import Path

import pytest

from measure import band_table, blocks
from measure.edges import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
POINTS = [0.17, 0.325, 0.48]


def sweeps(top=(7.6e9, 8.3e9, 9.4e9), step=1.07):
    """Bands falling by step from top at each VCTRL point."""
    return [[first / step ** code for code in range(band_table.BANDS)] for first in top]


# BAND TABLE

def test_rows_hold_each_band_at_each_point():
    found = band_table.band_rows(sweeps(), POINTS)
    assert len(found) == 32 and all(len(row) == 3 for row in found)
    assert found[0] == pytest.approx([7.6e9, 8.3e9, 9.4e9])
    assert found[8][2] == pytest.approx(9.4e9 / 1.07 ** 8)
    assert found[31][0] == pytest.approx(7.6e9 / 1.07 ** 31)
    assert all(isinstance(value, float) for row in found for value in row)


def test_a_band_faster_than_the_one_before_is_named():
    table = sweeps()
    table[1][8], table[1][9] = table[1][9], table[1][8]
    table[0][3] = table[0][1]
    with pytest.raises(MeasureError, match="2 to 3 at 0.1700 V.*; 8 to 9 at 0.3250 V \\(4.5147 to 4.8307 GHz\\)$"):
        band_table.band_rows(table, POINTS)


def test_equal_neighbours_fail():
    table = sweeps()
    table[2][20] = table[2][19]
    with pytest.raises(MeasureError, match="19 to 20 at 0.4800 V"):
        band_table.band_rows(table, POINTS)


def test_codes_in_reverse_order_fail():
    table = [list(reversed(sweep)) for sweep in sweeps()]
    with pytest.raises(MeasureError, match="0 to 1 at 0.1700 V"):
        band_table.band_rows(table, POINTS)


def test_points_out_of_order_fail():
    with pytest.raises(MeasureError, match="must rise"):
        band_table.band_rows(sweeps(), [0.325, 0.17, 0.48])


@pytest.mark.parametrize("value", [math.nan, -4e9, 0.0, None, "4e9", math.inf])
def test_garbled_band_fails(value):
    table = sweeps()
    table[0][5] = value
    with pytest.raises(MeasureError, match="band 5 at 0.1700 V"):
        band_table.band_rows(table, POINTS)


def test_missing_band_or_sweep_fails():
    short = sweeps()
    short[1] = short[1][:31]
    with pytest.raises(MeasureError, match="must hold 32 bands"):
        band_table.band_rows(short, POINTS)
    with pytest.raises(MeasureError, match="2 sweeps for 3"):
        band_table.band_rows(sweeps()[:2], POINTS)
    with pytest.raises(MeasureError):
        band_table.band_rows(None, POINTS)


# ACQUISITION PUMP

def test_readings_from_case_file():
    found = band_table.acquisition_readings((CASES / "pump_acquire.txt").read_text())
    assert found == {"idle": pytest.approx(3.5208813642e-10), "up": pytest.approx(2.0427193249e-05),
                     "down": pytest.approx(-1.957688301e-05)}


def test_garbled_reading_fails():
    with pytest.raises(MeasureError, match="case up printed"):
        band_table.acquisition_readings((CASES / "pump_acquire_garbled.txt").read_text())


def test_missing_reading_fails():
    with pytest.raises(MeasureError, match="case down printed i\\(vvctrl\\) 0 times"):
        band_table.acquisition_readings((CASES / "pump_acquire_no_down.txt").read_text())
    with pytest.raises(MeasureError, match="no case"):
        band_table.acquisition_readings("CASE idle\ni(vvctrl) = 1e-10\n")


def test_currents_known_answer():
    up, down = band_table.acquisition_currents(3.5e-10, 2.04e-5, -1.96e-5)
    assert up == pytest.approx(2.04e-5)
    assert down == pytest.approx(1.96e-5)


def test_currents_either_way_round():
    up, down = band_table.acquisition_currents(-1e-10, 1.5e-5, -2.5e-5)
    assert (up, down) == (pytest.approx(1.5e-5), pytest.approx(2.5e-5))
    up, down = band_table.acquisition_currents(-1e-10, 2.5e-5, -1.5e-5)
    assert (up, down) == (pytest.approx(2.5e-5), pytest.approx(1.5e-5))


@pytest.mark.parametrize("up, down, named", [(-2e-5, -2e-5, "UP alone"), (2e-5, 2e-5, "DN alone"),
                                             (-2e-5, 2e-5, "UP alone.*DN alone")])
def test_current_the_wrong_way_fails(up, down, named):
    with pytest.raises(MeasureError, match=f"{named}.*wrong way"):
        band_table.acquisition_currents(1e-10, up, down)


def test_current_not_clear_of_leakage_fails():
    with pytest.raises(MeasureError, match="DN alone moves 5.00 nA"):
        band_table.acquisition_currents(1e-9, 2e-5, -5e-9)


@pytest.mark.parametrize("value", [math.nan, None, "2e-5", True])
def test_garbled_current_fails(value):
    with pytest.raises(MeasureError):
        band_table.acquisition_currents(1e-10, value, -2e-5)


# SUPPLY

def test_per_volt_known_answer():
    assert blocks.per_volt(4e9, 3.96e9, 4.04e9, 0.7, 0.01) == pytest.approx(0.02 / 0.014)


def test_per_volt_falling_with_supply_is_negative():
    assert blocks.per_volt(4e9, 4.04e9, 3.96e9, 0.7, 0.01) == pytest.approx(-0.02 / 0.014)


def test_per_volt_scales_with_share():
    assert blocks.per_volt(4e9, 3.92e9, 4.08e9, 0.7, 0.02) == pytest.approx(0.04 / 0.028)
    assert blocks.per_volt(4e9, 3.96e9, 4.04e9, 0.7, 0.02) == pytest.approx(0.02 / 0.028)


@pytest.mark.parametrize("reading", [math.nan, -3.96e9, 0.0, None, "3.96e9", 4])
def test_per_volt_bad_reading_fails(reading):
    with pytest.raises(MeasureError):
        blocks.per_volt(4e9, reading, 4.04e9, 0.7, 0.01)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.01])
def test_per_volt_bad_share_fails(share):
    with pytest.raises(MeasureError, match="share"):
        blocks.per_volt(4e9, 3.96e9, 4.04e9, 0.7, share)


def test_per_volt_bad_supply_fails():
    with pytest.raises(MeasureError, match="supply"):
        blocks.per_volt(4e9, 3.96e9, 4.04e9, 0.0, 0.01)
