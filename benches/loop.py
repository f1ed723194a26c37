#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import balance as balance_bench  # noqa: E402
import kit  # noqa: E402
import ring as ring_bench  # noqa: E402
import session as ngspice_session  # noqa: E402
from measure import loop as loop_measure  # noqa: E402
from measure import ring as ring_measure  # noqa: E402
from measure.edges import MeasureError, crossings, read_table  # noqa: E402

# OPERATING POINT
N_DIV = 16
T_REF = 4e-9
F_TARGET = N_DIV / T_REF
VMID = 0.325
VCTRL_POINTS = (0.22, 0.26, 0.30, 0.34, 0.38, 0.42, 0.46)
PHASE_STEP = T_REF * 30 / 360       # the reference steps this much late
CYCLES = 60
FIRST_LOOK = 24                     # cycles before the run is first read for lock
LOOK_EVERY = 4                      # cycles between later reads

# RUN TIMING (s)
EDGE = 20e-12
REF_START = 1e-9                    # first rising reference edge
RST_RELEASE = 0.5e-9
SUPPLY_RAMP = 1e-9
# A run that dies of the model's Newton runaway is repeated once at the next limit.
STEP_LIMITS = (2.0e-12, 1.7e-12)
VVP = ROOT / "build" / "rtl" / "biome_ctrl.vvp"


class BenchError(RuntimeError):
    pass


class Runaway(BenchError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"


# RING AT THIS CORNER

def operating_point(env, workdir, vdd):
    """Band whose frequency at VMID is nearest the target, then the VCTRL that gives the target in it."""
    frequencies, _ = ring_bench.sweep(env, workdir, vdd, VMID, "op_bands")
    band = int(np.argmin(np.abs(np.asarray(frequencies) - F_TARGET)))

    dwell = ring_bench.DWELL
    times = [ring_bench.FIRST_BAND + dwell * i for i in range(len(VCTRL_POINTS))]
    stop = times[-1] + dwell
    points = [(0.0, VCTRL_POINTS[0])]
    for time, level in zip(times[1:], VCTRL_POINTS[1:]):
        points += [(time, points[-1][1]), (time + EDGE, level)]
    text = ring_bench.deck(f"ring band {band} over vctrl", env, pwl(points), [band], [0.0], stop, "DATAFILE")
    table = ring_bench.simulate("op_vctrl", text, stop, workdir)
    rails = [table[f"v(xr.{name})"] for name in ring_bench.PROBES]
    tuning = ring_measure.band_frequencies(table["time"], rails, vdd / 2, times + [stop], ring_bench.SETTLE)
    vctrl, kvco = target_voltage(VCTRL_POINTS, tuning, F_TARGET)
    return band, vctrl, kvco, frequencies, tuning


def target_voltage(voltages, frequencies, target):
    """VCTRL that gives target, interpolated on a tuning curve that rises with VCTRL, and the gain there."""
    voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the tuning curve does not rise with VCTRL: " + ", ".join(f"{f / 1e9:.3f}" for f in frequencies))
    if not frequencies[0] <= target <= frequencies[-1]:
        raise BenchError(f"{target / 1e9:.3f} GHz lies outside the band's {frequencies[0] / 1e9:.3f} to "
                         f"{frequencies[-1] / 1e9:.3f} GHz")
    k = int(np.searchsorted(frequencies, target)) - 1
    k = min(max(k, 0), len(voltages) - 2)
    slope = (frequencies[k + 1] - frequencies[k]) / (voltages[k + 1] - voltages[k])
    return float(voltages[k] + (target - frequencies[k]) / slope), float(slope)


# TRANSISTOR LOOP DECK

# Saved vectors by column. The supply current is saved as ngspice gives it and turned
# into the current drawn by the MDLL when the table is read.
VECTORS = {"ref": "v(ref)", "sel": "v(xdut.sel)", "inj_en": "v(inj_en)", "cp_mode": "v(cp_mode)",
           "p1": "v(xdut.xring.p1)", "n4": "v(xdut.xring.n4)", "stb": "v(xdut.stb)", "pb": "v(xdut.pb)",
           "vc1": "v(xdut.vc1)", "vctrl": "v(xdut.vctrl)", "ivdd": "i(vvdd)", "lock": "v(lock)", "g0": "v(g0)",
           "g1": "v(g1)", "ring_hold": "v(ring_hold)", "fb": "v(fb)", "refsrc": "v(refsrc)"}


def batch_control(stop, start, step_limit):
    vectors = "\n".join(f"let {name} = {vector}" for name, vector in VECTORS.items())
    return f""".control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.9g} {start:.9g} {step_limit:.6g} uic
{vectors}
wrdata DATAFILE {' '.join(VECTORS)}
quit
.endc
"""


def loop_deck(env, title, reference, band, trim, vctrl, stop, start, step_limit, batch=True):
    codes = {f"ndiv{bit}": (N_DIV >> bit) & 1 for bit in range(5)}
    codes |= {f"band{bit}": (band >> bit) & 1 for bit in range(5)}
    codes |= {f"trim{bit}": (trim >> bit) & 1 for bit in range(6)}
    ties = "\n".join(f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in codes.items())
    band_bits = " ".join(f"d_b{bit}" for bit in range(4, -1, -1))
    trim_bits = " ".join(f"d_t{bit}" for bit in range(5, -1, -1))
    band_ties = " ".join("one" if (band >> bit) & 1 else "zero" for bit in range(4, -1, -1))
    trim_ties = " ".join("one" if (trim >> bit) & 1 else "zero" for bit in range(5, -1, -1))
    controls = ["preset", "ring_hold", "inj_en", "cp_mode", "skip", "g1", "g0"]
    buffers = "\n".join(f"xbuf_{name} {name}_logic vb 0 {name} BUFx2_ASAP7_75t_R" for name in controls)
    loads = "\n".join(f"xload_{name} {name} vb 0 {name}_load INVx1_ASAP7_75t_R"
                      for name in ("fb", "early", "in_win", "vc_hi", "vc_lo"))
    control = batch_control(stop, start, step_limit) if batch else ""
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}
.include {ROOT / 'spice' / 'ring.spice'}
.include {ROOT / 'spice' / 'mdll.spice'}

* SUPPLIES
* Only the MDLL's own supply is measured. The bench's buffers have their own.
* The MDLL powers up from a ramp because its operating point does not
* converge at every trim code (varactor nodes in the strobe delay).
vvdd vdd 0 PWL(0 0 {SUPPLY_RAMP:.6g} {{vdd}})
vvb vb 0 {{vdd}}

* STATIC CODES
{ties}

* REFERENCE THROUGH A KIT BUFFER
vrefsrc refsrc 0 {reference}
xrefbuf refsrc vb 0 ref BUFx2_ASAP7_75t_R

* LOGIC IN ICARUS
* d_cosim opens the .vvp in the folder that ngspice runs in. Equal bridge
* thresholds keep x off the clock, which Verilog would count as an edge.
vrst rst_n 0 PWL(0 {{vdd}} 10p {{vdd}} 30p 0 {RST_RELEASE:.6g} 0 {RST_RELEASE + EDGE:.6g} {{vdd}})
aadc [ref rst_n vb vb in_win early vc_hi vc_lo] [d_ref d_rst d_start d_locked d_win d_early d_hi d_lo] adc
.model adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
aone one pullup
azero zero pulldown
.model pullup d_pullup
.model pulldown d_pulldown
actrl [d_ref d_rst d_start d_locked d_win d_early d_hi d_lo {band_ties} {trim_ties}]
+ [d_preset d_hold d_inj d_mode d_skip d_g1 d_g0 d_lock {band_bits} {trim_bits} d_s2 d_s1 d_s0] biome
.model biome d_cosim simulation="ivlng" sim_args=["biome_ctrl.vvp"] delay=1p
adac [d_preset d_hold d_inj d_mode d_skip d_g1 d_g0 d_lock]
+ [preset_logic ring_hold_logic inj_en_logic cp_mode_logic skip_logic g1_logic g0_logic lock] dac
.model dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=10p t_fall=10p
{buffers}

* MDLL
xdut ref ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 trim4 trim5 preset ring_hold inj_en cp_mode skip g0 g1
+ clk_p clk_n fb early in_win vc_hi vc_lo vdd 0 mdll

* LOADS
cload_p clk_p 0 50f
cload_n clk_n 0 50f
{loads}

.ic v(xdut.vctrl)={vctrl:.6g} v(xdut.vc1)={vctrl:.6g}
* The kit's BSIM-CMG has no voltage limiting, so a fast dynamic node can run
* away in Newton. Trapezoidal integration at a 2 ps limit reached the end most often.
.options method=trap abstol=1e-10
{control}.end
"""


def run_deck(name, text, stop, workdir, columns):
    deck_path, data_path, log_path = (workdir / f"{name}{suffix}" for suffix in (".cir", ".dat", ".log"))
    if data_path.exists():
        data_path.unlink()
    if not VVP.exists():
        raise BenchError(f"{VVP.relative_to(ROOT)} is missing: run make rtl first")
    link = workdir / VVP.name
    if not link.exists():
        link.symlink_to(VVP)
    deck_path.write_text(text.replace("DATAFILE", str(data_path)))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {deck_path.name} (exit {result.returncode}), see {log_path}")
    for failure in ("Unable to open", "mismatched"):
        if failure in log_text:
            raise BenchError(f"ngspice stopped on {deck_path.name} ({failure.strip()}), see {log_path}")
    table = read_table(data_path, ["time", *columns])
    table["ivdd"] = -table["ivdd"]
    end = table["time"][-1]
    for failure in ("Timestep too small", "doAnalyses: ", "simulation(s) aborted"):
        if failure in log_text:
            raise Runaway(f"{deck_path.name} stopped at {end * 1e9:.3f} ns, the time step collapsed, see {log_path}")
    if end < stop * (1 - 1e-6):
        raise Runaway(f"{deck_path.name} stopped at {end * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return table


def run_attempts(name, make_text, stop, workdir, columns, limits):
    """The deck at each step limit in turn until one attempt reaches its end. Every attempt is printed."""
    for attempt, limit in enumerate(limits, 1):
        try:
            table = run_deck(f"{name}_{attempt}", make_text(limit), stop, workdir, columns)
        except Runaway as error:
            print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit failed: {error}")
            continue
        print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit reached its end")
        return table, limit
    raise BenchError(f"every attempt of {name} stopped early ({len(limits)} step limits tried)")


COLUMNS = list(VECTORS)


def periodic_reference(count):
    points = [(0.0, 0)]
    for k in range(count):
        rise = REF_START + k * T_REF
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + T_REF / 2, "{vdd}"), (rise + T_REF / 2 + EDGE, 0)]
    return points


def first_feedback(env, workdir, vdd, band, trim, vctrl, limits):
    """Pre-run with a steady reference: the ring's release, the second FB edge after it, and the buffer's delay."""
    stop = REF_START + 10 * T_REF
    reference = pwl(periodic_reference(11))
    table, _ = run_attempts("prerun", lambda limit: loop_deck(env, "biome-pulse loop start, steady reference",
                                                              reference, band, trim, vctrl, stop, 0.0, limit),
                            stop, workdir, COLUMNS, limits)
    level = vdd / 2
    time = table["time"]
    release = crossings(time, table["ring_hold"], level, "fall")
    if not release.size:
        raise BenchError("the logic never released the ring in the pre-run")
    fb = crossings(time, table["fb"], level, "rise")
    fb = fb[fb > release[0]]
    if fb.size < 2:
        raise BenchError("fewer than two FB edges followed the ring's release in the pre-run")
    source = crossings(time, table["refsrc"], level, "rise")
    buffered = crossings(time, table["ref"], level, "rise")
    count = min(source.size, buffered.size)
    if count == 0:
        raise BenchError("the reference never rose in the pre-run")
    delay = float(np.median(buffered[:count] - source[:count]))
    falls = crossings(time, table["refsrc"], level, "fall")
    last_fall = falls[falls < release[0]]
    if not last_fall.size:
        raise BenchError("no reference falling edge precedes the ring's release")
    return float(last_fall[-1]), float(fb[1]), delay


def stepped_reference(release_edge, second_fb, buffer_delay):
    """Steady until the falling edge that releases the ring, then rising PHASE_STEP after the second FB edge."""
    points = [p for p in periodic_reference(20) if p[0] <= release_edge + EDGE]
    first = second_fb + PHASE_STEP - buffer_delay
    if first < release_edge + 2 * EDGE:
        raise BenchError("the stepped reference would rise before the edge that released the ring")
    for k in range(CYCLES + 4):
        rise = first + k * T_REF
        points += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + T_REF / 2, "{vdd}"), (rise + T_REF / 2 + EDGE, 0)]
    return pwl(points), first


def settle(name, text, workdir, limit, stop, saved, first, vdd, cycles, step_time):
    """The loop from the stepped edge, read every few cycles and ended once LOCK has held its 16 cycles."""
    run = ngspice_session.Session(name, text, workdir, limit, stop, VECTORS, saved)
    try:
        look = FIRST_LOOK
        while True:
            look = min(look, cycles)
            table = run.run_to(first + (look + 0.5) * T_REF)
            table["ivdd"] = -table["ivdd"]
            result = loop_measure.analyse_table(table, vdd, N_DIV, look, step_time)
            if result["locked"] or look == cycles:
                print(f"note: the run ended after {look} reference cycles of {cycles}")
                return table, result, look
            look += LOOK_EVERY
    finally:
        run.close()


# FIGURES

def report(result):
    """Every figure that the run shows. One that it can't show is left out, so its row has no value and fails."""
    for name in loop_measure.FIGURES:
        value = result[name]
        if value is None:
            print(f"note: the run does not show {name}")
        else:
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    for flag in result["flags"]:
        print(f"note: {flag}")
    print(f"note: count errors: {result['span_errors']} injected spans not of {N_DIV} ring cycles, "
          f"{result['sel_errors']} reference cycles in which SEL did not open exactly once")
    print(f"note: {result['decisions']} of {result['tracking_decisions']} tracking decisions judged "
          "(own injected cycle off by more than 1 ps)")
    if result["locked"]:
        print(f"note: LOCK rose for the last time at {result['lock_time'] * 1e9:.3f} ns")


def period_error(found):
    """Worst of the two codes around the sampler's sign change, at nominal devices."""
    errors = found["errors_ps"]
    print(f"error_ps = {max(abs(errors[code]) for code in found['codes']):.3f}")
    print("note: nominal devices only; the mismatch seeds are not run, so period.seeds and period.sigma_mv "
          "are not printed")


def main():
    parser = argparse.ArgumentParser(description="closed-loop bench of biome-pulse")
    parser.add_argument("mode", choices=["loop", "period"])
    parser.add_argument("--trim", type=int, help="trim code in place of the balance run, for runs by hand")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--preset", help="BAND,VCTRL in place of the ring runs, for runs by hand")
    parser.add_argument("--step", type=float, action="append", help="time step limit (s), repeated for retries")
    args = parser.parse_args()
    limits = tuple(args.step) if args.step else STEP_LIMITS

    env = environment()
    workdir = Path(env["SIGNOFF_DIR"])
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(env["SIGNOFF_VDD"])
    env["KIT_CELLS"] = str(kit.cells(workdir))

    if args.preset:
        band, vctrl = int(args.preset.split(",")[0]), float(args.preset.split(",")[1])
        print(f"note: band {band} and VCTRL {vctrl:.4f} V given by hand, not measured")
    else:
        band, vctrl, kvco, _, _ = operating_point(env, workdir, vdd)
        print(f"note: band {band}, VCTRL {vctrl:.4f} V for {F_TARGET / 1e9:.3f} GHz, KVCO {kvco / 1e9:.3f} GHz/V")
    if args.mode == "period":
        period_error(balance_bench.balance(env, workdir, vdd, band, vctrl))
        return
    if args.trim is not None:
        trim = args.trim
        print(f"note: TRIM preset to {trim} by hand, not measured")
    else:
        trim = balance_bench.balance(env, workdir, vdd, band, vctrl)["code"]
        print(f"note: TRIM preset to the balance code {trim} measured at this corner")

    release_edge, second_fb, delay = first_feedback(env, workdir, vdd, band, trim, vctrl, limits)
    reference, first = stepped_reference(release_edge, second_fb, delay)
    saved = first - T_REF / 4
    stop = first + (args.cycles + 0.5) * T_REF
    print(f"note: ring released at {release_edge * 1e9:.3f} ns, reference stepped at {first * 1e9:.3f} ns")

    step_time = first + delay
    make_text = lambda limit: loop_deck(env, "biome-pulse closed loop, reference 30 degrees late", reference, band,
                                        trim, vctrl, stop, saved, limit, batch=False)
    for attempt, limit in enumerate(limits, 1):
        try:
            table, result, ran = settle(f"loop_{attempt}", make_text(limit), workdir, limit, stop, saved, first,
                                        vdd, args.cycles, step_time)
        except ngspice_session.Runaway as error:
            print(f"note: loop attempt {attempt} at a {limit * 1e12:.1f} ps step limit failed: {error}")
            continue
        print(f"note: loop attempt {attempt} at a {limit * 1e12:.1f} ps step limit reached its end")
        break
    else:
        raise BenchError(f"every attempt of loop stopped early ({len(limits)} step limits tried)")

    # the run that reached its end, by column name, for the lock plot
    names = ["time", *VECTORS]
    (workdir / "loop.dat").unlink(missing_ok=True)
    np.savetxt(workdir / "loop.dat", np.column_stack([table[name] for name in names]), fmt="%.9e",
               header=" ".join(names), comments="")
    (workdir / "step_time.txt").write_text(f"{step_time:.12g}\n")
    (workdir / "cycles.txt").write_text(f"{ran}\n")
    report(result)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, balance_bench.BenchError, ring_bench.BenchError, ngspice_session.SessionError, MeasureError,
            kit.KitError) as error:
        print(f"loop bench failed: {error}")
        sys.exit(1)
