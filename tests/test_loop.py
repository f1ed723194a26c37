import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.edges import MeasureError
from measure.loop import COLUMNS, analyse
from measure.plot import plot_lock

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7
N = 16
CYCLES = 30
T_REF = 4e-9
T_RING = T_REF / N
EDGE = 10e-12                       # transition time of every logic waveform
FIRST_REF = 0.5e-9
D_REF = 30e-12                      # reference edge to injected p1 fall


# SYNTHETIC RUN

def pulses(starts, ends):
    """Breakpoints of a logic waveform that is high from each start to its end."""
    times, values = [], []
    for start, end in zip(starts, ends):
        times += [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.array(times), np.array(values)


def run_file(folder, error_ps=lambda c: 0.0, count=lambda c: N, offset_ps=None, step=None,
             inject_from=1, track_from=1, skip=(), tail=T_REF - 0.1e-9, ivdd=lambda t: 5e-3 + 0 * t,
             cycles=CYCLES):
    """The injected cycle that ends in reference cycle c is error_ps(c) longer than a free one, and the
    span that starts in cycle c holds count(c) ring cycles. In cycle c, n4 rises offset_ps(c) after the
    strobe and C1 moves by step(c) volts over the pump pulse. INJ_EN and CP_MODE rise on the falling
    reference edge before cycles inject_from and track_from. SEL stays low in the skip cycles, and the
    run ends tail after the last reference edge."""
    if offset_ps is None:
        offset_ps = lambda c: -3.0 if c % 2 else 3.0
    if step is None:
        step = lambda c: 1e-3 * np.sign(offset_ps(c))
    refs = FIRST_REF + T_REF * np.arange(cycles)
    stop = refs[-1] + tail

    # ring falls, one span a reference cycle
    falls = []
    for c, edge in enumerate(refs + D_REF, start=1):
        cycles_in_span = count(c)
        period = (T_REF - error_ps(c + 1) * 1e-12) / N if cycles_in_span == N else T_REF / cycles_in_span
        falls += list(edge + period * np.arange(cycles_in_span))
    falls = np.array(falls)
    falls = falls[falls < stop - EDGE]
    injected = np.array([edge for c, edge in enumerate(refs + D_REF, start=1) if c not in skip])

    # strobe, pump pulse and the ring's stage-4 edges around each strobe
    strobes = refs + 60e-12
    pumps = refs + 200e-12
    n4 = np.array([s + offset_ps(c) * 1e-12 + k * T_RING
                   for c, s in enumerate(strobes, start=1) for k in (-1, 0, 1)])
    vc1_times, vc1_values, level = [0.0], [0.3], 0.3
    for c, pump in enumerate(pumps, start=1):
        vc1_times += [pump, pump + 200e-12]
        vc1_values += [level, level + step(c)]
        level += step(c)

    waves = {
        "ref": pulses(refs, refs + T_REF / 2),
        "sel": pulses(injected - T_RING / 4, injected + T_RING / 4),
        "inj_en": pulses([FIRST_REF + T_REF * (inject_from - 1.5)], [stop + 1e-9]),
        "cp_mode": pulses([FIRST_REF + T_REF * (track_from - 1.5)], [stop + 1e-9]),
        "p1": pulses(falls - np.diff(falls, prepend=falls[0] - T_RING) / 2, falls),
        "n4": pulses(n4, n4 + T_RING / 2),
        "stb": pulses(strobes, strobes + 100e-12),
        "pb": pulses(pumps, pumps + 200e-12),
        "vc1": (np.array(vc1_times), np.array(vc1_values)),
    }
    grid = np.concatenate([times for times, _ in waves.values()] + [[0.0, stop]])
    grid = np.unique(grid[(grid >= 0) & (grid <= stop)])
    table = {"time": grid}
    table.update({name: np.interp(grid, times, values) for name, (times, values) in waves.items()})
    table["vctrl"] = table["vc1"] + 0.02
    table["ivdd"] = ivdd(grid)
    return write(folder / "run.txt", table)


def write(path, table, names=COLUMNS):
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.15e")
    return path


def figures(path, cycles=CYCLES):
    return analyse(path, VDD, N, cycles)


# INJECTED-CYCLE ERROR

@pytest.mark.parametrize("error", [3.0, -3.0])
def test_error_sign_and_size(tmp_path, error):
    result = figures(run_file(tmp_path, error_ps=lambda c: error))
    cycles, errors = zip(*result["errors"])
    assert cycles == tuple(range(2, CYCLES + 1))
    assert np.allclose(errors, error, atol=1e-3)
    assert result["lock_cycles"] == 1
    assert result["injected_cycles"] == CYCLES - 1
    assert result["hold_error_ps"] == pytest.approx(3.0, abs=1e-3)
    assert result["count_errors"] == 0
    assert result["flags"] == []


@pytest.mark.parametrize("early, late", [(-4.5, 3.0), (3.0, -4.5)])
def test_hold_error_picks_worst_in_either_order(tmp_path, early, late):
    error = {5: early, 25: late}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 1.0)))
    assert result["lock_cycles"] == 1
    assert result["hold_error_ps"] == pytest.approx(4.5, abs=1e-3)


# LOCK

def test_lock_after_last_excursion(tmp_path):
    error = {2: 30.0, 3: -20.0, 4: 12.0, 5: 8.0, 6: 4.0, 7: -6.0}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 2.0)))
    assert result["locked"]
    assert result["lock_cycles"] == 7
    assert result["injected_cycles"] == CYCLES - 7
    assert result["hold_error_ps"] == pytest.approx(2.0, abs=1e-3)


def test_lock_needs_sixteen_cycles_after(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 9.0 if c <= 14 else 2.0))
    assert result["locked"] and result["lock_cycles"] == 14 and result["injected_cycles"] == 16

    error = {14: 20.0, 15: 9.0, 16: -7.0}
    result = figures(run_file(tmp_path, error_ps=lambda c: error.get(c, 2.0) if c >= 14 else 30.0))
    assert not result["locked"]
    assert result["flags"][0] == "no lock"
    assert result["lock_cycles"] == CYCLES + 1
    assert result["injected_cycles"] == 0
    assert result["hold_error_ps"] == pytest.approx(9.0, abs=1e-3)


def test_lock_waits_for_injection(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 1.0, inject_from=6))
    assert result["errors"][0][0] == 7
    assert result["lock_cycles"] == 6
    assert result["injected_cycles"] == CYCLES - 6


def test_lock_needs_every_edge_injected(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 1.0, skip=(29, 30)))
    assert not result["locked"]
    assert result["lock_cycles"] == CYCLES + 1
    assert result["count_errors"] == 0


def test_edge_past_the_run_end_is_not_judged(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 1.0, tail=D_REF - EDGE))
    assert result["lock_cycles"] == 1
    assert result["injected_cycles"] == CYCLES - 2


# COUNT ERRORS

@pytest.mark.parametrize("cycles_in_span", [N + 1, N - 1])
def test_count_error(tmp_path, cycles_in_span):
    result = figures(run_file(tmp_path, count=lambda c: cycles_in_span if c == 10 else N))
    assert result["count_errors"] == 1
    assert result["lock_cycles"] == 11


def test_skipped_edge_is_a_count_error(tmp_path):
    result = figures(run_file(tmp_path, error_ps=lambda c: 1.0, skip=(12,)))
    assert result["count_errors"] == 1
    assert result["lock_cycles"] == 13


# SIGN ERRORS

def test_no_sign_error_when_pump_corrects(tmp_path):
    result = figures(run_file(tmp_path))
    assert result["sign_errors"] == 0
    assert result["decisions"] == CYCLES


def test_sign_error_when_pump_moves_wrong_way(tmp_path):
    def offset(c):
        return 0.5 if c == 20 else (-3.0 if c % 2 else 3.0)

    def step(c):
        right = 1e-3 * np.sign(offset(c))
        return -right if c in (3, 12, 13, 20) else right

    result = figures(run_file(tmp_path, offset_ps=offset, step=step, track_from=5))
    assert result["decisions"] == CYCLES - 4 - 1
    assert result["sign_errors"] == 2


# POWER

def test_power_of_constant_current(tmp_path):
    result = figures(run_file(tmp_path))
    assert result["power_mw"] == pytest.approx(VDD * 5.0, rel=1e-9)


def test_power_window_is_last_eight_cycles(tmp_path):
    result = figures(run_file(tmp_path, ivdd=lambda t: 2e-3 + 1e4 * t))
    start, end = FIRST_REF + T_REF * (CYCLES - 9), FIRST_REF + T_REF * (CYCLES - 1)
    assert result["power_mw"] == pytest.approx(VDD * (2e-3 + 1e4 * (start + end) / 2) * 1e3, rel=1e-9)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError):
        figures(path)


def test_header_and_columns_disagree(tmp_path):
    path = run_file(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + [line.rsplit(" ", 1)[0] for line in lines[1:]]) + "\n")
    with pytest.raises(MeasureError, match="names but"):
        figures(path)


def test_missing_column(tmp_path):
    path = run_file(tmp_path)
    table = dict(zip(COLUMNS, np.loadtxt(path, skiprows=1, unpack=True)))
    write(path, table, [name for name in COLUMNS if name != "vc1"])
    with pytest.raises(MeasureError, match="no column vc1"):
        figures(path)


def test_not_a_number(tmp_path):
    path = run_file(tmp_path)
    table = dict(zip(COLUMNS, np.loadtxt(path, skiprows=1, unpack=True)))
    table["ivdd"][40] = np.nan
    write(path, table)
    with pytest.raises(MeasureError, match="ivdd"):
        figures(path)


@pytest.mark.parametrize("name, message", [("ref", "reference"), ("p1", "ring")])
def test_flat_waveform(tmp_path, name, message):
    path = run_file(tmp_path)
    table = dict(zip(COLUMNS, np.loadtxt(path, skiprows=1, unpack=True)))
    table[name][:] = 0.0
    write(path, table)
    with pytest.raises(MeasureError, match=message):
        figures(path)


def test_run_ended_early(tmp_path):
    with pytest.raises(MeasureError, match="ended early"):
        figures(run_file(tmp_path), cycles=CYCLES + 5)


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.loop", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    done = command(run_file(tmp_path, error_ps=lambda c: 3.0), "--vdd", VDD, "--n", N, "--cycles", CYCLES)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert printed == {"lock_cycles": "1", "injected_cycles": str(CYCLES - 1), "hold_error_ps": "3.000",
                       "count_errors": "0", "sign_errors": "0", "power_mw": "3.500"}


def test_command_fails_on_missing_file(tmp_path):
    done = command(tmp_path / "absent.txt", "--vdd", VDD, "--n", N, "--cycles", CYCLES)
    assert done.returncode != 0
    assert "no such file" in done.stderr and done.stdout == ""


def test_command_leaves_out_what_it_cannot_measure(tmp_path):
    done = command(run_file(tmp_path, track_from=CYCLES + 1), "--vdd", VDD, "--n", N, "--cycles", CYCLES)
    assert done.returncode != 0
    assert "sign_errors" in done.stderr and "sign_errors" not in done.stdout
    assert "lock_cycles = 1" in done.stdout


# LOCK PLOT

def test_lock_plot(tmp_path):
    output = tmp_path / "lock.png"
    error = {2: 30.0, 3: -20.0, 4: 12.0, 5: 8.0}
    plot_lock(run_file(tmp_path, error_ps=lambda c: error.get(c, 2.0)), VDD, N, CYCLES, output)
    data = output.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 800 and int.from_bytes(data[20:24], "big") == 500
    assert len(data) < 100_000
