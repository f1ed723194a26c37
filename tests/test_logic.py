import json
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
    assert found == set(logic.BENCHES) | set(logic.MODEL_BENCHES) | set(logic.CORNER_BENCHES) | {logic.RESET_BENCH}
    assert not set(logic.BENCHES) & (set(logic.MODEL_BENCHES) | set(logic.CORNER_BENCHES))
    assert re.fullmatch(r"[a-z_]+", logic.RESET_BENCH)


# MODEL CASES

CASE_FILES = ROOT / "tests" / "cases"


def corner_file(folder, corner, name=None):
    params = json.loads(logic.PARAMETERS_CASE.read_text())
    params["corner"] = corner
    path = folder / f"{name or corner}.json"
    path.write_text(json.dumps(params))
    return path


def test_parameter_files_are_the_folder_in_order(tmp_path):
    for corner in ("tt", "ss_hot", "ff_cold"):
        corner_file(tmp_path, corner)
    found = logic.parameter_files(tmp_path, tmp_path / "absent.json")
    assert [path.name for path in found] == ["ff_cold.json", "ss_hot.json", "tt.json"]


def test_parameter_files_fall_back_to_the_stand_in(tmp_path, capsys):
    assert logic.parameter_files(tmp_path, logic.PARAMETERS_CASE) == [logic.PARAMETERS_CASE]
    assert "holds no parameter file" in capsys.readouterr().out


def test_no_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no model parameter file"):
        logic.parameter_files(tmp_path, tmp_path / "absent.json")


def test_parameters_by_corner(tmp_path):
    files = [corner_file(tmp_path, "ss_hot"), logic.PARAMETERS_CASE]
    for order in (files, files[::-1]):
        corners = logic.load_parameters(order)
        assert sorted(corners) == ["ss_hot", "tt"]
        assert corners["ss_hot"]["d_ref"] == corners["tt"]["d_ref"] == 4.077e-11


@pytest.mark.parametrize("files, message", [
    ([], "empty"),
    ([CASE_FILES / "model_params_garbled.json"], "model_params_garbled"),
    ([CASE_FILES / "absent.json"], "absent"),
    ([logic.PARAMETERS_CASE, logic.PARAMETERS_CASE], "given twice"),
])
def test_parameters_missing_or_garbled_fail(files, message):
    with pytest.raises(BenchError, match=message):
        logic.load_parameters(files)


def test_parameters_without_a_key_fail(tmp_path):
    params = json.loads(logic.PARAMETERS_CASE.read_text())
    del params["r2_offset"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(params))
    with pytest.raises(BenchError, match="r2_offset"):
        logic.load_parameters([path])


def test_parameters_without_the_typical_corner_fail(tmp_path):
    with pytest.raises(BenchError, match="no tt parameters"):
        logic.load_parameters([corner_file(tmp_path, "ss_hot"), corner_file(tmp_path, "ff_cold")])


def test_packages_are_written_a_corner(tmp_path):
    corners = logic.load_parameters([logic.PARAMETERS_CASE, corner_file(tmp_path, "ff_cold")])
    packages = logic.write_packages(corners, tmp_path)
    assert sorted(packages) == ["ff_cold", "tt"]
    assert 'localparam string CORNER = "ff_cold";' in packages["ff_cold"].read_text()
    assert packages["tt"].name == "biome_params_tt.sv"


# A corner bench is built once with each corner's package and closes under its own
# name and the corner's, so a bench that names the wrong corner fails.
CORNER_PROBE = """`timescale 1ps/1fs
module probe_tb;
  initial begin
    $display("%s: 3 checks, 0 failures", NAME);
    $finish(0);
  end
endmodule
"""


def probe_cases(tmp_path, name):
    cases = tmp_path / "cases"
    cases.mkdir()
    for source in ("ctrl_env.svh", f"{logic.RESET_BENCH}.sv"):
        (cases / source).write_text((logic.CASES / source).read_text())
    (cases / "probe_tb.sv").write_text(CORNER_PROBE.replace("NAME", name))
    return cases


def test_corner_bench_runs_at_every_corner(tmp_path, capsys):
    cases = probe_cases(tmp_path, '$sformatf("probe_tb_%s", biome_params::CORNER)')
    files = [logic.PARAMETERS_CASE, corner_file(tmp_path, "ss_hot")]
    totals = logic.run(tmp_path, (), cases=cases, model_benches=(), corner_benches=("probe_tb",), files=files)
    assert totals == {"checks": 6, "failures": 0, "reset_unknowns": 0}
    output = capsys.readouterr().out
    assert "note: probe_tb_tt: 3 checks" in output and "note: probe_tb_ss_hot: 3 checks" in output


def test_corner_bench_naming_another_corner_fails(tmp_path):
    cases = probe_cases(tmp_path, '"probe_tb_tt"')
    files = [logic.PARAMETERS_CASE, corner_file(tmp_path, "ss_hot")]
    with pytest.raises(BenchError, match="probe_tb_ss_hot printed 0 closing lines"):
        logic.run(tmp_path, (), cases=cases, model_benches=(), corner_benches=("probe_tb",), files=files)


def test_missing_model_source_fails(tmp_path):
    with pytest.raises(BenchError, match="no model source"):
        logic.model_sources(tmp_path)


# The trim's cases around the model must fail on a trim that reads the skipped
# edge's decision in place of R2's.
def test_model_trim_bench_fails_on_a_trim_reading_r1(tmp_path):
    rtl = copy_rtl(tmp_path, "biome_trim.sv", "assign read          = active && withhold;",
                   "assign read          = active && skip;")
    package = logic.write_packages(logic.load_parameters([logic.PARAMETERS_CASE]), tmp_path)["tt"]
    code, output = logic.run_bench("model_trim_tb", tmp_path, rtl, package=package)
    checks, failures = logic.result(code, output, "model_trim_tb")
    assert failures > 0 and "the model's best code is" in output, output


def test_strict_run_fails_on_a_failed_check_or_an_unknown_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    totals = {"checks": 12, "failures": 0, "reset_unknowns": 0}
    monkeypatch.setattr(logic, "run", lambda folder, **chosen: dict(totals))
    assert logic.main(["--strict"]) == 0
    assert logic.main([]) == 0
    for key in ("failures", "reset_unknowns"):
        totals.update({"failures": 0, "reset_unknowns": 0, key: 3})
        capsys.readouterr()
        assert logic.main(["--strict"]) == 1
        assert "logic bench: " in capsys.readouterr().out
        assert logic.main([]) == 0
