import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spicebench  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

# R = 1 kOhm and C = 1 mF charge with a 1 s time constant from a 1 ms step.
RC_DECK = """rc charge through a PWL source
V1 in 0 PWL(0 0 1m 1)
R1 in out 1k
C1 out 0 1m
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10m 5 0 10m
{save}
quit
.endc
.end
"""
SAVE = "wrdata DATAFILE v(out)"


# SOURCES

def test_pwl_keeps_nine_digits_and_parameters():
    text = spicebench.pwl([(0, 0), (1.234567891234e-9, "{vdd}"), (2e-9, 0.35)])
    assert text == "PWL(0 0 1.23456789e-09 {vdd} 2e-09 0.35)"


def test_level_pwl_rising_then_falling():
    text = spicebench.level_pwl([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9], 20e-12)
    assert text == "PWL(0 0 1e-09 0 1.02e-09 {vdd} 3e-09 {vdd} 3.02e-09 0)"


def test_level_pwl_falling_then_rising():
    text = spicebench.level_pwl([1, 0, 1], [0.0, 1e-9, 2e-9], 20e-12)
    assert text == "PWL(0 {vdd} 1e-09 {vdd} 1.02e-09 0 2e-09 0 2.02e-09 {vdd})"


def test_level_pwl_holds_a_steady_level():
    assert spicebench.level_pwl([1, 1, 1], [0.0, 1e-9, 2e-9], 20e-12) == "PWL(0 {vdd})"


# ENVIRONMENT

def test_environment_names_every_missing_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/tmp/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/tmp/cells.spice")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    with pytest.raises(spicebench.BenchError) as caught:
        spicebench.environment()
    message = str(caught.value)
    assert "SIGNOFF_DIR" in message and "SIGNOFF_VDD" in message
    assert "SIGNOFF_HEADER" not in message and "SIGNOFF_NETLIST" not in message


def test_environment_and_workdir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "h")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run" / "tt"))
    monkeypatch.setenv("SIGNOFF_VDD", "0.665")
    env = spicebench.environment()
    assert spicebench.vdd(env) == pytest.approx(0.665)
    assert spicebench.workdir(env).is_dir()


def test_garbled_supply_fails():
    with pytest.raises(spicebench.BenchError):
        spicebench.vdd({"SIGNOFF_VDD": "0.7V"})


# KIT CELLS

def test_kit_cells_are_converted(tmp_path):
    text = spicebench.kit_cells(tmp_path).read_text()
    assert ".SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y" in text
    assert ".SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y" in text
    assert "NM3 Y AN VSS VSS nmos_rvt l=20n nfin=6" in text
    assert "\nM" not in text and " w=" not in text
    assert text.count("\nN") == 6


def test_kit_cells_fail_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spicebench.BenchError):
        spicebench.kit_cells(tmp_path)


def test_unknown_kit_cell_fails(tmp_path):
    with pytest.raises(spicebench.BenchError, match="NOCELL"):
        spicebench.kit_cells(tmp_path, ["BUFx2_ASAP7_75t_R", "NOCELL_ASAP7_75t_R"])


def test_kit_cells_command(tmp_path):
    out = tmp_path / "spice" / "kit_cells.spice"
    script = ROOT / "benches" / "spicebench.py"
    subprocess.run([sys.executable, str(script), "kit-cells", str(out), "INVx1_ASAP7_75t_R"], check=True)
    text = out.read_text()
    assert ".SUBCKT INVx1_ASAP7_75t_R" in text and "BUFx2" not in text

    wrong = tmp_path / "wrong.spice"
    result = subprocess.run([sys.executable, str(script), "kit-cells", str(wrong), "NOCELL_ASAP7_75t_R"],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "NOCELL" in result.stderr
    assert not wrong.exists()


# FAILURE SCAN

@pytest.mark.parametrize("line, stopped", [
    ("Unable to open file stimulus.txt", False),
    ("Error: mismatched parentheses in expression", False),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.46441e-08, timestep = 2.5e-24: cause unrecorded.", True),
    ("doAnalyses: iteration limit reached", True),
    ("tran simulation(s) aborted", True),
    ("simulation aborted", True),
])
def test_each_failure_is_found(line, stopped):
    found = spicebench.failures(f"Circuit: test\n\n{line}\n\nNo. of Data Rows : 42\n")
    assert found and all(flag == stopped for _, flag in found)
    assert not any("Timestep too small" in message for message, _ in found)


def test_exit_code_is_a_failure():
    assert spicebench.failures("", 1) == [("ngspice exited with code 1", False)]


def test_clean_log_and_pauses_are_no_failure():
    assert spicebench.failures("Circuit: test\ndoAnalyses: pause requested\nNo. of Data Rows : 42\n") == []


# BATCH RUNS

def test_simulate_reaches_its_end(tmp_path):
    table = spicebench.simulate("rc", RC_DECK.format(save=SAVE), 5.0, tmp_path, ["v(out)"])
    assert table["time"][-1] == pytest.approx(5.0)
    for t in (1.0, 5.0):
        assert np.interp(t, table["time"], table["v(out)"]) == pytest.approx(1 - math.exp(-(t - 0.5e-3)), abs=1e-3)
    assert (tmp_path / "rc.cir").read_text().count(str(tmp_path / "rc.dat")) == 1


def test_simulate_short_of_its_stop_is_a_runaway(tmp_path):
    with pytest.raises(spicebench.Runaway, match="stopped at"):
        spicebench.simulate("rc", RC_DECK.format(save=SAVE), 10.0, tmp_path, ["v(out)"])


def test_simulate_without_data_fails(tmp_path):
    with pytest.raises(MeasureError):
        spicebench.simulate("rc", RC_DECK.format(save=""), 5.0, tmp_path, ["v(out)"])


def test_simulate_fails_on_a_missing_include(tmp_path):
    text = RC_DECK.format(save=SAVE).replace("V1 in", ".include nonexistent.spice\nV1 in", 1)
    with pytest.raises(spicebench.BenchError, match="exited with code") as caught:
        spicebench.simulate("rc", text, 5.0, tmp_path, ["v(out)"])
    assert not isinstance(caught.value, spicebench.Runaway)


# RETRIES

def test_attempts_retry_after_a_runaway(capsys):
    calls = []

    def run(limit, name):
        calls.append((limit, name))
        if len(calls) == 1:
            raise spicebench.Runaway("deck stopped at 26.930 ns, the time step collapsed")
        return "table"

    assert spicebench.attempts("prerun", (2e-12, 1.7e-12), run) == "table"
    assert calls == [(2e-12, "prerun_1"), (1.7e-12, "prerun_2")]
    notes = capsys.readouterr().out.splitlines()
    assert notes == ["note: prerun attempt 1 at a 2.0 ps step limit failed: deck stopped at 26.930 ns, "
                     "the time step collapsed",
                     "note: prerun attempt 2 at a 1.7 ps step limit reached its end"]


def test_attempts_fail_when_every_limit_fails(capsys):
    def run(limit, name):
        raise spicebench.Runaway(f"{name} stopped early")

    with pytest.raises(spicebench.BenchError, match="every attempt of balance stopped early"):
        spicebench.attempts("balance", (2e-12, 1.7e-12), run)
    notes = capsys.readouterr().out.splitlines()
    assert len(notes) == 2 and all("failed: balance_" in note for note in notes)


def test_attempts_do_not_retry_other_failures(capsys):
    calls = []

    def run(limit, name):
        calls.append(name)
        raise spicebench.BenchError("ngspice failed on the deck")

    with pytest.raises(spicebench.BenchError, match="ngspice failed"):
        spicebench.attempts("loop", (2e-12, 1.7e-12), run)
    assert calls == ["loop_1"] and capsys.readouterr().out == ""


def test_a_session_subclass_reads_every_column_or_some(tmp_path):
    import balance
    import session
    deck = "rc for a paused read\nv1 a 0 PWL(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    runs = [session.Session("plain", deck, tmp_path, 10e-12, 2e-9, {"a": "v(a)", "b": "v(b)"}),
            balance.Session("balance", deck, tmp_path, 10e-12)]
    runs[1].columns = {"a": "v(a)", "b": "v(b)"}
    for run in runs:
        try:
            table = run.run_to(0.5e-9)
            assert set(table) == {"time", "a", "b"} and table["time"][-1] >= 0.5e-9
            some = run.run_to(1.0e-9, ["b"])
            assert set(some) == {"time", "b"} and some["b"][-1] > 0
        finally:
            run.close()


# OPERATING POINTS

def test_printed_values_known_answer():
    text = "Doing analysis\nv(vmid) = 3.087500e-01\nv(vth_hi) = 4.56e-01\n"
    assert spicebench.printed(text, ["v(vmid)", "v(vth_hi)"], "bias") == {"v(vmid)": pytest.approx(0.30875),
                                                                         "v(vth_hi)": pytest.approx(0.456)}


@pytest.mark.parametrize("text", ["v(vmid) = 3.0.875e-01\n", "v(vmid) = 0.3\nv(vmid) = 0.3\n", "",
                                  "v(vmidx) = 0.3\n"])
def test_printed_values_garbled_twice_or_missing_fail(text):
    with pytest.raises(spicebench.BenchError, match="bias"):
        spicebench.printed(text, ["v(vmid)"], "bias")


def test_vmid_deck_holds_the_bias_alone():
    text = spicebench.vmid_deck({"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice"})
    assert "xbias ibn vmid vth_hi vth_lo vdd 0 bias" in text
    assert "print v(vmid)" in text and "charge_pump" not in text


def test_corner_vmid_fails_when_the_run_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice"),
           "SIGNOFF_VDD": "0.7"}
    with pytest.raises(spicebench.BenchError):
        spicebench.corner_vmid(env, tmp_path)
