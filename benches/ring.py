#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError, read_table  # noqa: E402
from measure import ring  # noqa: E402
import kit  # noqa: E402

# TIMING (s)
RAMP = 1.0e-9            # supply ramp from 0
HOLD_RELEASE = 1.5e-9    # HOLD falls here
EDGE = 20e-12            # every stimulus edge
START_STOP = 8.0e-9      # start run length
FIRST_BAND = 2.5e-9      # first band segment begins
DWELL = 2.0e-9           # one band code
SETTLE = 0.4e-9          # skipped at the start of each segment
STEP_LIMIT = 2e-12

VCTRL_LOW = 0.20
VCTRL_HIGH = 0.45
VCTRL_START = 0.325
START_CODE = 16
CODES = list(range(32))

# Stage 1 counts as held when OUTP is below and OUTN above these shares of vdd at release.
HOLD_LOW = 0.2
HOLD_HIGH = 0.8

# Rails are 180 degrees apart when the n-rail rises half a period after the p-rail.
PHASE_TOLERANCE = 0.05   # periods

STAGES = (1, 2, 3, 4)
PROBES = [f"{rail}{k}" for k in STAGES for rail in "pn"]


class BenchError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def level_pwl(levels, times, start=0.0):
    """PWL at 0 or vdd that takes levels[i] from times[i], with EDGE-long transitions."""
    points = [(start, "0")]
    state = 0
    for t, bit in zip(times, levels):
        if bit != state:
            points.append((t, "{vdd}" if state else "0"))
            points.append((t + EDGE, "{vdd}" if bit else "0"))
            state = bit
    return pwl(points)


def deck(title, env, vctrl, codes, switch_times, stop, data):
    ring_spice = ROOT / "spice" / "ring.spice"
    bits = []
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        bits.append(f"VB{bit} b{bit} 0 {level_pwl(levels, switch_times)}")
    hold = pwl([(0, 0), (RAMP, "{vdd}"), (HOLD_RELEASE, "{vdd}"), (HOLD_RELEASE + EDGE, 0)])
    probes = " ".join(f"v(xr.{name})" for name in PROBES)
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}
.include {ring_spice}

* SUPPLY RAMP AND CONTROLS
Vdd vdd 0 {pwl([(0, 0), (RAMP, "{vdd}")])}
Vhold hold 0 {hold}
Vsel sel 0 0
Vctrl vctrl 0 {vctrl}
{chr(10).join(bits)}

* REFERENCE HELD LOW THROUGH A KIT BUFFER
Vrefsrc refsrc 0 0
xrefbuf refsrc vdd 0 ref BUFx2_ASAP7_75t_R

* RING, TAPS LOADED AS IN THE LOOP
xr ref sel hold vctrl b0 b1 b2 b3 b4 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd 0 ring
Ctp1 tp1 0 {{0.5f*cscale}}
Ctn1 tn1 0 {{0.5f*cscale}}
Ctp2 tp2 0 {{0.5f*cscale}}
Ctn2 tn2 0 {{0.5f*cscale}}
Ctp3 tp3 0 {{0.5f*cscale}}
Ctn3 tn3 0 {{0.5f*cscale}}
Ctp4 tp4 0 {{0.5f*cscale}}
Ctn4 tn4 0 {{0.5f*cscale}}

* A resting BSIM-CMG circuit crawls at femtosecond steps with the default abstol of 1 pA.
.options method=trap abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {STEP_LIMIT:.6g}
wrdata {data} {probes} i(vdd)
quit
.endc
.end
"""


def spice_init(workdir):
    """Without a start-up folder from signoff, ngspice reads this one from the run folder."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so the device models can't load")
    (workdir / ".spiceinit").write_text(f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\nset num_threads=1\n")


def simulate(name, text, stop, workdir):
    deck_path = workdir / f"{name}.cir"
    data_path = workdir / f"{name}.dat"
    log_path = workdir / f"{name}.log"
    if data_path.exists():
        data_path.unlink()
    deck_path.write_text(text.replace("DATAFILE", str(data_path)))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    for failure in ("Timestep too small", "doAnalyses: ", "simulation(s) aborted"):
        if failure in log_text:
            raise BenchError(f"ngspice aborted {deck_path.name} ({failure.strip()}), see {log_path}")
    columns = ["time"] + [f"v(xr.{name})" for name in PROBES] + ["i(vdd)"]
    table = read_table(data_path, columns)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{deck_path.name} stopped at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return table


def check_start(env, workdir, vdd):
    stop = START_STOP
    text = deck("ring start from a supply ramp", env, VCTRL_START, [START_CODE], [0.0], stop, "DATAFILE")
    table = simulate("start", text, stop, workdir)
    time = table["time"]
    held = time <= HOLD_RELEASE
    p1 = table["v(xr.p1)"][held][-1]
    n1 = table["v(xr.n1)"][held][-1]
    if p1 > HOLD_LOW * vdd or n1 < HOLD_HIGH * vdd:
        raise BenchError(f"HOLD did not hold stage 1 (OUTP {p1:.3f} V, OUTN {n1:.3f} V at release)")
    print(f"start: stage 1 held at OUTP {p1:.3f} V, OUTN {n1:.3f} V")

    window = (stop - 4e-9, stop)
    for k in STAGES:
        try:
            phase, period = ring.rail_phase(time, table[f"v(xr.p{k})"], table[f"v(xr.n{k})"], vdd / 2, *window)
        except MeasureError as error:
            raise BenchError(f"stage {k}: {error}") from None
        if abs(phase - 0.5) > PHASE_TOLERANCE:
            raise BenchError(f"stage {k}: rails are {phase:.3f} of a period apart, not 0.5 +- {PHASE_TOLERANCE}, "
                             "so the ring runs in common mode")
        inputs = ("n4", "p4") if k == 1 else (f"p{k - 1}", f"n{k - 1}")
        delay = [ring.stage_delay(time, table[f"v(xr.{source})"], table[f"v(xr.{rail}{k})"], vdd / 2, *window)
                 for source, rail in zip(inputs, "pn")]
        print(f"start: stage {k} rails {phase:.3f} periods apart, period {period * 1e12:.1f} ps, "
              f"delay p {delay[0] * 1e12:.1f} ps n {delay[1] * 1e12:.1f} ps")


def sweep(env, workdir, vdd, vctrl, name):
    times = [FIRST_BAND + DWELL * i for i in range(len(CODES))]
    stop = times[-1] + DWELL
    text = deck(f"ring bands at vctrl {vctrl}", env, vctrl, CODES, times, stop, "DATAFILE")
    table = simulate(name, text, stop, workdir)
    steps = times + [stop]
    rails = [table[f"v(xr.{name})"] for name in PROBES]
    frequencies = ring.band_frequencies(table["time"], rails, vdd / 2, steps, SETTLE)
    current = supply_current(table, steps)
    return frequencies, current


def supply_current(table, steps):
    return [ring.mean_over(table["time"], -table["i(vdd)"], begin + SETTLE, end)
            for begin, end in zip(steps[:-1], steps[1:])]


def main():
    env = environment()
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "0.7"))
    spice_init(workdir)
    env["KIT_CELLS"] = str(kit.cells(workdir))

    check_start(env, workdir, vdd)
    f_low, i_low = sweep(env, workdir, vdd, VCTRL_LOW, "low")
    f_high, i_high = sweep(env, workdir, vdd, VCTRL_HIGH, "high")
    result = ring.summary(f_low, f_high)

    with open(workdir / "ring_bands.csv", "w") as table:
        table.write("band,f_low_ghz,f_high_ghz,i_low_ua,i_high_ua\n")
        for code, fl, fh, il, ih in zip(CODES, f_low, f_high, i_low, i_high):
            table.write(f"{code},{fl / 1e9:.4f},{fh / 1e9:.4f},{il * 1e6:.1f},{ih * 1e6:.1f}\n")

    pair = result["overlap_pair"]
    print(f"least overlap between bands {pair[0]} and {pair[1]}")
    print(f"fmin_ghz = {result['fmin'] / 1e9:.4f}")
    print(f"fmax_ghz = {result['fmax'] / 1e9:.4f}")
    print(f"overlap_min_pct = {result['overlap_min_pct']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, kit.KitError) as error:
        # Only the three figure lines may hold an equals sign.
        print("ring bench failed: " + str(error).replace("=", " is "))
        sys.exit(1)
