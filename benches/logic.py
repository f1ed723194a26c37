#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError  # noqa: E402
from measure.model import check_parameters, write_parameters  # noqa: E402

CASES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
MODEL = ROOT / "model"
MODEL_INCLUDES = ROOT / "benches" / "model"
PARAMETERS = MODEL / "params"
# Stands in for the model bench's own parameter files until it has written them
PARAMETERS_CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
TYPICAL = "tt"

# Self-checking testbenches of the logic, each ending with "NAME: N checks, M failures"
BENCHES = ("band_tb", "trim_tb", "regs_tb", "start_tb", "search_tb", "first_decision_tb", "reversal_tb",
           "reentry_tb", "trim_path_tb", "loss_tb", "supply_step_tb", "acquire_limit_tb", "pull_in_limit_tb")
RESET_BENCH = "reset_tb"

# Testbenches closing the logic's loops around the model, at the typical corner's parameters
MODEL_BENCHES = ("model_trim_tb", "model_handover_tb", "model_supply_tb", "model_band_tb", "model_limits_tb")
# and at every corner's parameters, each closing as NAME_CORNER
CORNER_BENCHES = ("model_start_tb",)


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


def model_sources(model=MODEL):
    found = sorted(Path(model).glob("*.sv"))
    if not found:
        raise BenchError(f"no model source in {model}")
    return found


def run_bench(bench, workdir, rtl=RTL, cases=CASES, package=None, name=None, model=MODEL):
    """Build one testbench with the logic in Icarus, and with the model and its parameter
    package when one is given; returns vvp's exit code and output."""
    source = Path(cases) / f"{bench}.sv"
    if not source.exists():
        raise BenchError(f"testbench {source} is missing")
    name = name or bench
    image = Path(workdir) / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-I", str(cases)]
    if package is not None:
        command += ["-I", str(MODEL_INCLUDES), str(package), *map(str, model_sources(model))]
    command += ["-s", bench, "-o", str(image), *map(str, sources(rtl)), str(source)]
    build = subprocess.run(command, capture_output=True, text=True)
    if build.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {name} (exit {build.returncode}):\n{build.stdout}{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=workdir, capture_output=True, text=True)
    (Path(workdir) / f"{name}.log").write_text(run.stdout + run.stderr)
    return run.returncode, run.stdout + run.stderr


# MODEL PARAMETERS

def parameter_files(folder=PARAMETERS, stand_in=PARAMETERS_CASE):
    """The model's parameter files, one a corner, or the stand-in while the folder holds none."""
    found = sorted(Path(folder).glob("*.json"))
    if found:
        return found
    if Path(stand_in).is_file():
        print(f"note: {folder} holds no parameter file, so the model cases run on {stand_in}")
        return [Path(stand_in)]
    raise BenchError(f"no model parameter file in {folder} and no {stand_in}")


def load_parameters(files):
    """Parameters by corner name from a list of JSON files, each checked as the model bench checks it."""
    if not files:
        raise BenchError("the list of model parameter files is empty")
    corners = {}
    for path in files:
        try:
            params = check_parameters(json.loads(Path(path).read_text()))
        except (OSError, ValueError) as error:
            raise BenchError(f"{path}: {error}") from None
        if params["corner"] in corners:
            raise BenchError(f"{path}: corner {params['corner']} is given twice")
        corners[params["corner"]] = params
    if TYPICAL not in corners:
        raise BenchError(f"no {TYPICAL} parameters among {', '.join(map(str, files))}")
    return corners


def write_packages(corners, workdir):
    packages = {}
    for corner, params in corners.items():
        try:
            packages[corner] = write_parameters(params, Path(workdir) / f"biome_params_{corner}.sv")
        except MeasureError as error:
            raise BenchError(f"parameters of {corner}: {error}") from None
    return packages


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

def tally(totals, code, output, name):
    checks, failures = result(code, output, name)
    totals["checks"] += checks
    totals["failures"] += failures
    print(f"note: {name}: {checks} checks, {failures} failures")
    for line in failed_lines(output):
        print(f"note: {name}: {line}")


def run(workdir, benches=BENCHES, rtl=RTL, cases=CASES, model_benches=MODEL_BENCHES, corner_benches=CORNER_BENCHES,
        files=None):
    totals = {"checks": 0, "failures": 0}
    for bench in benches:
        code, output = run_bench(bench, workdir, rtl, cases)
        tally(totals, code, output, bench)

    if model_benches or corner_benches:
        corners = load_parameters(parameter_files() if files is None else files)
        packages = write_packages(corners, workdir)
        for bench in model_benches:
            code, output = run_bench(bench, workdir, rtl, cases, packages[TYPICAL])
            tally(totals, code, output, bench)
        for bench in corner_benches:
            for corner, package in packages.items():
                name = f"{bench}_{corner}"
                code, output = run_bench(bench, workdir, rtl, cases, package, name)
                tally(totals, code, output, name)

    code, output = run_bench(RESET_BENCH, workdir, rtl, cases)
    totals["reset_unknowns"] = reset_result(code, output)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench: the self-checking testbenches, directed and closed around the model, and the reset test")
    parser.add_argument("--only", nargs="*", default=None, help="testbenches to run")
    parser.add_argument("--strict", action="store_true", help="exit 1 on any failed check, as a test does")
    args = parser.parse_args(argv)

    chosen = {"benches": BENCHES, "model_benches": MODEL_BENCHES, "corner_benches": CORNER_BENCHES}
    if args.only is not None:
        model_only = MODEL_BENCHES + CORNER_BENCHES
        chosen = {"benches": tuple(name for name in args.only if name not in model_only),
                  "model_benches": tuple(name for name in args.only if name in MODEL_BENCHES),
                  "corner_benches": tuple(name for name in args.only if name in CORNER_BENCHES)}
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            totals = run(Path(folder), **chosen)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                totals = run(Path(scratch), **chosen)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 1

    print(f"checks = {totals['checks']}")
    print(f"failures = {totals['failures']}")
    print(f"reset_unknowns = {totals['reset_unknowns']}")
    if args.strict and (totals["failures"] or totals["reset_unknowns"]):
        print(f"logic bench: {totals['failures']} failed checks, {totals['reset_unknowns']} unknown outputs after reset")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
