import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import divider_fit  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12
PERIOD = 250 * PS
RELEASE = 1.5e-9
CLOCK_RISE = 10.4 * PS      # 30 to 70%
CLOCK_FALL = 8.4 * PS

# Near the transistor divider in the tt balance run: offset in clock crossings from the one
# that FB's rise follows, delay and 30 to 70% time of each edge.
DIVIDER = {"tc_rise": (-1, 24.0 * PS, 4.4 * PS), "tc_fall": (1, 32.5 * PS, 4.0 * PS),
           "fb_rise": (0, 30.0 * PS, 3.7 * PS), "fb_fall": (2, 23.5 * PS, 3.1 * PS)}


def ramp(points, middle, time, start, end):
    """A linear edge from start to end whose 30 to 70% part takes time, centred on middle."""
    half = time / 0.4 / 2
    points += [(middle - half, start), (middle + half, end)]


def divider_table(edges=None, n_div=16, spans=5, first=8, scatter=None, counts=None, changes=None):
    """A run of the ring and divider sampled at every corner of its piecewise linear waveforms.

    The clock rests low until RELEASE and FB first rises after rising crossing number first.
    scatter[k] is added to every delay of the edges around FB rise k, changes[k] replaces
    their edges and counts[k] replaces the count of span k.
    """
    counts = counts or [n_div] * spans
    cycles = first + sum(counts) + 4
    crossings = RELEASE + PERIOD / 2 * np.arange(1, 2 * cycles + 1)

    clock = [(0.0, 0.0)]
    for k, middle in enumerate(crossings):
        up = k % 2 == 0
        ramp(clock, middle, CLOCK_RISE if up else CLOCK_FALL, 0.0 if up else VDD, VDD if up else 0.0)

    anchors = 2 * (first + np.concatenate([[0], np.cumsum(counts)]))
    outputs = {"tc": [(0.0, 0.0)], "fb": [(0.0, 0.0)]}
    for k, anchor in enumerate(anchors):
        shift = scatter[k] if scatter is not None and k < len(scatter) else 0.0
        own = (changes or {}).get(k, edges or DIVIDER)
        for edge, (offset, delay, time) in own.items():
            rising = edge.endswith("rise")
            ramp(outputs[edge[:2]], crossings[anchor + offset] + delay + shift, time, 0.0 if rising else VDD,
                 VDD if rising else 0.0)

    stop = crossings[-1] + PERIOD
    hold = [(0.0, VDD), (RELEASE - 20 * PS, VDD), (RELEASE, 0.0)]
    waves = {"v(tn3)": clock, "v(tc)": outputs["tc"], "v(fb)": outputs["fb"], "v(ring_hold)": hold}
    time = np.unique(np.concatenate([[t for t, _ in points] for points in waves.values()] + [[stop]]))
    table = {"time": time}
    for name, points in waves.items():
        points.sort(key=lambda point: point[0])
        t, v = zip(*points)
        table[name] = np.interp(time, t, v)
    return table


# KNOWN ANSWERS

def test_known_delays_places_and_edges():
    params, figures, _ = divider_fit.fit(divider_table(), VDD)
    expected = {"tc_rise": (0, -1), "tc_fall": (0, 0), "fb_rise": (1, 0), "fb_fall": (1, 1)}
    for edge, (offset, delay, time) in DIVIDER.items():
        assert (params[f"{edge}_clock"], params[f"{edge}_cycle"]) == expected[edge]
        assert params[f"{edge}_delay"] == pytest.approx(delay, abs=0.01 * PS)
        assert params[f"{edge}_time"] == pytest.approx(time, abs=0.01 * PS)
        assert figures[edge]["spread"] < 0.01 * PS
    assert figures["spans"] == 5
    assert figures["clock_rise"] == pytest.approx(CLOCK_RISE, abs=0.01 * PS)
    assert figures["clock_fall"] == pytest.approx(CLOCK_FALL, abs=0.01 * PS)
    assert params["vdd"] == VDD


def test_tc_rise_after_the_rising_crossing_is_told_apart():
    edges = dict(DIVIDER, tc_rise=(-2, 24.0 * PS, 4.4 * PS))
    params, _, _ = divider_fit.fit(divider_table(edges), VDD)
    assert (params["tc_rise_clock"], params["tc_rise_cycle"]) == (1, -1)
    assert params["tc_rise_delay"] == pytest.approx(24.0 * PS, abs=0.01 * PS)


def test_tc_rise_one_cycle_early_is_told_apart():
    edges = dict(DIVIDER, tc_rise=(-3, 24.0 * PS, 4.4 * PS))
    params, _, _ = divider_fit.fit(divider_table(edges), VDD)
    assert (params["tc_rise_clock"], params["tc_rise_cycle"]) == (0, -2)


def test_fb_after_the_falling_crossing_moves_every_place():
    edges = {name: (offset + 1, delay, time) for name, (offset, delay, time) in DIVIDER.items()}
    edges["fb_rise"] = (1, 30.0 * PS, 3.7 * PS)
    params, _, _ = divider_fit.fit(divider_table(edges), VDD)
    assert (params["fb_rise_clock"], params["fb_rise_cycle"]) == (0, 0)
    assert (params["tc_rise_clock"], params["tc_rise_cycle"]) == (1, 0)
    assert (params["fb_fall_clock"], params["fb_fall_cycle"]) == (0, 1)


def test_median_and_spread_over_the_spans():
    scatter = np.array([0.2, -0.1, 0.0, 0.1, -0.2, 0.3]) * PS
    params, figures, _ = divider_fit.fit(divider_table(scatter=scatter), VDD)
    for edge, (_, delay, _) in DIVIDER.items():
        assert params[f"{edge}_delay"] == pytest.approx(delay + np.median(scatter), abs=0.01 * PS)
        assert figures[edge]["spread"] == pytest.approx(0.5 * PS, abs=0.01 * PS)


def test_param_text_sets_every_model_parameter():
    params, _, text = divider_fit.fit(divider_table(), VDD)
    written = dict(re.findall(r"^\.param divider_(\w+)=(\S+)$", text, re.M))
    assert set(written) == set(params)
    assert float(written["tc_fall_delay"]) == pytest.approx(32.5 * PS, abs=0.01 * PS)
    assert float(written["vdd"]) == VDD
    model = divider_fit.MODEL.read_text()
    header = re.search(r"(?ms)^\.subckt divider_model (.*?)^\s*$", model)[1]
    assert header.split("\n")[0].split() == "CLK NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB TC VDD VSS".split()
    declared = dict(re.findall(r"(\w+)=\{(\w+)\}", header))
    assert set(declared) == set(params)
    assert all(value == f"divider_{key}" for key, value in declared.items())
    defaults = set(re.findall(r"\b(divider_\w+)=", model.split(".subckt")[0]))
    assert defaults == set(declared.values())


# FAULTS

def test_a_span_of_15_fails():
    with pytest.raises(MeasureError, match="spans of 15 clock cycles, not 16"):
        divider_fit.fit(divider_table(counts=[16, 16, 15, 16, 16]), VDD)


def test_tc_after_different_crossings_fails():
    moved = dict(DIVIDER, tc_rise=(-2, 24.0 * PS, 4.4 * PS))
    with pytest.raises(MeasureError, match="TC rise follows different clock crossings"):
        divider_fit.fit(divider_table(changes={3: moved}), VDD)


def test_edge_beyond_the_model_cycles_fails():
    with pytest.raises(MeasureError, match="outside the model's cycles"):
        divider_fit.fit(divider_table(dict(DIVIDER, tc_rise=(-11, 24.0 * PS, 4.4 * PS))), VDD)


def test_delay_too_long_for_the_phase_fails():
    with pytest.raises(MeasureError, match="too late for the model's latch"):
        divider_fit.fit(divider_table(dict(DIVIDER, fb_fall=(2, 90.0 * PS, 3.1 * PS))), VDD)


def test_edge_too_slow_for_its_delay_fails():
    with pytest.raises(MeasureError, match="would start before the clock"):
        divider_fit.fit(divider_table(dict(DIVIDER, fb_fall=(2, 10.0 * PS, 8.0 * PS))), VDD)


def test_ring_never_released_fails():
    table = divider_table()
    table["v(ring_hold)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="RING_HOLD never falls"):
        divider_fit.fit(table, VDD)


def test_too_few_spans_fail():
    table = divider_fit.load_table(CASES / "divider_fit_two_spans.dat")
    with pytest.raises(MeasureError, match="2 whole spans of FB after power-up, fewer than 3"):
        divider_fit.fit(table, VDD)


@pytest.mark.parametrize("name", ["divider_fit_no_tc.dat", "divider_fit_garbled.dat", "divider_fit_not_written.dat"])
def test_bad_case_files_fail(name):
    with pytest.raises(MeasureError):
        divider_fit.load_table(CASES / name)


# CHECK

@pytest.mark.parametrize("order", [1, -1])
def test_compare_reports_the_worst_miss_in_either_order(order):
    params, _, _ = divider_fit.fit(divider_table(), VDD)
    for scatter, worst in (([0.31, -0.25, 0.0], "+0.310"), ([0.2, -0.32, 0.0], "-0.320")):
        found = divider_fit.measure(divider_table(scatter=np.array(scatter)[::order] * PS), VDD, 16)
        _, misses = divider_fit.compare(found, params, "N = 16")
        assert misses == [f"N = 16: {label} misses its fitted delay by {worst} ps"
                          for label in ("TC rise", "TC fall", "FB rise", "FB fall")]
    found = divider_fit.measure(divider_table(scatter=np.array([0.1, -0.29, 0.0])[::order] * PS), VDD, 16)
    summary, misses = divider_fit.compare(found, params, "N = 16")
    assert misses == []
    assert summary.startswith("5 spans of 16, TC rise 24.00 ps (-0.290)")


def test_compare_catches_a_moved_edge():
    params, _, _ = divider_fit.fit(divider_table(), VDD)
    found = divider_fit.measure(divider_table(dict(DIVIDER, tc_fall=(3, 32.5 * PS, 4.0 * PS))), VDD, 16)
    _, misses = divider_fit.compare(found, params, "N = 16")
    assert misses == ["N = 16: TC fall follows the falling crossing of cycle 1, not the falling one of cycle 0"]


def test_model_alone_meets_its_fit(tmp_path):
    # Delays a few ps from the model file's own defaults, which the .param text must override.
    edges = {"tc_rise": (-1, 21.0 * PS, 5.0 * PS), "tc_fall": (1, 36.0 * PS, 4.5 * PS),
             "fb_rise": (0, 27.0 * PS, 3.2 * PS), "fb_fall": (2, 26.0 * PS, 3.5 * PS)}
    params, figures, _ = divider_fit.fit(divider_table(edges), VDD)
    lines = divider_fit.check(params, figures, VDD, tmp_path)
    assert [line.split(":")[0] for line in lines] == [f"divider model at N = {n}" for n in divider_fit.RATIOS]
    for line, n in zip(lines, divider_fit.RATIOS):
        assert f"spans of {n}, TC rise 21.0" in line
