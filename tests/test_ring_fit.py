import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import ring_fit  # noqa: E402
from measure.edges import MeasureError, crossings, read_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PS = 1e-12

# The synthetic run: a 250 ps ring whose rails and taps switch by linear ramps, with these
# delays (ps). Every 4 cycles REF rises 30 ps before p1 falls, 10 ps later than the ring
# would have, and n1 rises 25 ps after REF.
STAGE = {("p1", "rise"): 25, ("p1", "fall"): 35, ("n1", "rise"): 30, ("n1", "fall"): 40,
         ("p2", "rise"): 30, ("p2", "fall"): 35, ("n2", "rise"): 25, ("n2", "fall"): 30,
         ("p3", "rise"): 30, ("p3", "fall"): 35, ("n3", "rise"): 35, ("n3", "fall"): 30,
         ("p4", "rise"): 25, ("p4", "fall"): 35, ("n4", "rise"): 30, ("n4", "fall"): 30}
TAP = {("p1", "rise"): 10, ("p1", "fall"): 15, ("n1", "rise"): 15, ("n1", "fall"): 10,
       ("p2", "rise"): 20, ("p2", "fall"): 10, ("n2", "rise"): 10, ("n2", "fall"): 20,
       ("p3", "rise"): 15, ("p3", "fall"): 20, ("n3", "rise"): 20, ("n3", "fall"): 15,
       ("p4", "rise"): 25, ("p4", "fall"): 15, ("n4", "rise"): 15, ("n4", "fall"): 25}

# Figures (ps) and REF, SEL and TC edges of the transistor balance run at tt (band 8, VCTRL
# 0.3323 V), which the model file's defaults were fitted to, its third REF pulse with SEL low,
# and its placed cycles and stage 1's gain there.
TT = {"period": 249.776, "ring_path": 32.88, "injected": 42.21, "tn3": (17.29, 14.04), "tn4": (13.89, 11.26),
      "skew": 1.38, "recovery": 0.38, "probe": 0.02, "placements": (4.82, -5.08), "gain": 0.976}
TT_STIMULUS = {"period": 249.776 * PS, "steady": 249.750 * PS, "recovery": 0.38 * PS, "injected_p1": 42.21 * PS,
               "reference_fall": 0.07 * PS, "cycles": 16, "ref_edge": 9.02 * PS, "sel_lead": 44.39 * PS,
               "sel_hold": 105.43 * PS, "sel_edge": {"rise": 11.50 * PS, "fall": 16.15 * PS}, "tc_lead": 107.68 * PS,
               "tc_width": 259.07 * PS, "tc_edge": {"rise": 8.61 * PS, "fall": 7.79 * PS}}
TT_PROBE = {"phase": 31.9 * PS, "width": 600 * PS, "shift": 0.02 * PS}

# The synthetic REF pulses with SEL low: p1 falls every 250 ps, and each pulse of 600 ps
# rises this long (ps) before a p1 fall and moves the ring by this much (ps).
PROBES = ((30.0, 0.6), (80.0, -0.4))

TABLE = {"voltages": np.array((0.22, 0.26, 0.30, 0.34, 0.38, 0.42, 0.46)), "frequencies": np.linspace(3.6e9, 4.5e9, 7)}


def spans_table():
    return read_table(CASES / "ring_fit_spans.dat", ring_fit.COLUMNS)


def spans_target():
    """The synthetic run's figures, with the REF pulses, REF fall and stage-1 gain of a balance run added."""
    target = ring_fit.figures(spans_table(), VDD)
    target["probes"] = [{"phase": phase * PS, "width": 600 * PS, "shift": shift * PS} for phase, shift in PROBES]
    target["reference_fall"] = -0.5 * PS
    target["placements"] = {"stage1": {"gain": 0.97}}
    return target


def wave(time, falls_at):
    """A rail that falls through mid-rail at falls_at + k*250 ps, falls_at an array over time."""
    return VDD / 2 * (1 - np.sin(2 * np.pi * (time - falls_at) / (250 * PS)))


def steps(time, base, changes):
    return base + sum(size * (time > at) for at, size in changes)


def pulses(time, edges):
    """REF or SEL high between each (rise, fall), with 10 ps edges."""
    level = np.zeros(time.shape)
    for rise, fall in edges:
        level = np.maximum(level, np.clip(np.minimum((time - rise), (fall - time)) / (10 * PS) + 0.5, 0, 1))
    return VDD * level


def synthetic(time, **waves):
    table = {name: np.zeros(time.shape) for name in ring_fit.COLUMNS}
    table["time"] = time
    table.update(waves)
    return table


def injected_run(n4_step=-0.4, p4_step=-0.6, extra_fall=False, sel_at_fall=False):
    """Spans of 12 ring cycles between injected p1 falls, REF falling half way through each.

    n4's rises and p4's falls move by n4_step and p4_step (ps) over each REF fall and back at the
    next injected edge.
    """
    time = np.arange(0, 10.6e-9, 1 * PS)
    injected = [(40 + 250 * k) * PS for k in (4, 16, 28, 40)]
    reference = [(edge - 30 * PS, edge + 1470 * PS) for edge in injected]
    if extra_fall:
        reference[2] = (reference[2][0], reference[2][0] + 800 * PS)
        reference.insert(3, (reference[2][0] + 1200 * PS, reference[2][0] + 1800 * PS))
    select = [(edge - 60 * PS, edge + 60 * PS) for edge in injected]
    if sel_at_fall:
        select += [(fall - 20 * PS, fall + 15 * PS) for _, fall in reference]

    def train(base, step):
        changes = [(edge + 50 * PS, -step * PS) for edge in injected]
        changes += [(fall + 50 * PS, step * PS) for _, fall in reference]
        return wave(time, steps(time, base, changes))

    return synthetic(time, **{"v(ref)": pulses(time, reference), "v(sel)": pulses(time, select),
                              "v(xr.p1)": wave(time, np.full(time.shape, 40 * PS)),
                              "v(xr.n4)": train(20 * PS - 125 * PS, n4_step), "v(xr.p4)": train(30 * PS, p4_step)})


# KNOWN ANSWERS

def test_figures_known_answer():
    found = ring_fit.figures(spans_table(), VDD)
    assert found["period"] / PS == pytest.approx(250.0, abs=1e-6)
    assert found["steady"] / PS == pytest.approx(250.0, abs=1e-6)
    assert found["recovery"] / PS == pytest.approx(0.0, abs=1e-6)
    assert found["cycles"] == 4
    for key, delay in STAGE.items():
        assert found["stage"][key] / PS == pytest.approx(delay, abs=1e-6), key
    for key, delay in TAP.items():
        assert found["tap"][key] / PS == pytest.approx(delay, abs=1e-6), key
        assert found["tap_edge"][key] / PS == pytest.approx(12.0 if key[1] == "rise" else 6.0, abs=1e-6), key
    assert found["injected_p1"] / PS == pytest.approx(30.0, abs=1e-6)
    assert found["injected_n1"] / PS == pytest.approx(25.0, abs=1e-6)
    # n4 rises at 15 ps and p4 falls at 25 ps into each cycle
    assert found["skew"] / PS == pytest.approx(10.0, abs=1e-6)
    assert found["sel_lead"] / PS == pytest.approx(40.0, abs=1e-6)
    assert found["sel_hold"] / PS == pytest.approx(90.0, abs=1e-6)
    assert found["ref_edge"] / PS == pytest.approx(6.0, abs=1e-6)


def test_quiet_period_known_answer():
    time = np.arange(0, 3e-9, 1e-12)
    table = {"time": time, "v(ring_hold)": np.where(time < 0.1e-9, VDD, 0.0),
             "v(ref)": np.where(time < 2.5e-9, 0.0, VDD),
             "v(xr.p1)": VDD / 2 * (1 + np.sin(2 * np.pi * time / 200e-12))}
    assert ring_fit.quiet_period(table, VDD) / PS == pytest.approx(200.0, abs=0.01)


def test_quiet_period_with_reference_too_early_raises():
    with pytest.raises(MeasureError, match="free ring cycles before REF"):
        ring_fit.quiet_period(spans_table(), VDD)


def test_held_levels_known_answer():
    assert ring_fit.held_levels(spans_table(), VDD) == pytest.approx((0.0, VDD), abs=1e-9)


def test_recovery_known_answer():
    span_list = [{"intervals": np.array([249.0, 250.0, 250.2, 249.8, 251.5]) * PS},
                 {"intervals": np.array([249.2, 250.1, 249.9, 250.0, 248.0]) * PS}]
    steady, first = ring_fit.recovery(span_list)
    assert steady / PS == pytest.approx(250.0, abs=1e-9)
    assert first / PS == pytest.approx(-0.9, abs=1e-9)


def test_injected_durations_known_answer():
    # The synthetic rails switch by linear ramps of 30 ps, 18 ps from 20 to 80%.
    found = ring_fit.injected_durations(spans_table(), VDD)
    assert found == pytest.approx({"p1": 18 * PS, "n1": 18 * PS}, abs=1e-3 * PS)


# REF WITH SEL LOW

@pytest.mark.parametrize("shift", [0.7, -0.7])
def test_edge_step_known_answer(shift):
    edges = np.r_[40 + 250.01 * np.arange(6), 40 + shift + 250.01 * np.arange(9, 14)] * PS
    found, foretold = ring_fit.edge_step(edges, (0, 1.4e-9), (2.2e-9, 3.5e-9), "train")
    assert found / PS == pytest.approx(shift, abs=1e-6)
    assert foretold / PS == pytest.approx(40 + 250.01 * 6, abs=1e-6)


def test_edge_step_with_too_few_edges_raises():
    edges = np.r_[40 + 250 * np.arange(6), 40 + 250 * np.arange(9, 11)] * PS
    with pytest.raises(MeasureError, match="2 after"):
        ring_fit.edge_step(edges, (0, 1.4e-9), (2.2e-9, 3.5e-9), "train")


def test_probes_known_answer():
    found = ring_fit.probes(read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS), VDD)
    assert len(found) == len(PROBES)
    for probe, (phase, shift) in zip(found, PROBES):
        assert probe["phase"] / PS == pytest.approx(phase, abs=1e-3)
        assert probe["width"] / PS == pytest.approx(600.0, abs=1e-3)
        assert probe["shift"] / PS == pytest.approx(shift, abs=1e-3)


def test_probe_shift_is_the_mean():
    assert ring_fit.probe_shift(spans_target()) / PS == pytest.approx(0.1, abs=1e-9)


def test_probes_of_a_run_cut_short_raise():
    table = read_table(CASES / "ring_fit_probe_cut.dat", ring_fit.COLUMNS)
    with pytest.raises(MeasureError, match="1 after"):
        ring_fit.probes(table, VDD)


def test_run_without_probes_raises():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(ref)"] = np.zeros(table["time"].size)
    with pytest.raises(MeasureError, match="no REF pulse"):
        ring_fit.probes(table, VDD)


def test_probe_that_meets_sel_raises():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(sel)"] = pulses(table["time"], [(1.9e-9, 2.0e-9)])
    with pytest.raises(MeasureError, match="SEL opens"):
        ring_fit.probes(table, VDD)


def test_probe_that_spans_a_terminal_count_is_left_out():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(tc)"] = pulses(table["time"], [(2.0e-9, 2.2e-9)])
    found = ring_fit.probes(table, VDD)
    assert len(found) == 1
    assert found[0]["phase"] / PS == pytest.approx(PROBES[1][0], abs=1e-3)
    assert found[0]["shift"] / PS == pytest.approx(PROBES[1][1], abs=1e-3)


def test_terminal_count_beside_a_probe_bounds_its_free_runs():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(tc)"] = pulses(table["time"], [(0.9e-9, 1.0e-9)])
    found = ring_fit.probes(table, VDD)
    assert [probe["shift"] / PS for probe in found] == pytest.approx([shift for _, shift in PROBES], abs=1e-3)
    # too short a free run before the first probe leaves it out
    table["v(tc)"] = pulses(table["time"], [(1.5e-9, 1.6e-9)])
    found = ring_fit.probes(table, VDD)
    assert [probe["shift"] / PS for probe in found] == pytest.approx([PROBES[1][1]], abs=1e-3)


def test_probes_all_spanning_a_terminal_count_raise():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(tc)"] = pulses(table["time"], [(2.0e-9, 2.2e-9), (4.2e-9, 4.4e-9)])
    with pytest.raises(MeasureError, match="clear of TC"):
        ring_fit.probes(table, VDD)


def test_probe_that_never_falls_raises():
    table = read_table(CASES / "ring_fit_probes.dat", ring_fit.COLUMNS)
    table["v(ref)"] = np.where(table["time"] > 3.9e-9, VDD, table["v(ref)"])
    with pytest.raises(MeasureError, match="never falls"):
        ring_fit.probes(table, VDD)


@pytest.mark.parametrize("steps, mean", [((-0.4, -0.6), -0.5), ((-0.6, -0.4), -0.5), ((0.3, 0.5), 0.4)])
def test_reference_fall_known_answer(steps, mean):
    assert ring_fit.reference_fall(injected_run(*steps), VDD) / PS == pytest.approx(mean, abs=1e-3)


def test_span_with_two_reference_falls_raises():
    with pytest.raises(MeasureError, match="2 REF falls"):
        ring_fit.reference_fall(injected_run(extra_fall=True), VDD)


def test_reference_fall_with_sel_high_raises():
    with pytest.raises(MeasureError, match="SEL is high"):
        ring_fit.reference_fall(injected_run(sel_at_fall=True), VDD)


@pytest.mark.parametrize("shifts, fall, rise", [((0.7, 0.3), (-0.4, -0.6), 1.0), ((0.3, 0.7), (0.3, 0.5), 0.1)])
def test_feedthrough_known_answer(monkeypatch, shifts, fall, rise):
    monkeypatch.setattr(ring_fit, "probes", lambda table, vdd: [{"shift": shift * PS} for shift in shifts])
    found = ring_fit.feedthrough(injected_run(*fall), VDD)
    assert found["pulse"] / PS == pytest.approx(0.5, abs=1e-9)
    assert found["fall"] / PS == pytest.approx(np.mean(fall), abs=1e-3)
    assert found["rise"] / PS == pytest.approx(rise, abs=1e-3)
    assert found["recovery"] / PS == pytest.approx(0.0, abs=1e-3)
    lines = ring_fit.feedthrough_lines(found)
    assert f"REF rise with SEL low {rise:+.3f} ps" in lines[1]


def test_feedthrough_of_a_run_without_probes_raises():
    table = injected_run()
    table["v(ring_hold)"] = np.where(table["time"] < 0.05e-9, VDD, 0.0)
    with pytest.raises(MeasureError, match="no REF pulse"):
        ring_fit.feedthrough(table, VDD)


def test_feedthrough_of_a_table_lacking_sel_raises():
    table = injected_run()
    del table["v(sel)"]
    with pytest.raises(MeasureError):
        ring_fit.feedthrough(table, VDD)


@pytest.mark.parametrize("offset, skew", [(10.0, 10.0), (-10.0, -10.0)])
def test_stage4_skew_known_answer(offset, skew):
    time = np.arange(0, 3e-9, 1 * PS)
    table = {"time": time, "v(xr.n4)": wave(time, np.full(time.shape, 20 * PS - 125 * PS)),
             "v(xr.p4)": wave(time, np.full(time.shape, (20 + offset) * PS))}
    found = ring_fit.stage4_skew(table, VDD, [(0.5e-9, 2.5e-9)], 250 * PS)
    assert found / PS == pytest.approx(skew, abs=1e-3)


def test_stage4_skew_beyond_a_quarter_period_raises():
    time = np.arange(0, 3e-9, 1 * PS)
    table = {"time": time, "v(xr.n4)": wave(time, np.full(time.shape, 20 * PS - 125 * PS)),
             "v(xr.p4)": wave(time, np.full(time.shape, 90 * PS))}
    with pytest.raises(MeasureError, match="quarter period"):
        ring_fit.stage4_skew(table, VDD, [(0.5e-9, 2.5e-9)], 250 * PS)


# REF PLACED OFF THE STEADY PHASE

def placed_run(shifts=(5.0, -5.0), p1_gain=1.2, n1_gain=0.9, steady=3, noisy=False):
    """Spans of 4 ring cycles of 250 ps. After two settling injections and steady ones, REF is placed
    shifts (ps) from the steady phase against the injected edge before it, and p1 falls 30 ps plus
    (p1_gain - 1) times the shift after REF, n1 rising 26 ps plus (n1_gain - 1) times it after REF.
    noisy puts the steady cycles' REF up to 0.2 ps off, balanced about their mean.

    Returns the table and the placed REF edges' times.
    """
    time = np.arange(0, (steady + len(shifts) + 3) * 1.0e-9, 0.5 * PS)
    jitter = ([0.2, -0.2] + [0.0] * steady)[:steady] if noisy else [0.0] * steady
    offsets = [0.0, 0.0] + jitter + list(shifts)
    references, p1_edges, n1_edges, placed = [], [], [], []
    edge = 0.5e-9
    for k, shift in enumerate(offsets):
        reference = edge + 1000 * PS - 30 * PS + shift * PS if k else 0.47e-9
        change = shift * PS if k >= steady + 2 else 0.0
        references.append(reference)
        p1_edges.append(reference + 30 * PS + (p1_gain - 1) * change)
        n1_edges.append(reference + 26 * PS + (n1_gain - 1) * change)
        if k >= steady + 2:
            placed.append(reference)
        edge = p1_edges[-1]
    p1_changes = [(at - 62.5 * PS, at - before) for at, before in zip(p1_edges[1:], [p1_edges[0]] + p1_edges[1:-1])]
    n1_changes = [(at - 62.5 * PS, at - before) for at, before in zip(n1_edges[1:], [n1_edges[0]] + n1_edges[1:-1])]
    p1 = wave(time, steps(time, p1_edges[0] - 1000 * PS, [(at, size - 1000 * PS) for at, size in p1_changes]))
    n1_rise = steps(time, n1_edges[0] - 1000 * PS, [(at, size - 1000 * PS) for at, size in n1_changes])
    n1 = VDD / 2 * (1 + np.sin(2 * np.pi * (time - n1_rise) / (250 * PS)))
    table = synthetic(time, **{"v(ref)": pulses(time, [(rise, rise + 500 * PS) for rise in references]),
                               "v(sel)": pulses(time, [(rise - 40 * PS, rise + 100 * PS) for rise in references]),
                               "v(xr.p1)": p1, "v(xr.n1)": n1})
    return table, placed


@pytest.mark.parametrize("shifts", [(5.0, -5.0), (-5.0, 5.0), (4.0, -6.0, 5.0)])
@pytest.mark.parametrize("p1_gain, n1_gain", [(1.2, 0.9), (0.8, 1.1)])
def test_placements_known_answer(shifts, p1_gain, n1_gain):
    table, placed = placed_run(shifts, p1_gain, n1_gain)
    found = ring_fit.placements(table, VDD, placed)
    assert found["placements"] / PS == pytest.approx(shifts, abs=1e-3)
    assert found["p1"]["steady"] / PS == pytest.approx(30.0, abs=1e-3)
    assert found["n1"]["steady"] / PS == pytest.approx(26.0, abs=1e-3)
    assert found["stage1"]["steady"] / PS == pytest.approx(28.0, abs=1e-3)
    assert found["p1"]["placed"] / PS == pytest.approx([30.0 + (p1_gain - 1) * shift for shift in shifts], abs=1e-3)
    assert found["p1"]["gain"] == pytest.approx(p1_gain, abs=1e-3)
    assert found["n1"]["gain"] == pytest.approx(n1_gain, abs=1e-3)
    assert found["stage1"]["gain"] == pytest.approx((p1_gain + n1_gain) / 2, abs=1e-3)


def test_placements_count_from_the_steady_mean():
    table, placed = placed_run(noisy=True)
    found = ring_fit.placements(table, VDD, placed)
    assert found["spread"] / PS == pytest.approx(0.4, abs=1e-3)
    assert found["placements"] / PS == pytest.approx((5.0, -5.0), abs=1e-3)
    assert found["p1"]["gain"] == pytest.approx(1.2, abs=1e-3)


def test_gain_of_a_line():
    assert ring_fit.gain([0.0, 5e-12, -5e-12], [40e-12, 41e-12, 39e-12]) == pytest.approx(1.2)
    assert ring_fit.gain([0.0, -5e-12, 5e-12], [40e-12, 41e-12, 39e-12]) == pytest.approx(0.8)


def test_placements_need_two_placed_edges():
    table, placed = placed_run()
    with pytest.raises(MeasureError, match="fewer than the 2"):
        ring_fit.placements(table, VDD, placed[:1])


def test_placed_edge_that_injected_nothing_raises():
    table, placed = placed_run()
    with pytest.raises(MeasureError, match="injected no edge"):
        ring_fit.placements(table, VDD, [placed[0], placed[1] + 3e-12])


def test_placements_on_one_side_raise():
    table, placed = placed_run((5.0, 3.0))
    with pytest.raises(MeasureError, match="on either side"):
        ring_fit.placements(table, VDD, placed)


def test_placements_without_steady_edges_raise():
    table, placed = placed_run(steady=1)
    with pytest.raises(MeasureError, match="1 steady injected edges"):
        ring_fit.placements(table, VDD, placed)


def test_placements_of_a_table_lacking_n1_raise():
    table, placed = placed_run()
    del table["v(xr.n1)"]
    with pytest.raises(MeasureError, match=r"v\(xr.n1\)"):
        ring_fit.placements(table, VDD, placed)


def test_steady_part_ends_before_the_first_placed_edge():
    table, placed = placed_run()
    steady = ring_fit.steady_part(table, placed)
    assert steady["time"][-1] < min(placed) - ring_fit.PLACED_CUT
    assert steady["time"][-1] > min(placed) - ring_fit.PLACED_CUT - 1 * PS
    with pytest.raises(MeasureError, match="no placed"):
        ring_fit.steady_part(table, [])


def test_before_and_after_split_a_table_at_a_time():
    table = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(ref)": np.array([0.0, 0.7, 0.0, 0.7])}
    early, late = ring_fit.before(table, 2.0), ring_fit.after(table, 2.0)
    assert list(early["time"]) == [0.0, 1.0] and list(early["v(ref)"]) == [0.0, 0.7]
    assert list(late["time"]) == [2.0, 3.0] and list(late["v(ref)"]) == [0.0, 0.7]
    assert ring_fit.after(table, 5.0)["time"].size == 0


@pytest.mark.parametrize("miss, flagged", [(0.051, True), (-0.051, True), (0.049, False), (-0.049, False)])
def test_gain_beyond_tolerance_misses_either_way(miss, flagged):
    table, placed = placed_run()
    target = {"placements": ring_fit.placements(table, VDD, placed)}
    model = {"placements": {**target["placements"], "stage1": {"gain": target["placements"]["stage1"]["gain"] + miss}}}
    rows = ring_fit.gain_rows(target, model)
    assert rows[0][1:4] == pytest.approx((1.05, 1.05 + miss, miss))
    assert len(ring_fit.misses(rows)) == int(flagged)


# TUNING TABLE

VOLTAGES = tuple(TABLE["voltages"])


def test_tuning_scaled_to_the_balance_period():
    frequencies = [3.6e9, 3.7e9, 3.85e9, 4.05e9, 4.24e9, 4.38e9, 4.49e9]
    found = ring_fit.tuning(VOLTAGES, frequencies, 0.33, 245e-12)
    scale = 1 / (245e-12 * 4.0e9)
    assert found["scale"] == pytest.approx(scale)
    assert found["frequencies"] == pytest.approx(np.array(frequencies) * scale)
    assert np.interp(0.33, VOLTAGES, found["frequencies"]) == pytest.approx(1 / 245e-12)
    assert found["kvco"] == pytest.approx(5e9)
    assert found["points"] == (0.30, 0.34)


def test_tuning_that_does_not_rise_raises():
    with pytest.raises(MeasureError, match="does not rise"):
        ring_fit.tuning(VOLTAGES, [3.6e9, 3.7e9, 3.85e9, 3.80e9, 4.24e9, 4.38e9, 4.49e9], 0.33, 250e-12)


def test_vctrl_outside_the_table_raises():
    with pytest.raises(MeasureError, match="outside"):
        ring_fit.tuning(VOLTAGES, np.linspace(3.6e9, 4.5e9, 7), 0.47, 250e-12)


def test_tuning_table_of_the_wrong_length_raises():
    with pytest.raises(MeasureError, match="7 voltages"):
        ring_fit.tuning(VOLTAGES[:6], np.linspace(3.6e9, 4.5e9, 6), 0.33, 250e-12)


# COMPARISON

def model_like(target, **changes):
    model = {**target, "stage": dict(target["stage"]), "tap": dict(target["tap"])}
    for key, value in changes.items():
        kind, name, edge = key.split("_")
        model[kind][name, edge] += value
    return model


@pytest.mark.parametrize("miss, flagged", [(0.31, True), (-0.31, True), (0.29, False), (-0.29, False)])
def test_a_delay_beyond_tolerance_misses_either_way(miss, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    table = {"kvco": 5e9}
    rows = ring_fit.compare(target, model_like(target, tap_n3_fall=miss * PS), table, 5e9)
    assert [row[0] for row in ring_fit.misses(rows)] == (["tap tn3 fall"] if flagged else [])


@pytest.mark.parametrize("ratio, flagged", [(1 + 6e-4, True), (1 - 6e-4, True), (1 + 4e-4, False)])
def test_period_beyond_tolerance_misses(ratio, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    model = dict(target, period=target["period"] * ratio)
    rows = ring_fit.compare(target, model, {"kvco": 5e9}, 5e9)
    assert [row[0] for row in ring_fit.misses(rows)] == (["free period"] if flagged else [])


@pytest.mark.parametrize("gain, flagged", [(5.16e9, True), (4.84e9, True), (5.14e9, False)])
def test_kvco_beyond_tolerance_misses(gain, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    rows = ring_fit.compare(target, target, {"kvco": 5e9}, gain)
    assert [row[0] for row in ring_fit.misses(rows)] == (["KVCO"] if flagged else [])


@pytest.mark.parametrize("figure, label", [("skew", "stage-4 skew"),
                                           ("recovery", "first cycle after an injected edge")])
@pytest.mark.parametrize("miss, flagged", [(0.31, True), (-0.31, True), (0.29, False)])
def test_skew_and_recovery_beyond_tolerance_miss(figure, label, miss, flagged):
    target = ring_fit.figures(spans_table(), VDD)
    model = dict(target, **{figure: target[figure] + miss * PS})
    found = [row[0] for row in ring_fit.misses(ring_fit.compare(target, model, {"kvco": 5e9}, 5e9))]
    assert len(found) == int(flagged) and all(name.startswith(label) for name in found)


def model_probes(shifts=(0.0, 0.0), phases=(0.0, 0.0)):
    return [{"phase": (phase + extra) * PS, "width": 600 * PS, "shift": (shift + change) * PS}
            for (phase, shift), change, extra in zip(PROBES, shifts, phases)]


@pytest.mark.parametrize("shifts, fall, flagged", [((0.31, 0.0), 0.0, [1]), ((0.0, -0.31), 0.0, [2]),
                                                   ((0.29, -0.29), 0.0, []), ((0.0, 0.0), 0.31, ["fall"]),
                                                   ((0.0, 0.0), -0.31, ["fall"])])
def test_feedthrough_beyond_tolerance_misses(shifts, fall, flagged):
    target = spans_target()
    rows, astray = ring_fit.feedthrough_rows(target, model_probes(shifts), target["reference_fall"] + fall * PS)
    found = [row[0] for row in ring_fit.misses(rows)]
    expected = [f"REF pulse {k} " if k != "fall" else "REF fall in the span" for k in flagged]
    assert len(found) == len(expected) and all(name.startswith(start) for name, start in zip(found, expected))
    assert not astray


@pytest.mark.parametrize("phases, astray", [((2.1, 0.0), [1]), ((0.0, -2.1), [2]), ((1.9, -1.9), [])])
def test_probe_at_another_phase_is_reported(phases, astray):
    _, found = ring_fit.feedthrough_rows(spans_target(), model_probes(phases=phases), -0.5 * PS)
    assert [int(line.split()[2]) for line in found] == astray


def test_model_run_with_another_count_of_probes_raises():
    with pytest.raises(MeasureError, match="1 REF pulses"):
        ring_fit.feedthrough_rows(spans_target(), model_probes()[:1], -0.5 * PS)


# STIMULUS

def test_probes_rise_at_their_phase_after_the_injections():
    """Hand figures: the last injected REF edge at 3 ns puts a p1 fall at 3029 ps (30 ps after it and
    1 ps short), REF's fall in the span at 3.5 ns and the 4.5 + 1 periods of free run after it
    put the first pulse's rise 20 ps before the fall at 5029 ps, and the 600 ps pulse, its 0.5 ps
    shift and the free run after it put the second 40 ps before the fall at 7029.5 ps."""
    target = {"period": 250 * PS, "steady": 250 * PS, "recovery": -1 * PS, "injected_p1": 30 * PS,
              "reference_fall": 0.0, "cycles": 4, "ref_edge": 6 * PS, "sel_lead": 40 * PS, "sel_hold": 90 * PS,
              "sel_edge": {"rise": 10 * PS, "fall": 10 * PS}, "tc_lead": 100 * PS, "tc_width": 250 * PS,
              "tc_edge": {"rise": 8 * PS, "fall": 8 * PS}}
    probes = [{"phase": 20 * PS, "width": 600 * PS, "shift": 0.5 * PS},
              {"phase": 40 * PS, "width": 600 * PS, "shift": -0.2 * PS}]
    sources = ring_fit.stimulus(target, VDD, 0.33, {"first": 1e-9, "n_div": 4, "injections": 3}, (), probes)
    time, level = np.array(sources["ref"]).T
    rises = crossings(time, level, VDD / 2, "rise")
    assert rises[3:] / PS == pytest.approx([5009.0, 6989.5], abs=1e-6)
    assert crossings(time, level, VDD / 2, "fall")[3:] / PS == pytest.approx([5609.0, 7589.5], abs=1e-6)


# CALIBRATION

def linear_model(params, vdd=VDD):
    """Figures of a made-up model that couples each rail to its input, each tap to its rail, the skew
    to the balance of the two loops, and stage 1's REF path to its lags, speed, kick and mux lag."""
    stage = {(name, edge): 1.2 * params[f"{name}_{edge}"] + 6 * PS
             + 0.2 * params[f"{ring_fit.INPUTS[name]}_{ring_fit.OTHER[edge]}"]
             for name in ring_fit.RAILS for edge in ring_fit.EDGES}
    tap = {(name, edge): params[f"t{name}_{edge}_slew"] + 1 * PS
           + 0.8 * params[f"t{name}_{edge}_shift"] * 2 * params[f"{name}_{ring_fit.OTHER[edge]}"] / vdd
           for name in ring_fit.RAILS for edge in ring_fit.EDGES}
    edge = {key: 1.25 * params[f"t{key[0]}_{key[1]}_slew"] for key in tap}
    loops = [sum(params[f"{name}_{edge}"] for name in ring_fit.RAILS for edge in ring_fit.EDGES
                 if ((name, edge) in ring_fit.P1_FALL_LOOP) == first) for first in (True, False)]
    speed, kick, mux = params["inject_speed"] - 1, params["ref_kick"], params["mux_lag"] - 20 * PS
    injected = {"p1": 1.1 * params["ref_p_lag"] + stage["p1", "fall"] + 1 * PS - 12 * PS * speed + 40 * PS * kick
                + 0.05 * mux,
                "n1": 1.1 * params["ref_n_lag"] + stage["n1", "rise"] + 1 * PS - 9 * PS * speed + 30 * PS * kick
                + 0.03 * mux}
    return {"vdd": vdd, "stage": stage, "tap": tap, "tap_edge": edge,
            "skew": 0.15 * (loops[1] - loops[0]) + 2 * PS,
            "injected_p1": injected["p1"], "injected_n1": injected["n1"],
            "recovery": -0.4 * (injected["p1"] - injected["n1"] - 3 * PS) - 6 * PS * speed,
            "probes": [{"shift": 50 * PS * kick + 0.1 * PS}, {"shift": 40 * PS * kick}],
            "placements": {"stage1": {"gain": 1.0 - 0.008 * mux / PS - 0.002 * speed}}}


def test_calibration_meets_a_coupled_model():
    truth = ring_fit.first_guess(spans_target(), TABLE)
    truth = {key: value * (1.1 if key.endswith(("rise", "fall", "slew", "lag")) else 1.0)
             for key, value in truth.items()}
    truth["p2_rise"] *= 1.05
    truth.update(inject_speed=1.15, ref_kick=0.02, mux_lag=26 * PS)
    target = dict(linear_model(truth), period=250 * PS, sel_lead=40 * PS)
    calibration = ring_fit.Calibration(ring_fit.first_guess(target, TABLE), target)
    worst = [calibration.correct(linear_model(calibration.params)) for _ in range(ring_fit.FIT_RUNS)]
    assert worst[0] > 1 * PS
    assert worst[-1] < 0.02 * PS
    for key in ("inject_speed", "ref_kick", "ref_p_lag", "p2_rise", "mux_lag"):
        assert calibration.params[key] == pytest.approx(truth[key], rel=1e-3), key


@pytest.mark.parametrize("misses", [(0.4, -0.6), (-0.6, 0.4)])
def test_calibration_reports_the_largest_miss_in_either_order(misses):
    target = spans_target()
    model = model_like(target, stage_p2_rise=misses[0] * PS, stage_n3_fall=misses[1] * PS)
    params = ring_fit.first_guess(target, TABLE)
    assert ring_fit.Calibration(params, target).correct(model) / PS == pytest.approx(0.6)


@pytest.mark.parametrize("misses", [(0.4, -0.6), (-0.6, 0.4)])
def test_calibration_reports_the_largest_recovery_or_probe_miss_in_either_order(misses):
    target = spans_target()
    model = dict(model_like(target), recovery=target["recovery"] + misses[0] * PS,
                 probes=[dict(probe, shift=probe["shift"] + misses[1] * PS) for probe in target["probes"]])
    params = ring_fit.first_guess(target, TABLE)
    assert ring_fit.Calibration(params, target).correct(model) / PS == pytest.approx(0.6)


@pytest.mark.parametrize("gain, figure", [(0.97, -0.15), (1.0, 0.0), (1.02, 0.0)])
def test_gain_above_the_models_reach_is_aimed_at_one(gain, figure):
    target = dict(spans_target(), placements={"stage1": {"gain": gain}})
    assert ring_fit.joint_figures(target)[-1] / PS == pytest.approx(figure)


@pytest.mark.parametrize("misses, kept", [((2.0, 0.4, 0.9, 0.5), 2), ((0.3, 0.8, 0.2, 0.25), 3)])
def test_calibration_keeps_the_run_that_missed_least(monkeypatch, tmp_path, misses, kept):
    target = spans_target()
    target["placements"] = {"placements": [5 * PS, -5 * PS], "stage1": {"gain": 0.97}}
    periods = iter([250.1, 250.2, 250.3, 250.4])
    found = iter(misses)

    def correct(self, model):
        self.params = dict(self.params, run=self.params.get("run", 0) + 1)
        return next(found) * PS

    monkeypatch.setattr(ring_fit, "FIT_RUNS", len(misses))
    monkeypatch.setattr(ring_fit, "free_run", lambda *args: None)
    monkeypatch.setattr(ring_fit, "quiet_period", lambda table, vdd: target["period"])
    monkeypatch.setattr(ring_fit, "run", lambda *args, **options: ({}, {"placed": []}))
    monkeypatch.setattr(ring_fit, "model_figures", lambda table, vdd, sources: {"period": next(periods) * PS})
    monkeypatch.setattr(ring_fit.Calibration, "correct", correct)
    params = ring_fit.first_guess(target, TABLE)
    found_params, lines = ring_fit.calibrate(params, target, VDD, 0.33, tmp_path)
    assert found_params.get("run", 0) == kept - 1
    assert found_params["fref"] == pytest.approx(params["fref"] * target["period"] / ((250.0 + kept / 10) * PS))
    assert lines[-1] == f"ring fit: the parameters of calibration run {kept} are kept"


# MODEL FILE

def test_every_fitted_parameter_has_a_default_in_the_model_file():
    text = (ROOT / "spice" / "ring_model.spice").read_text()
    defaults = set(re.findall(r"\b(ring_\w+)=", text))
    params = ring_fit.first_guess(spans_target(), TABLE)
    written = set(re.findall(r"^\.param (ring_\w+)=", ring_fit.param_text(params), re.M))
    assert written == defaults


# INPUT

def test_missing_column_raises():
    table = spans_table()
    del table["v(tn3)"]
    with pytest.raises(MeasureError, match=r"v\(tn3\)"):
        ring_fit.figures(table, VDD)


def test_file_lacking_a_column_raises():
    with pytest.raises(MeasureError, match=r"v\(sel\)"):
        read_table(CASES / "ring_fit_no_sel.dat", ring_fit.COLUMNS)


def test_garbled_file_raises():
    with pytest.raises(MeasureError):
        read_table(CASES / "ring_fit_garbled.dat", ring_fit.COLUMNS)


def test_run_with_too_few_injected_edges_raises():
    table = read_table(CASES / "ring_fit_short.dat", ring_fit.COLUMNS)
    with pytest.raises(MeasureError, match="injected edges"):
        ring_fit.figures(table, VDD)


def test_value_that_is_not_a_number_raises():
    table = spans_table()
    table["v(xr.p3)"][40] = np.nan
    with pytest.raises(MeasureError):
        ring_fit.figures(table, VDD)


# MODEL ALONE

def test_model_alone_meets_the_tt_balance_run(tmp_path):
    """The model file's defaults, run as the calibration runs are, against the tt transistor figures that
    they were fitted to."""
    plan = dict(ring_fit.CALIBRATION, n_div=TT_STIMULUS["cycles"],
                placements=[shift * PS for shift in TT["placements"]])
    table, sources = ring_fit.run({}, TT_STIMULUS, VDD, 0.3323, tmp_path, "ring_model_tt", plan, probes=[TT_PROBE])
    found = ring_fit.model_figures(table, VDD, sources)
    tolerance = ring_fit.DELAY_TOLERANCE / PS
    assert found["period"] == pytest.approx(TT["period"] * PS, rel=ring_fit.PERIOD_TOLERANCE)
    assert found["stage"]["p1", "fall"] / PS == pytest.approx(TT["ring_path"], abs=tolerance)
    assert found["injected_p1"] / PS == pytest.approx(TT["injected"], abs=tolerance)
    for name in ("n3", "n4"):
        for edge, delay in zip(ring_fit.EDGES, TT[f"t{name}"]):
            assert found["tap"][name, edge] / PS == pytest.approx(delay, abs=tolerance)
    assert found["skew"] / PS == pytest.approx(TT["skew"], abs=tolerance)
    assert found["recovery"] / PS == pytest.approx(TT["recovery"], abs=tolerance)
    assert found["placements"]["placements"] / PS == pytest.approx(TT["placements"], abs=0.05)
    assert found["placements"]["stage1"]["gain"] == pytest.approx(TT["gain"], abs=ring_fit.GAIN_TOLERANCE)
    [probe] = found["probes"]
    assert probe["phase"] == pytest.approx(TT_PROBE["phase"], abs=ring_fit.PHASE_TOLERANCE)
    assert probe["shift"] / PS == pytest.approx(TT["probe"], abs=tolerance)
    p1, n1 = ring_fit.held_levels(table, VDD)
    assert p1 < ring_fit.HOLD_LOW * VDD and n1 > ring_fit.HOLD_HIGH * VDD
