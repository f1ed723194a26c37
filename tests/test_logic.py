import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402

WRAPPERS = [ROOT / "benches" / "biome_ctrl_bench.sv", ROOT / "benches" / "biome_ctrl_tracking.sv"]
TESTS = ROOT / "tests" / "logic"


def copy_rtl(tmp_path, name=None, original=None, replacement=None):
    """The logic copied into tmp_path/rtl, with one text replaced in one file."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for source in logic.sources():
        text = source.read_text()
        if source.name == name:
            assert text.count(original) == 1, f"{original!r} is not in rtl/{name} once"
            text = text.replace(original, replacement)
        (folder / source.name).write_text(text)
    return folder


def run_wrapper_bench(tmp_path, wrappers=WRAPPERS):
    rtl = copy_rtl(tmp_path)
    for wrapper in wrappers:
        (rtl / wrapper.name).write_text(wrapper.read_text())
    return logic.run_bench("tracking_start_tb", tmp_path, rtl, TESTS)


# LOOP BENCH WRAPPERS

def test_tracking_entry_of_the_loop_bench(tmp_path):
    code, output = run_wrapper_bench(tmp_path)
    assert logic.result(code, output, "tracking_start_tb") == (33, 0), output


# The entry bench must fail on a wrapper that never hands over, or that enters
# PULL_IN directly and so keeps the first injected decision.
ENTRY = "    force bench.ctrl.seq.state_next = bench.ctrl.seq.ENGAGE;\n"
ENTRY_MUTATIONS = {"no entry": "", "first decision kept": ENTRY.replace("ENGAGE", "PULL_IN")}


@pytest.mark.parametrize("mutation", ENTRY_MUTATIONS)
def test_tracking_entry_bench_fails_on_a_mutated_entry(mutation, tmp_path):
    text = WRAPPERS[1].read_text()
    assert text.count(ENTRY) == 1
    copy = tmp_path / "copy"
    copy.mkdir()
    (copy / WRAPPERS[1].name).write_text(text.replace(ENTRY, ENTRY_MUTATIONS[mutation]))
    code, output = run_wrapper_bench(tmp_path, [WRAPPERS[0], copy / WRAPPERS[1].name])
    checks, failures = logic.result(code, output, "tracking_start_tb")
    assert failures > 0, output


# A wrapper that leaves the trim running (TRIM_EN set, TRIM not overridden) would
# skip edges in the loop bench's runs, while the deck holds TRIM from its sources.
def test_tracking_entry_bench_fails_on_a_running_trim(tmp_path):
    text = WRAPPERS[0].read_text()
    writes = {"    write(CTRL, 16'({2'b00, 1'b0, 5'(NDIV), 1'b1}));\n":
              "    write(CTRL, 16'({2'b00, 1'b1, 5'(NDIV), 1'b1}));\n",
              "    write(TRIM, {1'b1, 9'd0, trim_preset});\n": "    write(TRIM, {1'b0, 9'd0, trim_preset});\n"}
    for original, replacement in writes.items():
        assert text.count(original) == 1
        text = text.replace(original, replacement)
    copy = tmp_path / "copy"
    copy.mkdir()
    (copy / WRAPPERS[0].name).write_text(text)
    code, output = run_wrapper_bench(tmp_path, [copy / WRAPPERS[0].name, WRAPPERS[1]])
    checks, failures = logic.result(code, output, "tracking_start_tb")
    assert failures > 0 and re.search(r"skip 1", output), output


def test_tracking_entry_bench_fails_on_a_late_release(tmp_path):
    text = WRAPPERS[0].read_text()
    original = "    write(CTRL, 16'({2'b00, 1'b0, 5'(NDIV), 1'b1}));\n"
    assert text.count(original) == 1
    later = text.replace(original, "    repeat (2) @(negedge ref_clk);\n" + original)
    copy = tmp_path / "copy"
    copy.mkdir()
    (copy / WRAPPERS[0].name).write_text(later)
    code, output = run_wrapper_bench(tmp_path, [copy / WRAPPERS[0].name, WRAPPERS[1]])
    checks, failures = logic.result(code, output, "tracking_start_tb")
    assert failures > 0 and "RING_HOLD fell after 7 reference falls" in output, output


# LOGIC BENCH CASES

# The first decision bench must fail on logic that keeps the first injected
# decision or pumps at the first injected edge.
MUTATIONS = {
    "first decision kept": ("biome_seq.sv", "end else if (inj_en && state != ENGAGE && !withhold) begin",
                            "end else if (inj_en && !withhold) begin"),
    "first pulse not withheld": ("biome_seq.sv", "HOLD, SETTLE, SEARCH, FAIL, START, ENGAGE: gain_next = GAIN_OFF;",
                                 "HOLD, SETTLE, SEARCH, FAIL, START: gain_next = GAIN_OFF;"),
}


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_first_decision_bench_fails_on_mutated_logic(mutation, tmp_path):
    rtl = copy_rtl(tmp_path, *MUTATIONS[mutation])
    code, output = logic.run_bench("first_decision_tb", tmp_path, rtl)
    checks, failures = logic.result(code, output, "first_decision_tb")
    assert failures > 0, output


# The reset test must see a register left out of reset, even one that no output
# follows until it is written.
def test_reset_test_fails_on_a_register_out_of_reset(tmp_path):
    rtl = copy_rtl(tmp_path, "biome_regs.sv", "      gain_mode   <= 2'b00;\n    end else if", "    end else if")
    code, output = logic.run_bench(logic.RESET_BENCH, tmp_path, rtl)
    assert logic.reset_result(code, output) > 0, output


# RUNNER

def test_closing_line_gives_checks_and_failures():
    assert logic.result(0, "    1  HOLD\nstart_tb: 211 checks, 0 failures\n\n", "start_tb") == (211, 0)
    failed = "FAIL at 10 ps: x\nstart_tb: 211 checks, 3 failures\nFATAL: 3 failed checks\n"
    assert logic.result(1, failed, "start_tb") == (211, 3)
    assert logic.failed_lines(failed) == ["FAIL at 10 ps: x"]


@pytest.mark.parametrize("code, output", [
    (0, ""),
    (0, "    1  HOLD          0        1       00     0      0  -\n"),
    (0, "start_tb: 211 checks, 1 failures\n"),
    (1, "start_tb: 211 checks, 0 failures\n"),
    (0, "start_tb: 211 checks, 0 failures\nlater line\n"),
    (0, "start_tb: 0 checks, 0 failures\n"),
    (0, "search_tb: 211 checks, 0 failures\n"),
    (0, "start_tb: 211 checks, failures\n"),
    (0, "start_tb: 2 checks, 0 failures\nstart_tb: 2 checks, 0 failures\n"),
])
def test_closing_line_missing_or_garbled_fails(code, output):
    with pytest.raises(BenchError):
        logic.result(code, output, "start_tb")


def test_reset_result():
    assert logic.reset_result(0, "reset_unknowns = 0\n") == 0
    assert logic.reset_result(1, "t: 3 unknown output bits\nreset_unknowns = 7\nFATAL: outputs unknown\n") == 7


@pytest.mark.parametrize("code, output", [
    (0, ""),
    (1, "reset_unknowns = 0\n"),
    (0, "reset_unknowns = 7\n"),
    (0, "reset_unknowns = 0\nreset_unknowns = 0\n"),
    (0, "reset_unknowns = none\n"),
])
def test_reset_result_missing_or_garbled_fails(code, output):
    with pytest.raises(BenchError):
        logic.reset_result(code, output)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not installed"):
        logic.run_bench("start_tb", tmp_path)


def test_missing_testbench_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        logic.run_bench("absent_tb", tmp_path)


def test_failed_build_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    (rtl / "biome_ctrl.sv").write_text("module biome_ctrl (\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.run_bench("start_tb", tmp_path, rtl)


def test_bench_list_matches_its_folder():
    found = {path.stem for path in logic.CASES.glob("*_tb.sv")}
    assert found == set(logic.BENCHES) | {logic.RESET_BENCH}
    assert re.fullmatch(r"[a-z_]+", logic.RESET_BENCH)
