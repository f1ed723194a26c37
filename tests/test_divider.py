import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import divider  # noqa: E402
from measure.edges import MeasureError, crossings, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
COLUMNS = ["time", "v(tn3)", "v(fb)"]
VDD = 0.7
RISE = 10e-12
DELAY = 30e-12      # clock rising to FB rising


def pulses(starts, width, time):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + RISE, VDD), (start + width, VDD), (start + width + RISE, 0.0)]
    t, v = zip(*points)
    return np.interp(time, t, v)


def divider_run(segments, lead=3, tail=2):
    """Clock and FB of a divider that counts each (period, counts) segment in turn, and its switch times.

    Each switch falls two clock cycles before the first reload of its segment, so the last span
    of the segment before it runs across the switch.
    """
    edges, reloads, switches = [0.1e-9], [], []
    for period, counts in segments:
        switches.append(edges[-1] - 2 * period if reloads else 0.0)
        for n in counts:
            if not reloads:
                for _ in range(lead):
                    edges.append(edges[-1] + period)
            reloads.append(len(edges) - 1)
            for _ in range(n):
                edges.append(edges[-1] + period)
    reloads.append(len(edges) - 1)
    for _ in range(tail):
        edges.append(edges[-1] + segments[-1][0])
    stop = edges[-1] + 0.2e-9
    time = np.arange(0.0, stop + 0.1e-9, 2e-12)
    shortest = min(period for period, _ in segments)
    clock = pulses(edges, 0.5 * shortest, time)
    fb = pulses(np.array(edges)[reloads] + DELAY, shortest, time)
    return time, clock, fb, switches, stop


def row(time, clock, fb, switches, ratios, stop, guard=0.3e-9):
    return divider.count_row(time, clock, fb, VDD / 2, 0.0, switches, ratios, stop, guard, 33)


# SPANS

def test_spans_count_clock_edges_after_each_fb_edge():
    clock = np.arange(20) * 250e-12
    fb = clock[[2, 12, 16]] + DELAY
    assert divider.spans(clock, fb) == [(fb[0], fb[1], 10), (fb[1], fb[2], 4)]


def test_known_spans_at_one_ratio():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10, 10, 10])])
    result = row(time, clock, fb, [0.0], [10], stop)
    assert result["errors"] == []
    assert [cycles for _, _, cycles in result["own"][10]] == [10, 10, 10, 10]
    assert result["reached"][10] == pytest.approx(2.5e9, rel=1e-3)


def test_miscount_of_31_in_place_of_10_is_caught():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 31, 10])])
    result = row(time, clock, fb, [0.0], [10], stop)
    assert [(cycles, expected) for _, cycles, expected in result["errors"]] == [(31, "10")]
    assert [cycles for _, _, cycles in result["own"][10]] == [10, 10]


@pytest.mark.parametrize("wrong", [9, 11, 5, 20])
def test_near_and_far_counts_are_caught(wrong):
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, wrong, 10])])
    errors = row(time, clock, fb, [0.0], [10], stop)["errors"]
    assert [cycles for _, cycles, _ in errors] == [wrong]


# SEGMENTS

@pytest.mark.parametrize("first, second", [((18, 222.2e-12), (10, 400e-12)), ((10, 400e-12), (18, 222.2e-12))])
def test_segments_in_both_orders(first, second):
    time, clock, fb, switches, stop = divider_run([(first[1], [first[0]] * 4), (second[1], [second[0]] * 3)])
    result = row(time, clock, fb, switches, [first[0], second[0]], stop)
    assert result["errors"] == []
    for n, period in (first, second):
        assert [cycles for _, _, cycles in result["own"][n]] == [n, n, n]
        assert result["reached"][n] == pytest.approx(1 / period, rel=1e-3)


def test_span_in_the_wrong_segment_is_caught():
    time, clock, fb, switches, stop = divider_run([(222.2e-12, [18, 18, 18, 18]), (400e-12, [10, 18, 10])])
    errors = row(time, clock, fb, switches, [18, 10], stop)["errors"]
    assert [(cycles, expected) for _, cycles, expected in errors] == [(18, "10")]


def test_span_beside_a_switch_may_count_either_ratio_but_no_other():
    time, clock, fb, _, stop = divider_run([(400e-12, [10, 10, 10, 11, 11])])
    fb_edges = crossings(time, fb, VDD / 2, "rise")
    for switch in (fb_edges[3] - 0.1e-9, fb_edges[3] + 0.1e-9):
        result = row(time, clock, fb, [0.0, switch], [10, 11], stop)
        assert result["errors"] == []
        assert result["ambiguous"] == 1
    result = row(time, clock, fb, [0.0, fb_edges[3] + 0.1e-9], [10, 12], stop)
    assert [(cycles, expected) for _, cycles, expected in result["errors"]] == [(11, "10/12"), (11, "12")]


# STALLS

def test_fb_that_stops_is_a_count_error():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10])], tail=14)
    errors = row(time, clock, fb, [0.0], [10], stop)["errors"]
    assert [(cycles, expected) for _, cycles, expected in errors] == [(14, "FB edge missing")]


def test_first_fb_edge_late_is_a_count_error():
    time, clock, fb, switches, stop = divider_run([(222.2e-12, [18, 18])], lead=40)
    errors = row(time, clock, fb, [0.0], [18], stop)["errors"]
    assert [(cycles, expected) for _, cycles, expected in errors] == [(41, "first FB edge late")]


def test_fb_crossing_in_the_first_clock_cycle_is_no_reload():
    time, clock, fb, switches, stop = divider_run([(200e-12, [18, 18, 18])], lead=30)
    glitch = (time > 0.15e-9) & (time < 0.25e-9)
    fb[glitch] = VDD
    result = row(time, clock, fb, [0.0], [18], stop)
    assert result["errors"] == []
    assert [cycles for _, _, cycles in result["own"][18]] == [18, 18, 18]


def test_no_fb_at_all_is_a_count_error():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10, 10, 10])])
    errors = row(time, clock, np.zeros_like(fb), [0.0], [10], stop)["errors"]
    assert len(errors) == 1 and errors[0][2] == "first FB edge late"


def test_stopped_clock_and_short_data_fail():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10, 10])])
    with pytest.raises(MeasureError, match="clock never ran"):
        row(time, np.zeros_like(clock), fb, [0.0], [10], stop)
    with pytest.raises(MeasureError, match="data end"):
        row(time, clock, fb, [0.0], [10], stop + 1e-9)


def test_data_ending_a_rounding_step_short_of_the_stop_pass():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10, 10])])
    assert row(time, clock, fb, [0.0], [10], time[-1] * (1 + 1e-9))["errors"] == []


def test_segments_out_of_order_fail():
    time, clock, fb, switches, stop = divider_run([(400e-12, [10, 10, 10])])
    with pytest.raises(MeasureError):
        row(time, clock, fb, [0.0, 5e-9, 4e-9], [10, 11, 16], stop)
    with pytest.raises(MeasureError):
        row(time, clock, fb, [0.0, 5e-9], [10], stop)


# CASE FILES

def test_case_file_of_three_spans():
    table = read_table(CASES / "divider_spans.dat", COLUMNS)
    result = divider.count_row(table["time"], table["v(tn3)"], table["v(fb)"], VDD / 2, 0.0, [0.0], [10],
                               table["time"][-1], 0.3e-9, 33)
    assert result["errors"] == []
    assert [cycles for _, _, cycles in result["own"][10]] == [10, 10, 10]
    assert result["reached"][10] == pytest.approx(4e9, rel=1e-3)


def test_case_file_with_a_miscount():
    table = read_table(CASES / "divider_miscount.dat", COLUMNS)
    result = divider.count_row(table["time"], table["v(tn3)"], table["v(fb)"], VDD / 2, 0.0, [0.0], [10],
                               table["time"][-1], 0.3e-9, 33)
    assert [(cycles, expected) for _, cycles, expected in result["errors"]] == [(31, "10")]


@pytest.mark.parametrize("name", ["divider_garbled.dat", "divider_short_row.dat", "divider_not_written.dat"])
def test_bad_case_files_fail(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, COLUMNS)


# BAND AND VCTRL

VOLTS = [0.25, 0.30, 0.325, 0.35, 0.40]
GAINS = [0.92, 0.97, 1.0, 1.03, 1.08]


def test_settings_known_answer():
    band, vctrl = divider.settings([5.0e9, 4.0e9, 3.0e9], VOLTS, GAINS, 4.12e9, 0.325)
    assert band == 1
    assert vctrl == pytest.approx(0.35)


@pytest.mark.parametrize("bands, expected", [([4.6e9, 4.3e9, 4.0e9], 1), ([4.0e9, 4.3e9, 4.6e9], 1),
                                             ([4.2e9, 3.9e9], 0), ([3.9e9, 4.2e9], 1)])
def test_settings_picks_the_band_nearest_vmid_in_either_order(bands, expected):
    band, vctrl = divider.settings(bands, VOLTS, GAINS, 4.25e9, 0.325)
    assert band == expected
    assert 4.25e9 / bands[band] == pytest.approx(np.interp(vctrl, VOLTS, GAINS))


def test_settings_skip_bands_too_slow_to_measure():
    band, _ = divider.settings([np.nan, 4.5e9, 3.0e9], VOLTS, GAINS, 4.4e9, 0.325)
    assert band == 1


def test_settings_refuse_an_unreachable_clock_and_a_bad_gain_curve():
    with pytest.raises(MeasureError, match="no band reaches"):
        divider.settings([3.0e9, 2.0e9], VOLTS, GAINS, 4.5e9, 0.325)
    with pytest.raises(MeasureError):
        divider.settings([4.0e9], VOLTS, GAINS[::-1], 4.0e9, 0.325)
    with pytest.raises(MeasureError):
        divider.settings([4.0e9], VOLTS, [0.9, np.nan, 1.0, 1.1, 1.2], 4.0e9, 0.325)
