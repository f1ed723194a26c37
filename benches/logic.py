#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"

# Self-checking testbenches of the logic, each ending with "NAME: N checks, M failures"
BENCHES = ("band_tb", "trim_tb", "regs_tb", "start_tb", "search_tb", "first_decision_tb", "reversal_tb",
           "reentry_tb", "trim_path_tb", "loss_tb", "supply_step_tb", "acquire_limit_tb", "pull_in_limit_tb")
RESET_BENCH = "reset_tb"


class BenchError(RuntimeError):
    pass


# BUILD AND RUN

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not installed")
    return path


def sources(rtl=RTL):
    found = sorted(Path(rtl).glob("*.sv"))
    if not found:
        raise BenchError(f"no logic source in {rtl}")
    return found


def run_bench(bench, workdir, rtl=RTL, cases=CASES):
    """Build one testbench with the logic in Icarus; returns vvp's exit code and output."""
    source = Path(cases) / f"{bench}.sv"
    if not source.exists():
        raise BenchError(f"testbench {source} is missing")
    image = Path(workdir) / f"{bench}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-I", str(cases), "-s", bench, "-o", str(image),
         *map(str, sources(rtl)), str(source)],
        capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {bench} (exit {build.returncode}):\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{bench}.log").write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


# RESULTS

def closing(output, bench):
    """Checks and failures from a testbench's closing line.

    A passing bench must end on its closing line and exit 0. A failing one prints the line
    and then stops with $fatal, so its exit code is not 0.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    pattern = re.compile(rf"{re.escape(bench)}: (\d+) checks, (\d+) failures")
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{bench} printed {len(found)} closing lines, last line {lines[-1] if lines else None!r}")
    checks, failures = (int(group) for group in found[0].groups())
    return checks, failures, lines.index(found[0].group(0)) == len(lines) - 1


def result(code, output, bench):
    checks, failures, last = closing(output, bench)
    if checks == 0:
        raise BenchError(f"{bench} evaluated no check")
    if failures == 0 and (code != 0 or not last):
        raise BenchError(f"{bench} reported no failure but did not end cleanly (exit {code})")
    if failures > 0 and code == 0:
        raise BenchError(f"{bench} reported {failures} failures but exited 0")
    return checks, failures


def reset_result(code, output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    pattern = re.compile(r"reset_unknowns = (\d+)")
    found = [(index, int(match.group(1))) for index, match in enumerate(map(pattern.fullmatch, lines)) if match]
    if len(found) != 1:
        raise BenchError(f"{RESET_BENCH} printed {len(found)} reset_unknowns lines")
    index, unknowns = found[0]
    if unknowns == 0 and (code != 0 or index != len(lines) - 1):
        raise BenchError(f"{RESET_BENCH} found no unknown output but did not end cleanly (exit {code})")
    if unknowns > 0 and code == 0:
        raise BenchError(f"{RESET_BENCH} found {unknowns} unknown output bits but exited 0")
    return unknowns


def failed_lines(output, limit=20):
    return [line for line in output.splitlines() if line.startswith("FAIL")][:limit]


# BENCH

def run(workdir, benches=BENCHES, rtl=RTL, cases=CASES):
    totals = {"checks": 0, "failures": 0}
    for bench in benches:
        code, output = run_bench(bench, workdir, rtl, cases)
        checks, failures = result(code, output, bench)
        totals["checks"] += checks
        totals["failures"] += failures
        print(f"note: {bench}: {checks} checks, {failures} failures")
        for line in failed_lines(output):
            print(f"note: {bench}: {line}")

    code, output = run_bench(RESET_BENCH, workdir, rtl, cases)
    totals["reset_unknowns"] = reset_result(code, output)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: the self-checking testbenches and the reset test")
    parser.add_argument("--only", nargs="*", default=None, help="testbenches to run")
    args = parser.parse_args(argv)

    benches = BENCHES if args.only is None else tuple(args.only)
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            totals = run(Path(folder), benches)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                totals = run(Path(scratch), benches)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
