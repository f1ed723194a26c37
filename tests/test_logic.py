import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tests" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HANDOVER_BENCHES = ["first_decision_tb", "reversal_tb", "reentry_tb"]
TRACKING = ROOT / "benches" / "biome_ctrl_tracking.sv"


class BenchError(Exception):
    pass


# BUILD AND RUN

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def run_bench(bench, workdir, rtl=RTL):
    """Build one bench with the logic in Icarus and return vvp's exit code and output."""
    if not rtl:
        raise BenchError("no logic source in rtl/")
    image = workdir / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCHES), "-s", bench, "-o", str(image),
         *map(str, rtl), str(BENCHES / f"{bench}.sv")],
        capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {bench} (exit {build.returncode}):\n{build.stdout}{build.stderr}")

    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def closing_line(output, bench, pattern):
    """The numbers of the bench's closing line, which must be the last line it printed."""
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{bench} printed nothing")
    match = re.fullmatch(pattern, lines[-1])
    if match is None:
        raise BenchError(f"{bench} did not reach its end, its last line is {lines[-1]!r}")
    return tuple(int(group) for group in match.groups())


def handover_result(output, bench):
    return closing_line(output, bench, rf"{re.escape(bench)}: (\d+) checks, (\d+) failures")


def reset_result(output):
    return closing_line(output, "reset_tb", r"reset_unknowns = (\d+)")[0]


# BENCHES

@pytest.mark.parametrize("bench", HANDOVER_BENCHES)
def test_handover_bench_passes(bench, tmp_path):
    code, output = run_bench(bench, tmp_path)
    assert code == 0, output
    checks, failures = handover_result(output, bench)
    assert failures == 0, output
    assert checks > 0, output


def test_no_output_unknown_after_reset(tmp_path):
    code, output = run_bench("reset_tb", tmp_path)
    assert code == 0, output
    assert reset_result(output) == 0, output


def test_tracking_entry_of_the_loop_bench(tmp_path):
    code, output = run_bench("tracking_start_tb", tmp_path, RTL + [TRACKING])
    assert code == 0, output
    checks, failures = closing_line(output, "tracking_start_tb", r"tracking_start_tb: (\d+) checks, (\d+) failures")
    assert (checks, failures) == (13, 0), output


# The entry bench must fail on a wrapper that never hands over, or that enters
# PULL_IN directly and so keeps the first injected decision.
ENTRY = "    force ctrl.seq.state_next = ctrl.seq.ENGAGE;\n"
ENTRY_MUTATIONS = {"no entry": "", "first decision kept": ENTRY.replace("ENGAGE", "PULL_IN")}


@pytest.mark.parametrize("mutation", ENTRY_MUTATIONS)
def test_tracking_entry_bench_fails_on_a_mutated_entry(mutation, tmp_path):
    text = TRACKING.read_text()
    assert text.count(ENTRY) == 1
    copy = tmp_path / TRACKING.name
    copy.write_text(text.replace(ENTRY, ENTRY_MUTATIONS[mutation]))
    code, output = run_bench("tracking_start_tb", tmp_path, RTL + [copy])
    failed = [int(count) for count in re.findall(r"^tracking_start_tb: 13 checks, (\d+) failures$", output, re.M)]
    assert code != 0, output
    assert failed and failed[-1] > 0, output


# The first decision bench must fail on logic that keeps the first injected
# decision or pumps at the first injected edge.
MUTATIONS = {
    "first decision kept": ("biome_seq.sv", "end else if (inj_en && state != ENGAGE) begin",
                            "end else if (inj_en) begin"),
    "first pulse not withheld": ("biome_seq.sv", "HOLD, START, ENGAGE: cp_gain <= GAIN_OFF;",
                                 "HOLD, START: cp_gain <= GAIN_OFF;"),
}


@pytest.mark.parametrize("mutation", MUTATIONS)
def test_first_decision_bench_fails_on_mutated_logic(mutation, tmp_path):
    name, original, replacement = MUTATIONS[mutation]
    rtl = []
    for source in RTL:
        text = source.read_text()
        if source.name == name:
            assert text.count(original) == 1, f"{original!r} is not in rtl/{name} once"
            text = text.replace(original, replacement)
        copy = tmp_path / source.name
        copy.write_text(text)
        rtl.append(copy)

    code, output = run_bench("first_decision_tb", tmp_path, rtl)
    pattern = r"^first_decision_tb: \d+ checks, (\d+) failures$"
    failed = [int(count) for count in re.findall(pattern, output, re.M)]
    assert code != 0, output
    assert failed and failed[-1] > 0, output


# RUNNER

def test_closing_line_gives_checks_and_failures():
    output = "    1  HOLD\nfirst_decision_tb: 211 checks, 3 failures\n\n"
    assert handover_result(output, "first_decision_tb") == (211, 3)
    assert reset_result("reset_unknowns = 7\n") == 7


@pytest.mark.parametrize("output", [
    "",
    "    1  HOLD          0        1       00     0      0  -\n",
    "first_decision_tb: 211 checks, 1 failures\nFATAL: 1 failed checks\n",
    "reversal_tb: 183 checks, 0 failures\n",
    "first_decision_tb: 211 checks, failures\n",
])
def test_closing_line_missing_or_garbled_fails(output):
    with pytest.raises(BenchError):
        handover_result(output, "first_decision_tb")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not installed"):
        run_bench("first_decision_tb", tmp_path)


def test_failed_build_fails(tmp_path):
    broken = tmp_path / "biome_ctrl.sv"
    broken.write_text("module biome_ctrl (\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        run_bench("first_decision_tb", tmp_path, [broken])
