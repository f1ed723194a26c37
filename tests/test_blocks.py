import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import blocks  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12
NS = 1e-9
STEP = 0.5e-12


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


# TRIM SWEEP

SLOT = 1 * NS
BUFFER = 15 * PS


def sweep_rises():
    return [SLOT * (code + 1) for code in range(blocks.CODES)]


def sweep(strobe=None, pb_delays=None, pb_widths=None):
    """REF, STB and PB for one pulse a code, strobe 20 ps plus 0.8 ps a code unless given."""
    rises = sweep_rises()
    strobe = strobe or [20 * PS + 0.8 * PS * code for code in range(blocks.CODES)]
    pb_delays = pb_delays or [120 * PS] * blocks.CODES
    pb_widths = pb_widths or [200 * PS] * blocks.CODES
    time = np.arange(0, SLOT * (blocks.CODES + 2), STEP)
    ref, stb, pb = [], [], []
    for rise, delay, start, width in zip(rises, strobe, pb_delays, pb_widths):
        buffered = rise + BUFFER
        ref += [buffered, buffered + 500 * PS]
        stb += [buffered + delay, buffered + 550 * PS]
        pb += [buffered + delay + start, buffered + delay + start + width]
    return {"time": time, "v(ref)": square(time, ref), "v(stb)": square(time, stb), "v(pb)": square(time, pb)}


def test_first_after_known_answer():
    times = np.array([1.0, 2.0, 3.0]) * NS
    assert blocks.first_after(times, 1.5 * NS, 1 * NS, "edge") == pytest.approx(2.0 * NS)
    with pytest.raises(MeasureError):
        blocks.first_after(times, 3.0 * NS, 1 * NS, "edge")


def test_trim_sweep_known_answer():
    found = blocks.trim_sweep(sweep(), VDD, sweep_rises())
    assert found["strobe"][0] / PS == pytest.approx(20.0, abs=0.01)
    assert found["strobe"][63] / PS == pytest.approx(70.4, abs=0.01)
    assert found["pb_delay"] / PS == pytest.approx(120.0, abs=0.01)
    assert found["pb_width"] / PS == pytest.approx(200.0, abs=0.01)
    assert found["falling"] == []


def test_trim_sweep_keeps_a_falling_code():
    strobe = [20 * PS + 0.8 * PS * code for code in range(blocks.CODES)]
    strobe[16] = strobe[15] - 0.5 * PS
    found = blocks.trim_sweep(sweep(strobe=strobe), VDD, sweep_rises())
    assert found["falling"] == [16]
    assert found["strobe"][16] / PS == pytest.approx(31.5, abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_sweep_pump_pulse_is_the_median_in_both_orders(order):
    delays = ([180 * PS] * 20 + [120 * PS] * 24 + [100 * PS] * 20)[::order]
    widths = ([260 * PS] * 20 + [200 * PS] * 24 + [150 * PS] * 20)[::order]
    found = blocks.trim_sweep(sweep(pb_delays=delays, pb_widths=widths), VDD, sweep_rises())
    assert found["pb_delay"] / PS == pytest.approx(120.0, abs=0.01)
    assert found["pb_width"] / PS == pytest.approx(200.0, abs=0.01)


def test_trim_sweep_refuses_bad_input():
    table = sweep()
    with pytest.raises(MeasureError):
        blocks.trim_sweep(table, VDD, sweep_rises()[:-1])
    with pytest.raises(MeasureError):
        blocks.trim_sweep(table, VDD, sweep_rises()[::-1])
    with pytest.raises(MeasureError):
        blocks.trim_sweep({name: column for name, column in table.items() if name != "v(pb)"}, VDD, sweep_rises())
    garbled = dict(table, **{"v(stb)": np.where(table["time"] > 10 * NS, np.nan, table["v(stb)"])})
    with pytest.raises(MeasureError):
        blocks.trim_sweep(garbled, VDD, sweep_rises())
    short = {name: column[table["time"] < 64.5 * NS] for name, column in table.items()}
    with pytest.raises(MeasureError):
        blocks.trim_sweep(short, VDD, sweep_rises())


def test_trim_sweep_refuses_a_missing_strobe():
    table = sweep()
    cut = (table["time"] > 30 * NS) & (table["time"] < 31 * NS)
    table["v(stb)"] = np.where(cut, 0.0, table["v(stb)"])
    table["v(pb)"] = np.where(cut, 0.0, table["v(pb)"])
    with pytest.raises(MeasureError, match="code 29"):
        blocks.trim_sweep(table, VDD, sweep_rises())


def test_closed_at_known_answer():
    time = np.arange(0, 3 * NS, STEP)
    table = {"time": time, "v(sel)": square(time, [1.0 * NS, 1.2 * NS])}
    assert blocks.closed_at(table, "v(sel)", VDD, [1.1 * NS, 0.5 * NS, 1.15 * NS, 2.0 * NS]) == [1, 3]
    with pytest.raises(MeasureError):
        blocks.closed_at(table, "v(sel)", VDD, [4 * NS])
    with pytest.raises(MeasureError):
        blocks.closed_at(table, "v(in_win)", VDD, [1.1 * NS])
    table["v(sel)"][20] = np.nan
    with pytest.raises(MeasureError):
        blocks.closed_at(table, "v(sel)", VDD, [1.1 * NS])


# SAMPLER AND SELECT WINDOW

def test_decision_delays_known_answer():
    time = np.arange(0, 3 * NS, STEP)
    strobes = [0.5 * NS, 1.0 * NS, 1.5 * NS, 2.0 * NS]
    stb = square(time, sum(([rise, rise + 100 * PS] for rise in strobes), []))
    # EARLY rises 40 ps after the first strobe, holds through the second and falls 55 ps after the third.
    early = square(time, [0.54 * NS, 1.555 * NS])
    delays = blocks.decision_delays({"time": time, "v(stb)": stb, "v(early)": early}, VDD)
    assert [delay / PS for delay in delays] == pytest.approx([40.0, 55.0], abs=0.01)


def test_decision_delays_counts_a_change_once():
    time = np.arange(0, 2 * NS, STEP)
    stb = square(time, [0.5 * NS, 0.55 * NS, 0.6 * NS, 0.65 * NS])
    early = square(time, [0.62 * NS])
    delays = blocks.decision_delays({"time": time, "v(stb)": stb, "v(early)": early}, VDD)
    assert [delay / PS for delay in delays] == pytest.approx([20.0], abs=0.01)


def test_decision_delays_refuses_bad_input():
    time = np.arange(0, 2 * NS, STEP)
    stb = square(time, [0.5 * NS, 0.6 * NS])
    with pytest.raises(MeasureError):
        blocks.decision_delays({"time": time, "v(stb)": stb, "v(early)": np.zeros_like(time)}, VDD)
    with pytest.raises(MeasureError):
        blocks.decision_delays({"time": time, "v(stb)": stb}, VDD)
    early = square(time, [0.55 * NS])
    early[100] = np.nan
    with pytest.raises(MeasureError):
        blocks.decision_delays({"time": time, "v(stb)": stb, "v(early)": early}, VDD)


RING = 30 * PS


def windows(leads_ps, widths_ps):
    """SEL pulses and injected cycles, one a nanosecond, the own stage-4 edge at 0.4 ns into each."""
    time = np.arange(0, (len(leads_ps) + 1) * NS, STEP)
    edges, samples = [], []
    for index, (lead, width) in enumerate(zip(leads_ps, widths_ps)):
        own = index * NS + 0.4 * NS
        opening = own + RING - lead * PS
        edges += [opening, opening + width * PS]
        samples.append({"own": own, "edge": own + RING + 5 * PS})
    return {"time": time, "v(sel)": square(time, edges)}, samples


@pytest.mark.parametrize("order", [1, -1])
def test_select_window_median_in_both_orders(order):
    table, samples = windows([50, 60, 90][::order], [110, 125, 160][::order])
    lead, width = blocks.select_window(table, VDD, samples, RING)
    assert lead / PS == pytest.approx(60.0, abs=0.01)
    assert width / PS == pytest.approx(125.0, abs=0.01)


def test_select_window_refuses_bad_input():
    table, samples = windows([50, 60, 90], [110, 125, 160])
    for ring in (-RING, float("nan"), None):
        with pytest.raises(MeasureError):
            blocks.select_window(table, VDD, samples, ring)
    with pytest.raises(MeasureError):
        blocks.select_window(table, VDD, [], RING)
    with pytest.raises(MeasureError):
        blocks.select_window(table, VDD, [{"edge": samples[0]["edge"]}], RING)
    with pytest.raises(MeasureError):
        blocks.select_window(table, VDD, [{"own": 0.0, "edge": 0.1 * NS}], RING)
    with pytest.raises(MeasureError):
        blocks.select_window({"time": table["time"]}, VDD, samples, RING)


# BIAS AND PRESET

TAU = 10 * NS


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_known_answer_from_either_side(sign):
    time = np.linspace(0, 100 * NS, 100001)
    value = 0.325 * (1 - sign * np.exp(-time / TAU))
    found = blocks.settle_time(time, value, 0.325, 0.01 * 0.325)
    assert found / NS == pytest.approx(TAU * np.log(100) / NS, rel=1e-3)


def test_settle_time_interpolates_where_it_enters():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = 0.3 + np.array([0.1, 0.03, 0.005, 0.0])
    assert blocks.settle_time(time, value, 0.3, 0.01) / NS == pytest.approx(1.8)


def test_settle_time_refuses_bad_input():
    time = np.linspace(0, 100 * NS, 1001)
    value = 0.325 * (1 - np.exp(-time / TAU))
    with pytest.raises(MeasureError):
        blocks.settle_time(time, value * 0.9, 0.325, 0.003)
    with pytest.raises(MeasureError):
        blocks.settle_time(time, value, 0.325, 0.0)
    with pytest.raises(MeasureError):
        blocks.settle_time(time, value[:-1], 0.325, 0.003)
    garbled = value.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        blocks.settle_time(time, garbled, 0.325, 0.003)
    with pytest.raises(MeasureError):
        blocks.settle_time(time[::-1], value, 0.325, 0.003)


START = 1 * NS


def decay(tau, offset=0.1, stop=800 * NS):
    time = np.linspace(0, stop, 8001)
    value = 0.325 + offset * np.exp(-np.clip(time - START, 0, None) / tau)
    return time, value


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_decay_time_known_answer_from_either_side(offset):
    time, value = decay(90 * NS, offset)
    assert blocks.decay_time(time, value, 0.325, START) / NS == pytest.approx(90.0, rel=1e-3)


def test_decay_time_refuses_bad_input():
    time, value = decay(90 * NS)
    with pytest.raises(MeasureError, match="never fell"):
        blocks.decay_time(*decay(90 * NS, stop=150 * NS), 0.325, START)
    with pytest.raises(MeasureError):
        blocks.decay_time(time, 0.325 + 0.1 * (1 - np.exp(-time / (90 * NS))), 0.325, START)
    with pytest.raises(MeasureError):
        blocks.decay_time(time, np.full_like(time, 0.325), 0.325, START)
    with pytest.raises(MeasureError):
        blocks.decay_time(time, value, 0.325, 2000 * NS)
    garbled = value.copy()
    garbled[-5] = np.inf
    with pytest.raises(MeasureError):
        blocks.decay_time(time, garbled, 0.325, START)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_decay_in_both_orders(order):
    runs = [("VCTRL", (*decay(80 * NS), 0.325)), ("C1", (*decay(95 * NS, -0.1), 0.325))][::order]
    name, tau = blocks.slowest_decay(dict(runs), START)
    assert name == "C1"
    assert tau / NS == pytest.approx(95.0, rel=1e-3)


def test_slowest_decay_refuses_bad_input():
    with pytest.raises(MeasureError):
        blocks.slowest_decay({}, START)
    time, value = decay(90 * NS)
    with pytest.raises(MeasureError):
        blocks.slowest_decay({"C1": (time, value[:-2], 0.325)}, START)
    with pytest.raises(MeasureError):
        blocks.slowest_decay({"C1": (time, value, None)}, START)


@pytest.mark.parametrize("direction, expected", [("fall", 0.33), ("rise", 0.41)])
def test_trip_point_known_answer(direction, expected):
    sweep_values = np.linspace(0, VDD, 701)
    output = VDD / (1 + np.exp((sweep_values - expected) / 0.01))
    if direction == "rise":
        output = VDD - output
    assert blocks.trip_point(sweep_values, output, VDD, direction) == pytest.approx(expected, abs=1e-3)


def test_trip_point_refuses_bad_input():
    sweep_values = np.linspace(0, VDD, 701)
    output = VDD / (1 + np.exp((sweep_values - 0.33) / 0.01))
    with pytest.raises(MeasureError):
        blocks.trip_point(sweep_values, output, VDD, "rise")
    with pytest.raises(MeasureError):
        blocks.trip_point(sweep_values, output, VDD, "up")
    twice = np.where(sweep_values > 0.5, VDD / (1 + np.exp((sweep_values - 0.6) / 0.01)), output)
    with pytest.raises(MeasureError):
        blocks.trip_point(sweep_values, twice, VDD, "fall")
    with pytest.raises(MeasureError):
        blocks.trip_point(sweep_values[:-1], output, VDD, "fall")


# PUMP

def test_cases_known_answer():
    found = blocks.cases((CASES / "blocks_cases.txt").read_text(), ["high_push", "low_pull"])
    assert sorted(found) == ["high_pull", "high_push", "low_pull"]
    assert "i(vpump) = -2.01e-05" in found["high_push"]
    assert "i(vpump) = 5.02e-06" in found["low_pull"]
    assert "i(vpump)" not in found["high_pull"]


def test_cases_refuses_bad_input():
    text = (CASES / "blocks_cases.txt").read_text()
    with pytest.raises(MeasureError, match="low_push"):
        blocks.cases(text, ["high_push", "low_push"])
    with pytest.raises(MeasureError, match="twice"):
        blocks.cases(text + "CASE high_push\ni(vpump) = 0\n", ["high_push"])
    with pytest.raises(MeasureError):
        blocks.cases((CASES / "blocks_cases_garbled.txt").read_text(), ["high_push", "low_pull"])


# TRIM READING

def reading(code, lead_ps, error_ps):
    return {"code": code, "lead": lead_ps * PS, "error": error_ps * PS}


def test_r2_offset_known_answer():
    visits = [reading(20, 3.0, 1.0), reading(19, 2.5, 2.2), reading(18, 1.0, 0.5)]
    assert blocks.r2_offset(visits) / PS == pytest.approx(0.4, abs=1e-6)
    visits = [reading(17, 0.2, 1.0), reading(18, -0.4, 0.4)]
    assert blocks.r2_offset(visits) / PS == pytest.approx(-0.8, abs=1e-6)


def test_r2_offset_refuses_bad_input():
    with pytest.raises(MeasureError):
        blocks.r2_offset([reading(18, 1.0, 0.5)])
    with pytest.raises(MeasureError):
        blocks.r2_offset([reading(19, 2.5, 2.2), {"code": 18, "lead": 1e-12}])
    with pytest.raises(MeasureError):
        blocks.r2_offset([reading(19, 2.5, 2.2), reading(18, float("nan"), 0.5)])
    with pytest.raises(MeasureError):
        blocks.r2_offset([reading(19, 2.5, 2.2), "18 1.0 0.5"])
