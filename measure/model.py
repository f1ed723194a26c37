import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from .edges import MeasureError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches"
MODEL_BENCHES = BENCHES / "model"
WRAPPERS = (BENCHES / "biome_ctrl_bench.sv", BENCHES / "biome_ctrl_tracking.sv")
CLOSING = "assert_failures"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

BANDS = 32
POINTS = 3
CODES = 64

# KEYS
# Scalars by key, each with the package name it takes and whether it may be signed.
SCALARS = {
    "vdd": ("VDD", False),
    "vmid": ("VMID", False),
    "supply_per_volt": ("SUPPLY_PER_VOLT", True),
    "ring_gain": ("RING_GAIN", False),
    "d_ref": ("D_REF", False),
    "d_ring": ("D_RING", False),
    "flip": ("FLIP", False),
    "decision_delay": ("DECISION_DELAY", False),
    "pb_delay": ("PB_DELAY", False),
    "pb_width": ("PB_WIDTH", False),
    "kick": ("KICK", True),
    "first_cycle": ("FIRST_CYCLE", True),
    "injection_gain": ("INJECTION_GAIN", False),
    "r2_offset": ("R2_OFFSET", True),
    "sel_lead": ("SEL_LEAD", False),
    "sel_width": ("SEL_WIDTH", False),
    "icp_acquire_up": ("ICP_ACQUIRE_UP", False),
    "icp_acquire_down": ("ICP_ACQUIRE_DOWN", False),
    "r": ("R", False),
    "c1": ("C1", False),
    "c2": ("C2", False),
    "preset_tau": ("PRESET_TAU", False),
    "bias_start": ("BIAS_START", False),
    "vc_high": ("VC_HIGH", False),
    "vc_low": ("VC_LOW", False),
}
KEYS = ("corner", *SCALARS, "vctrl_points", "band_hz", "strobe", "icp_track", "runs")
GENERATED = "generated"    # optional: the command that wrote a committed parameter file


class ModelError(RuntimeError):
    pass


# PARAMETERS

def _number(value, where, signed=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{where} is {value!r}, not a finite number")
    if not signed and value < 0:
        raise MeasureError(f"{where} is {value!r}, below zero")
    return float(value)


def _numbers(value, count, where, signed=True):
    if not isinstance(value, (list, tuple)) or len(value) != count:
        raise MeasureError(f"{where} must be a list of {count} numbers")
    return [_number(item, f"{where}[{index}]", signed) for index, item in enumerate(value)]


def check_parameters(params):
    """Raises MeasureError on a missing, extra or garbled key of the model's params dict."""
    if not isinstance(params, dict):
        raise MeasureError("the model's parameters must be a dict")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    extra = [key for key in params if key not in KEYS and key != GENERATED]
    if extra:
        raise MeasureError(f"unknown model parameters: {', '.join(map(str, extra))}")

    if not isinstance(params["corner"], str) or not params["corner"].isidentifier():
        raise MeasureError(f"corner is {params['corner']!r}, not a corner name")
    if GENERATED in params and (not isinstance(params[GENERATED], str) or not params[GENERATED].strip()):
        raise MeasureError(f"{GENERATED} is {params[GENERATED]!r}, not the command that wrote the file")
    for key, (_, signed) in SCALARS.items():
        _number(params[key], key, signed)
    points = _numbers(params["vctrl_points"], POINTS, "vctrl_points", signed=False)
    if points[1] != params["vmid"]:
        raise MeasureError(f"vctrl_points[1] is {points[1]}, not vmid ({params['vmid']})")
    bands = params["band_hz"]
    if not isinstance(bands, (list, tuple)) or len(bands) != BANDS:
        raise MeasureError(f"band_hz must hold {BANDS} bands")
    for code, band in enumerate(bands):
        _numbers(band, POINTS, f"band_hz[{code}]", signed=False)
    _numbers(params["strobe"], CODES, "strobe", signed=False)

    track = params["icp_track"]
    if not isinstance(track, dict) or sorted(track) != ["high", "low"]:
        raise MeasureError("icp_track must be {'high': [push, pull], 'low': [push, pull]}")
    for gain in ("high", "low"):
        _numbers(track[gain], 2, f"icp_track[{gain}]", signed=False)

    runs = params["runs"]
    if not isinstance(runs, dict):
        raise MeasureError("runs must be a dict of run names by key")
    for key in KEYS:
        if key in ("corner", "runs"):
            continue
        if not isinstance(runs.get(key), str) or not runs[key].strip() or "\n" in runs[key]:
            raise MeasureError(f"runs[{key!r}] must name the run that measured {key}")
    return params


def _literal(value):
    return f"{float(value):.12g}"


def write_parameters(params, path):
    """Writes the SystemVerilog package biome_params from the params dict."""
    check_parameters(params)
    runs = params["runs"]
    lines = ["// Model parameters of one corner, written from the block runs named beside each.", "",
             "`timescale 1ps/1fs", "",
             "package biome_params;", "",
             f'  localparam string CORNER = "{params["corner"]}";', ""]
    for key, (name, _) in SCALARS.items():
        lines.append(f"  localparam real {name} = {_literal(params[key])};  // {runs[key]}")
    for gain in ("high", "low"):
        for index, way in enumerate(("push", "pull")):
            value = params["icp_track"][gain][index]
            lines.append(f"  localparam real ICP_TRACK_{gain.upper()}_{way.upper()} = {_literal(value)};  "
                         f"// {runs['icp_track']}")

    lines += ["", f"  // {runs['vctrl_points']}", "  function automatic real vctrl_point(input int point);",
              "    case (point)"]
    lines += [f"      {index}: return {_literal(value)};" for index, value in enumerate(params["vctrl_points"])]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction", ""]

    lines += [f"  // {runs['band_hz']}", "  function automatic real band_hz(input int code, input int point);",
              "    case (code * 3 + point)"]
    for code, band in enumerate(params["band_hz"]):
        lines += [f"      {code * POINTS + index}: return {_literal(value)};" for index, value in enumerate(band)]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction", ""]

    lines += [f"  // {runs['strobe']}", "  function automatic real strobe(input int code);", "    case (code)"]
    lines += [f"      {code}: return {_literal(value)};" for code, value in enumerate(params["strobe"])]
    lines += ["      default: return 0.0;", "    endcase", "  endfunction", "", "endpackage", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# BUILD AND RUN

def sources(top):
    bench = MODEL_BENCHES / f"{top}.sv"
    if not bench.is_file():
        raise ModelError(f"no model testbench {bench.relative_to(ROOT)}")
    found = sorted(MODEL.glob("*.sv")) + sorted(RTL.glob("*.sv"))
    if not found:
        raise ModelError("no model or logic source found")
    return [*found, *WRAPPERS, bench]


def build(top, params_file, workdir, defines={}):
    """Compiles a model testbench with the logic and the parameter package, and returns the image."""
    params_file = Path(params_file)
    if not params_file.is_file():
        raise ModelError(f"{params_file}: no parameter package, so the model cannot be built")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL_BENCHES), "-s", top, "-o", str(image)]
    command += [f"-D{name}={value}" for name, value in defines.items()]
    command += [str(params_file), *map(str, sources(top))]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"building {top} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return image


def parse_output(text, figures=()):
    """Figures of a model run's "name = value" lines; the closing assert line must end it."""
    found, asserts = {}, []
    for line in text.splitlines():
        if line.startswith("ASSERT "):
            asserts.append(line)
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            found[name] = value
    closing = [line for line in text.splitlines() if line.strip()]
    if not closing or not FIGURE.match(closing[-1]) or FIGURE.match(closing[-1]).group(1) != CLOSING:
        raise ModelError(f"the run's output does not end with its '{CLOSING} = N' line")
    failures = found[CLOSING]
    if not isinstance(failures, float) or failures != int(failures) or failures < 0:
        raise ModelError(f"{CLOSING} is {failures!r}, not a count")
    found[CLOSING] = int(failures)
    missing = [name for name in figures if name not in found]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")
    found["asserts"] = asserts
    return found


def run(image, workdir, plusargs={}, figures=()):
    """Runs a built testbench in vvp and returns its figures, failing on an exit, a missing figure
    or a missing closing line."""
    command = ["vvp", "-n", str(image)] + [f"+{name}={value}" for name, value in plusargs.items()]
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"{Path(image).name} exited with {done.returncode}:\n{output[-3000:]}")
    found = parse_output(done.stdout, figures)
    found["output"] = output
    return found


# SPUR

def spur_dbc(edge_times, f_ref, f_out=None):
    """The reference spur in dBc from the output's rising edge times.

    The time error is each edge's distance from the straight line fitted through them, and its
    component at f_ref is a phase modulation whose two sidebands each carry half of it. A sawtooth
    time error with peak-to-peak e gives about 20*log10(f_out*e).
    """
    times = np.asarray(edge_times, dtype=float)
    if times.ndim != 1 or times.size < 4:
        raise MeasureError("the spur needs a list of four or more edge times")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise MeasureError("edge times must be finite and rising")
    if not (isinstance(f_ref, (int, float)) and math.isfinite(f_ref) and f_ref > 0):
        raise MeasureError(f"f_ref is {f_ref!r}, not a frequency")
    index = np.arange(times.size)
    period, start = np.polyfit(index, times, 1)
    if f_out is None:
        f_out = 1.0 / period
    if not (isinstance(f_out, (int, float)) and math.isfinite(f_out) and f_out > 0):
        raise MeasureError(f"f_out is {f_out!r}, not a frequency")
    ratio = f_out / f_ref
    cycle = int(round(ratio))
    if cycle < 2 or abs(ratio - cycle) > 0.01 * cycle or abs(period * f_out - 1) > 0.01:
        raise MeasureError(f"the edges run at {1 / period / 1e9:.4f} GHz, not {f_out / 1e9:.4f} GHz at "
                           f"a whole multiple of {f_ref / 1e6:.3f} MHz")
    periods = times.size // cycle
    if periods < 2:
        raise MeasureError(f"{times.size} edges hold fewer than two reference periods")
    times = times[:periods * cycle]
    index = index[:periods * cycle]
    period, start = np.polyfit(index, times, 1)
    error = times - (start + period * index)
    amplitude = 2.0 / error.size * np.abs(np.sum(error * np.exp(-2j * np.pi * index / cycle)))
    if amplitude == 0:
        return float("-inf")
    return float(20 * np.log10(np.pi * f_out * amplitude))


# READERS

def read_edges(path):
    """Rising edge times (s), one a line, from lock_tb's file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, so the lock run wrote no edges") from None
    times = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            value = float(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not an edge time: {line!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not an edge time: {line!r}")
        times.append(value)
    if len(times) < 4:
        raise MeasureError(f"{path}: {len(times)} edges")
    return np.asarray(times)


def read_step(path, least=8):
    """REF's lag behind the ring's edge (s) and VCTRL (V) at each reference edge of step_tb's file,
    lines "cycle lag_s vctrl_v" from the stepped edge on."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file, so the step run wrote no track") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            cycle, lag, vctrl = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not 'cycle lag vctrl': {line!r}") from None
        if not (math.isfinite(lag) and math.isfinite(vctrl)):
            raise MeasureError(f"{path}:{number}: not 'cycle lag vctrl': {line!r}")
        if cycle != len(rows):
            raise MeasureError(f"{path}:{number}: cycle {cycle} where {len(rows)} was due")
        rows.append((lag, vctrl))
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} reference edges, fewer than {least}")
    table = np.asarray(rows)
    return table[:, 0], table[:, 1]


# COMMITTED COPY

def commit_copy(source, target, generator):
    """Writes a bench run's parameters to a committed file that names its generator."""
    try:
        params = json.loads(Path(source).read_text())
    except FileNotFoundError:
        raise MeasureError(f"{source}: no such file, so the model bench wrote no parameters") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source}: not JSON ({error})") from None
    params = {GENERATED: generator, **{key: value for key, value in params.items() if key != GENERATED}}
    check_parameters(params)
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(params, indent=1) + "\n")
    return target


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m measure.model RUN_PARAMS.json COMMITTED.json GENERATOR")
    try:
        print(f"wrote {commit_copy(*sys.argv[1:])}")
    except MeasureError as error:
        sys.exit(f"model parameters: {error}")
