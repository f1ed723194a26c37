import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import window  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12
PERIOD = 250e-12
STAGE = 31e-12
START, STOP = 1.2e-9, 2.5e-9


def square(time, edges, first_high=False):
    """A rail that toggles at each edge time, with 2 ps ramps centred on it."""
    value = np.full(time.shape, VDD if first_high else 0.0)
    high = first_high
    for edge in sorted(edges):
        ramp = np.clip((time - edge + 1e-12) / 2e-12, 0, 1)
        begin, end = (VDD, 0.0) if high else (0.0, VDD)
        late = time >= edge - 1e-12
        value[late] = (begin + (end - begin) * ramp)[late]
        high = not high
    return value


def deck(opening=2.030e-9, closing=2.170e-9, injected=2.125e-9, stage2=2.156e-9, tc_rise=1.900e-9,
         tc_fall=2.210e-9, ref=2.100e-9, sely_delay=4e-12, p4_lag=2e-12, seld_delay=12e-12, gate_delay=8e-12):
    """Ring edges every half period, with the injected stage-1 rise moved to injected.

    Stage 4 runs a stage ahead of stage 1 on the ring's own timing, so its edge after the
    injected one falls at 2.219 ns.
    """
    time = np.arange(0, 3e-9, STEP)
    falls = np.arange(0, 3e-9, PERIOD)
    rises = falls + PERIOD / 2
    own = np.sort(np.concatenate([rises, falls[1:]]))
    rises[np.argmin(abs(rises - injected))] = injected
    n1_edges = np.sort(np.concatenate([rises, falls[1:]]))
    n2_edges = n1_edges + STAGE
    n2_edges[np.argmin(abs(n2_edges - stage2))] = stage2
    n4_edges = own - STAGE
    return {"time": time, "v(xr.n1)": square(time, n1_edges), "v(xr.n2)": square(time, n2_edges, first_high=True),
            "v(xr.n4)": square(time, n4_edges), "v(xr.p4)": square(time, n4_edges + p4_lag, first_high=True),
            "v(xr.x1.sely)": square(time, [opening + sely_delay, closing + sely_delay], first_high=True),
            "v(xr.x1.seld)": square(time, [opening + seld_delay, closing + seld_delay]),
            "v(xr.x1.reft)": square(time, [opening + 5e-12, ref + gate_delay], first_high=True),
            "v(xr.x1.refb)": square(time, [opening + 5e-12, ref + gate_delay]),
            "v(sel)": square(time, [opening, closing]), "v(tc)": square(time, [tc_rise, tc_fall]),
            "v(ref)": square(time, [ref])}


def test_known_margins():
    found = window.window(deck(), VDD, START, STOP)
    assert found["period"] == pytest.approx(PERIOD, abs=0.2e-12)
    assert found["open_after_edge"] == pytest.approx(2.030e-9 - 2.000e-9, abs=0.2e-12)
    assert found["open_before_injected"] == pytest.approx(95e-12, abs=0.2e-12)
    assert found["close_after_injected"] == pytest.approx(45e-12, abs=0.2e-12)
    assert found["close_before_next"] == pytest.approx(2.250e-9 - 2.170e-9, abs=0.2e-12)
    assert found["close_after_stage2"] == pytest.approx(14e-12, abs=0.2e-12)
    assert found["tc_before_open"] == pytest.approx(130e-12, abs=0.2e-12)
    assert found["tc_fall_after_close"] == pytest.approx(40e-12, abs=0.2e-12)
    assert found["reference_inside"]
    assert found["reference_after_open"] == pytest.approx(70e-12, abs=0.2e-12)


def test_known_return_margins():
    # n4 leaves VDD 0.8 ps before its 2.219 ns crossing, on its 2 ps ramp
    found = window.window(deck(), VDD, START, STOP)
    assert found["return_node"] == "n4"
    assert found["returning"] == pytest.approx(2.2182e-9, abs=0.1e-12)
    assert found["sel_before_return"] == pytest.approx(48.2e-12, abs=0.2e-12)
    assert found["sely_before_return"] == pytest.approx(44.2e-12, abs=0.2e-12)


def test_known_enable_margin():
    # SELD at 2.042 ns, the gated REF at 2.108 ns
    found = window.window(deck(), VDD, START, STOP)
    assert found["enable_before_reference"] == pytest.approx(66e-12, abs=0.2e-12)


def test_reference_before_the_enable_is_negative():
    found = window.window(deck(ref=2.040e-9), VDD, START, STOP)
    assert found["enable_before_reference"] == pytest.approx(6e-12, abs=0.2e-12)
    found = window.window(deck(seld_delay=30e-12, ref=2.040e-9), VDD, START, STOP)
    assert found["enable_before_reference"] == pytest.approx(-12e-12, abs=0.2e-12)


def test_window_without_a_gated_reference_has_no_enable_margin():
    table = deck()
    table["v(xr.x1.reft)"] = np.zeros(table["time"].shape)
    assert window.window(table, VDD, START, STOP)["enable_before_reference"] is None


def test_window_without_seld_raises():
    table = deck()
    table["v(xr.x1.seld)"] = np.zeros(table["time"].shape)
    with pytest.raises(MeasureError, match="SELD does not rise"):
        window.window(table, VDD, START, STOP)


def test_return_from_whichever_rail_moves_first():
    found = window.window(deck(p4_lag=-5e-12), VDD, START, STOP)
    assert found["return_node"] == "p4"
    assert found["returning"] == pytest.approx(2.2132e-9, abs=0.1e-12)
    assert found["sel_before_return"] == pytest.approx(43.2e-12, abs=0.2e-12)


def test_close_after_the_return_is_negative():
    found = window.window(deck(closing=2.230e-9), VDD, START, STOP)
    assert found["sel_before_return"] == pytest.approx(-11.8e-12, abs=0.2e-12)
    assert found["sely_before_return"] == pytest.approx(-15.8e-12, abs=0.2e-12)


def test_close_before_stage2_is_negative():
    found = window.window(deck(closing=2.150e-9), VDD, START, STOP)
    assert found["close_after_stage2"] == pytest.approx(-6e-12, abs=0.2e-12)


def test_least_picks_either_order():
    found = window.window(deck(), VDD, START, STOP)
    name, value, eighth = window.least(found)
    assert (name, eighth) == ("open_after_edge", pytest.approx(PERIOD / 8, abs=0.1e-12))
    assert value == pytest.approx(30e-12, abs=0.2e-12)
    found = window.window(deck(opening=2.080e-9, closing=2.135e-9, stage2=2.130e-9), VDD, START, STOP)
    name, value, _ = window.least(found)
    assert name == "close_after_injected"
    assert value == pytest.approx(10e-12, abs=0.2e-12)


def test_least_return_picks_either_order():
    name, value = window.least_return(window.window(deck(), VDD, START, STOP))
    assert name == "sely_before_return"
    assert value == pytest.approx(44.2e-12, abs=0.2e-12)
    name, value = window.least_return(window.window(deck(sely_delay=-3e-12), VDD, START, STOP))
    assert name == "sel_before_return"
    assert value == pytest.approx(48.2e-12, abs=0.2e-12)


def test_departure_on_a_ramp():
    time = np.arange(0, 100e-12, 0.5e-12)
    fall = np.interp(time, [0, 40e-12, 50e-12], [VDD, VDD, 0])
    assert window.departure(time, fall, VDD, 10e-12, "fall") == pytest.approx(41e-12, abs=0.05e-12)
    assert window.departure(time, VDD - fall, VDD, 10e-12, "rise") == pytest.approx(41e-12, abs=0.05e-12)
    with pytest.raises(MeasureError, match="no fall"):
        window.departure(time, fall, VDD, 60e-12, "fall")


def test_next_lead_follows_the_slope():
    assert window.next_lead([(50e-12, 9e-12)]) == pytest.approx(59e-12, abs=0.01e-12)
    assert window.next_lead([(50e-12, -4e-12)]) == pytest.approx(46e-12, abs=0.01e-12)
    # the injected edge moves half as far as the source
    assert window.next_lead([(50e-12, 10e-12), (60e-12, 5e-12)]) == pytest.approx(70e-12, abs=0.01e-12)
    assert window.next_lead([(60e-12, 5e-12), (50e-12, 10e-12)]) == pytest.approx(70e-12, abs=0.01e-12)


def test_next_lead_keeps_the_slope_within_bounds():
    # REF ahead of the REF half's enable: the edge no longer moves, and the slope is held at its least
    assert window.next_lead([(50e-12, 20e-12), (70e-12, 20e-12)]) == pytest.approx(150e-12, abs=0.01e-12)
    # the edge moved four times as far as the source, held at three
    assert window.next_lead([(50e-12, 10e-12), (52e-12, 2e-12)]) == pytest.approx(52.667e-12, abs=0.01e-12)
    # twice as far, as at ss_hot
    assert window.next_lead([(50e-12, 20e-12), (60e-12, 0.0)]) == pytest.approx(60e-12, abs=0.01e-12)
    assert window.next_lead([(60e-12, -10e-12), (50e-12, 10e-12)]) == pytest.approx(55e-12, abs=0.01e-12)


def test_next_lead_refuses_no_window_and_a_repeat():
    with pytest.raises(MeasureError, match="no window"):
        window.next_lead([])
    with pytest.raises(MeasureError, match="alike"):
        window.next_lead([(50e-12, 10e-12), (50e-12, 5e-12)])


def test_rail_that_never_rests_fails():
    table = deck()
    late = (table["time"] > 2.0e-9) & (table["time"] < 2.3e-9)
    table["v(xr.n4)"] = np.where(late, np.minimum(table["v(xr.n4)"], 0.8 * VDD), table["v(xr.n4)"])
    with pytest.raises(MeasureError, match="never came within"):
        window.window(table, VDD, START, STOP)


def test_reference_outside():
    assert window.window(deck(ref=2.400e-9), VDD, START, STOP)["reference_after_open"] is None
    early = window.window(deck(ref=2.010e-9), VDD, START, STOP)
    assert not early["reference_inside"]
    assert early["reference_after_open"] == pytest.approx(-20e-12, abs=0.2e-12)


def test_window_that_never_closes_fails():
    with pytest.raises(MeasureError, match="does not close"):
        window.window(deck(closing=2.9e-9), VDD, START, STOP)


def test_two_openings_fail():
    table = deck()
    table["v(sel)"] = square(table["time"], [2.030e-9, 2.060e-9, 2.080e-9, 2.170e-9])
    with pytest.raises(MeasureError, match="2 times"):
        window.window(table, VDD, START, STOP)


def test_fall_of_n1_as_injected_edge_fails():
    with pytest.raises(MeasureError, match="fall of n1"):
        window.window(deck(opening=2.130e-9, closing=2.240e-9, stage2=2.245e-9), VDD, 1.8e-9, STOP)


def test_missing_and_garbled_inputs_fail():
    for column in ("v(tc)", "v(xr.x1.sely)", "v(xr.p4)"):
        table = deck()
        del table[column]
        with pytest.raises(MeasureError, match="no column"):
            window.window(table, VDD, START, STOP)
    for column in ("v(sel)", "v(xr.n4)"):
        table = deck()
        table[column][100] = np.nan
        with pytest.raises(MeasureError, match="not a number"):
            window.window(table, VDD, START, STOP)
    table = deck()
    table["v(xr.x1.sely)"] = np.full(table["time"].shape, VDD)
    with pytest.raises(MeasureError, match="SELY does not rise"):
        window.window(table, VDD, START, STOP)
    with pytest.raises(MeasureError):
        window.least({"period": PERIOD})
    with pytest.raises(MeasureError):
        window.least_return({"sel_before_return": 40e-12})
    with pytest.raises(MeasureError, match="not a number"):
        window.least_return({"sel_before_return": 40e-12, "sely_before_return": np.nan})


def test_longest_gap_and_openings():
    table = deck()
    assert window.longest_gap(table, VDD, 1.0e-9, 2.0e-9) == pytest.approx(PERIOD / 2, abs=0.2e-12)
    assert window.openings(table, VDD, 1.0e-9, STOP) == 1
    assert window.openings(table, VDD, 2.1e-9, STOP) == 0
    stopped = dict(table, **{"v(xr.n1)": np.where(table["time"] > 1.5e-9, VDD, table["v(xr.n1)"])})
    assert window.longest_gap(stopped, VDD, 1.0e-9, 2.0e-9) > 0.4e-9
    with pytest.raises(MeasureError, match="ends"):
        window.longest_gap(table, VDD, 1.0e-9, 3.5e-9)


def test_crossing_counts_show_a_runt():
    table = deck()
    assert window.crossing_counts(table, "v(xr.n2)", VDD, 1.0e-9, 2.0e-9) == [8, 8, 8]
    time = table["time"]
    runt = 0.45 * VDD * np.clip(1 - abs(time - 1.06e-9) / 20e-12, 0, 1)
    table["v(xr.n1)"] = table["v(xr.n1)"] + runt
    assert window.crossing_counts(table, "v(xr.n1)", VDD, 1.0e-9, 2.0e-9) == [10, 8, 8]
    with pytest.raises(MeasureError):
        window.crossing_counts(table, "v(xr.n3)", VDD, 1.0e-9, 2.0e-9)


def test_resting_points_avoid_an_edge():
    table = deck()
    before = window.resting(table, ["v(xr.n1)", "v(xr.n2)"], VDD, 2.1255e-9, after=False)
    after = window.resting(table, ["v(xr.n1)", "v(xr.n2)"], VDD, 2.1245e-9, after=True)
    assert before == pytest.approx(2.124e-9, abs=0.6e-12)
    assert after == pytest.approx(2.126e-9, abs=0.6e-12)
    table["v(xr.n2)"] = np.full(table["time"].shape, 0.5 * VDD)
    with pytest.raises(MeasureError, match="never rest"):
        window.resting(table, ["v(xr.n1)", "v(xr.n2)"], VDD, 2.1e-9, after=True)


def test_gain_of_known_placements():
    found = window.gain([(-5e-12, -6e-12), (0.0, 0.0), (5e-12, 7e-12)])
    assert found["gain"] == pytest.approx(1.3, abs=1e-9)
    assert found["least"] == pytest.approx(1.2, abs=1e-9)
    assert found["greatest"] == pytest.approx(1.4, abs=1e-9)
    half = window.gain([(-5e-12, -2.5e-12), (0.0, 0.0), (5e-12, 2.5e-12)])
    assert half["gain"] == pytest.approx(0.5, abs=1e-9)


def test_gain_sorts_its_placements_and_keeps_the_sign():
    # REF placed late first, as the bench places it
    found = window.gain([(5e-12, 7e-12), (0.0, 0.0), (-5e-12, -6e-12)])
    assert found["least"] == pytest.approx(1.2, abs=1e-9)
    assert found["greatest"] == pytest.approx(1.4, abs=1e-9)
    backwards = window.gain([(5e-12, -5e-12), (0.0, 0.0), (-5e-12, 5e-12)])
    assert backwards["gain"] == pytest.approx(-1.0, abs=1e-9)


def test_gain_needs_three_distinct_finite_placements():
    with pytest.raises(MeasureError, match="at least 3"):
        window.gain([(0.0, 0.0), (5e-12, 5e-12)])
    with pytest.raises(MeasureError, match="coincide"):
        window.gain([(0.0, 0.0), (0.0, 1e-12), (5e-12, 5e-12)])
    with pytest.raises(MeasureError, match="not a number"):
        window.gain([(0.0, 0.0), (5e-12, np.nan), (-5e-12, -5e-12)])


def test_ready_levels_at_the_start_of_ref():
    # REF leaves its low rail 0.8 ps before its 2.100 ns mid-rail crossing, on its 2 ps ramp
    found = window.ready(deck(), VDD, 2.125e-9)
    assert found["start"] == pytest.approx(2.0992e-9, abs=0.05e-12)
    assert found["levels"]["seld"] == pytest.approx(1.0, abs=1e-6)
    assert found["levels"]["sely"] == pytest.approx(0.0, abs=1e-6)
    assert found["levels"]["refb"] == pytest.approx(1.0, abs=1e-6)
    assert found["worst_share"] == pytest.approx(0.0, abs=1e-6)


def test_ready_names_the_enable_furthest_from_its_rail():
    # REF starts at 2.0392 ns, 0.2 ps into a 2 ps enable edge centred on 2.040 ns
    late = window.ready(deck(ref=2.040e-9, seld_delay=10e-12), VDD, 2.125e-9)
    assert late["worst"] == "seld"
    assert late["worst_share"] == pytest.approx(0.9, abs=0.01)
    slow = window.ready(deck(ref=2.040e-9, sely_delay=10e-12, seld_delay=2e-12), VDD, 2.125e-9)
    assert slow["worst"] == "sely"
    assert slow["worst_share"] == pytest.approx(0.9, abs=0.01)


def test_ready_fails_without_ref_or_its_nodes():
    table = deck()
    table["v(ref)"] = np.zeros(table["time"].shape)
    with pytest.raises(MeasureError, match="does not leave its low rail"):
        window.ready(table, VDD, 2.125e-9)
    table = deck()
    del table["v(xr.x1.refb)"]
    with pytest.raises(MeasureError, match="no column"):
        window.ready(table, VDD, 2.125e-9)
