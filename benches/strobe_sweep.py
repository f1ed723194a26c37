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

import spicebench  # noqa: E402
from spicebench import BenchError, Runaway, pwl  # noqa: E402
from measure import blocks  # noqa: E402
from measure.edges import MeasureError, crossings, read_table  # noqa: E402

EDGE = 20e-12
RAMP = 1.0e-9

# STROBE SWEEP TIMING (s)
# Each code has a slot of its own: the trim bits change with REF low, and REF rises TRIM_SETTLE later,
# inside a select window opened by TC and the stage-1 tap. The other offsets are from REF's source rise.
FIRST_SLOT = 2.0e-9
TRIM_SETTLE = 0.5e-9
REF_HIGH = 0.45e-9
SLOT = 1.0e-9
DATA_TURN = -0.4e-9      # sampler taps swap, so that EARLY changes at every strobe
TC_SPAN = (-0.3e-9, 0.4e-9)
PH_SPAN = (-60e-12, 60e-12)
PH2_SPAN = (40e-12, 100e-12)
CLOSE_SPAN = (80e-12, 200e-12)
SWEEP_LIMITS = (3e-12, 2e-12, 1.4e-12)
SWEEP_COLUMNS = ("v(ref)", "v(stb)", "v(pb)", "v(sel)", "v(in_win)", "v(early)")

# BIAS RUNS
TOLERANCE = 0.01         # share of VMID
START_STOP = 100e-9
START_LIMITS = (20e-12, 10e-12)
PRESET_RISE = 1.0e-9
PRESET_STOP = 800e-9
PRESET_OFFSET = 0.1
PRESET_LIMITS = (1e-9, 0.2e-9)

CWIRE_NETS = ("stb", "pb", "done", "early", "sel", "tc", "ph", "ph2", "close", "tp4", "tn4")


# BATCH RUNS

def simulate(name, text, stop, workdir, columns):
    """name.cir in workdir through ngspice -b, its table from time to stop and the CPU seconds it used.

    The loop bench runs this beside other benches in threads of one process, so the CPU time
    comes from this ngspice alone rather than from the process's children.
    """
    workdir = Path(workdir)
    deck, data, log = (workdir / f"{name}{suffix}" for suffix in (".cir", ".dat", ".log"))
    data.unlink(missing_ok=True)
    deck.write_text(text.replace("DATAFILE", str(data)))
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=workdir, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    found = spicebench.failures(log.read_text(errors="replace"), process.returncode)

    if any(stopped for _, stopped in found):
        error = Runaway(f"{deck.name} stopped early ({', '.join(message for message, _ in found)}), see {log}")
        error.cpu = cpu
        raise error
    if found:
        raise BenchError(f"ngspice failed on {deck.name} ({', '.join(message for message, _ in found)}), see {log}")
    table = read_table(data, ["time", *columns])
    if table["time"][-1] < stop * (1 - 1e-6):
        error = Runaway(f"{deck.name} stopped at {table['time'][-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns, see {log}")
        error.cpu = cpu
        raise error
    return table, cpu


def attempts(name, limits, run):
    """run(limit, attempt_name) at each step limit until one reaches its end, with the CPU of every attempt."""
    spent = 0.0
    for attempt, limit in enumerate(limits, 1):
        try:
            table, cpu = run(limit, f"{name}_{attempt}")
        except Runaway as error:
            print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit failed: {error}")
            spent += getattr(error, "cpu", 0.0)
            continue
        spent += cpu
        print(f"note: {name} attempt {attempt} at a {limit * 1e12:.1f} ps step limit reached its end")
        return table, spent
    raise BenchError(f"every attempt of {name} stopped early ({len(limits)} step limits tried)")


def control(stop, limit, columns, uic=True):
    return f""".control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.9g} 0 {limit:.6g}{' uic' if uic else ''}
wrdata DATAFILE {' '.join(columns)}
quit
.endc
.end
"""


# STROBE SWEEP DECK

def rises():
    return [FIRST_SLOT + TRIM_SETTLE + code * SLOT for code in range(blocks.CODES)]


def pulses(span, vdd):
    """Pulses from low at the offsets of span around every code's reference rise."""
    points = [(0.0, 0.0)]
    for rise in rises():
        start, end = rise + span[0], rise + span[1]
        points += [(start, 0.0), (start + EDGE, vdd), (end, vdd), (end + EDGE, 0.0)]
    return pwl(points)


def trim_sources(vdd):
    lines = []
    for bit in range(6):
        points = [(0.0, 0.0)]
        for code, rise in enumerate(rises()[1:], 1):
            old, new = ((code - 1) >> bit) & 1, (code >> bit) & 1
            if old != new:
                change = rise - TRIM_SETTLE
                points += [(change, old * vdd), (change + EDGE, new * vdd)]
        lines.append(f"Vtrim{bit} trim{bit} 0 {pwl(points)}")
    return "\n".join(lines)


def data_sources(vdd):
    """Stage-4 taps for the sampler and stage 1, swapped before every code's strobe."""
    points = [(0.0, 0.0)]
    for code, rise in enumerate(rises()):
        old, new = code % 2, 1 - code % 2
        turn = rise + DATA_TURN
        points += [(turn, old * vdd), (turn + EDGE, new * vdd)]
    inverse = [(time, vdd - value) for time, value in points]
    return f"Vtp4src tp4_src 0 {pwl(points)}\nVtn4src tn4_src 0 {pwl(inverse)}"


def sweep_deck(env, vdd, limit):
    stop = rises()[-1] + blocks.REF_WINDOW + blocks.STB_WINDOW + blocks.PB_WINDOW + blocks.PB_LONGEST + EDGE
    reference = [(0.0, 0.0)]
    for rise in rises():
        reference += [(rise, 0.0), (rise + EDGE, vdd), (rise + REF_HIGH, vdd), (rise + REF_HIGH + EDGE, 0.0)]
    wires = "\n".join(f"Cw_{net} {net} 0 {{cwire}}" for net in CWIRE_NETS)
    text = f"""biome-pulse window generator strobe against the trim code
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}

* SUPPLIES
* The window generator has no operating point at some trim codes, so it powers up from a ramp.
Vdd vdd 0 {pwl([(0, 0), (RAMP, "{vdd}")])}
Vvb vb 0 {{vdd}}
Vctrl vctrl 0 {{vdd/2}}

* TRIM, STEPPED WITH REF LOW
{trim_sources(vdd)}

* REFERENCE, CONTROLS AND RING TAPS THROUGH KIT BUFFERS
Vrefsrc refsrc 0 {pwl(reference)}
xbuf_ref refsrc vb 0 ref BUFx2_ASAP7_75t_R
Vinjsrc inj_src 0 {{vdd}}
xbuf_inj inj_src vb 0 inj_en BUFx2_ASAP7_75t_R
Vskipsrc skip_src 0 0
xbuf_skip skip_src vb 0 skip BUFx2_ASAP7_75t_R
Vtcsrc tc_src 0 {pulses(TC_SPAN, vdd)}
xbuf_tc tc_src vb 0 tc BUFx2_ASAP7_75t_R
Vphsrc ph_src 0 {pulses(PH_SPAN, vdd)}
xbuf_ph ph_src vb 0 ph BUFx2_ASAP7_75t_R
Vph2src ph2_src 0 {pulses(PH2_SPAN, vdd)}
xbuf_ph2 ph2_src vb 0 ph2 BUFx2_ASAP7_75t_R
Vclosesrc close_src 0 {pulses(CLOSE_SPAN, vdd)}
xbuf_close close_src vb 0 close BUFx2_ASAP7_75t_R
{data_sources(vdd)}
xbuf_tp4 tp4_src vb 0 tp4 BUFx2_ASAP7_75t_R
xbuf_tn4 tn4_src vb 0 tn4 BUFx2_ASAP7_75t_R

* WINDOW GENERATOR AND SAMPLER
xwin tc ph ph2 close ref inj_en skip trim0 trim1 trim2 trim3 trim4 trim5 done sel in_win stb pb vdd 0 window_gen
xsamp stb tp4 tn4 early done vdd 0 sampler

* LOADS OF THE BLOCKS LEFT OUT
* Stage 1's mux takes REF and SEL, and puts REF's load on its own dummy while SEL is low. Its
* outputs carry only wire load, the band bits are low and VCTRL sets only its footer.
x1 tn4 tp4 ref sel 0 tc p1 n1 tap1 tan1 vctrl 0 0 0 0 0 vdd 0 inject_stage
Cp1 p1 0 {{cwire}}
Cn1 n1 0 {{cwire}}
Ctap1 tap1 0 {{cwire}}
Ctan1 tan1 0 {{cwire}}
Npb_p pb_load pb vdd vdd pmos_lvt l=20n nfin=2
Npb_n pb_load pb 0 0 nmos_lvt l=20n nfin=2
Near_p early_load early vdd vdd pmos_lvt l=20n nfin=1
Near_n early_load early 0 0 nmos_lvt l=20n nfin=1
Cpb_load pb_load 0 {{cwire}}
Cear_load early_load 0 {{cwire}}
xlogic_early early vb 0 early_logic INVx1_ASAP7_75t_R
xlogic_in_win in_win vb 0 in_win_logic INVx1_ASAP7_75t_R

* WIRE LOAD OF THE NETS BETWEEN BLOCKS
{wires}

* A resting BSIM-CMG circuit crawls at femtosecond steps with the default abstol of 1 pA.
.options method=trap abstol=1e-10
{control(stop, limit, SWEEP_COLUMNS)}"""
    return text, stop


# STROBE TABLE

def strobe_table(env, workdir, vdd):
    """Strobe delay after the buffered REF at every trim code, and PB's delay after STB and its width, in s.

    The table is returned as measured. Codes where the strobe does not grow are printed, and the
    model's own checks judge them.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spicebench.spice_init(workdir)
    if "KIT_CELLS" not in env:
        env = dict(env, KIT_CELLS=str(spicebench.kit_cells(workdir)))

    def run(limit, name):
        text, stop = sweep_deck(env, vdd, limit)
        return simulate(name, text, stop, workdir, SWEEP_COLUMNS)

    table, cpu = attempts("strobe_sweep", SWEEP_LIMITS, run)
    found = blocks.trim_sweep(table, vdd, rises())
    references = crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
    buffered = [blocks.first_after(references, rise, blocks.REF_WINDOW, f"reference rise at code {code}")
                for code, rise in enumerate(rises())]
    closed = blocks.closed_at(table, "v(sel)", vdd, buffered)
    if closed:
        raise BenchError("REF rose with SEL low at codes " + ", ".join(map(str, closed))
                         + ", so the sweep does not hold the loop's condition")
    outside = blocks.closed_at(table, "v(in_win)", vdd, [rise + REF_HIGH for rise in rises()])
    if outside:
        raise BenchError("IN_WIN did not show the window at codes " + ", ".join(map(str, outside)))

    strobe = found["strobe"]
    steps = np.diff(strobe)
    print(f"note: strobe sweep, window generator and sampler with stage 1's mux as REF's load, one REF pulse "
          f"inside an open select window at each of the {blocks.CODES} codes, INJ_EN high, trim stepped "
          f"{TRIM_SETTLE * 1e9:.1f} ns before each pulse")
    print(f"note: strobe {strobe[0] * 1e12:.2f} ps after REF at code 0, {strobe[-1] * 1e12:.2f} ps at code 63, "
          f"range {(strobe[-1] - strobe[0]) * 1e12:.2f} ps, steps {steps.min() * 1e12:.3f} to "
          f"{steps.max() * 1e12:.3f} ps")
    print(f"note: PB {found['pb_delay'] * 1e12:.2f} ps after STB ({min(found['pb_delays']) * 1e12:.2f} to "
          f"{max(found['pb_delays']) * 1e12:.2f} ps over the codes), {found['pb_width'] * 1e12:.2f} ps wide "
          f"({min(found['pb_widths']) * 1e12:.2f} to {max(found['pb_widths']) * 1e12:.2f} ps)")
    if found["falling"]:
        print("note: the strobe does not grow at codes " + ", ".join(
            f"{code} ({strobe[code - 1] * 1e12:.3f} to {strobe[code] * 1e12:.3f} ps)" for code in found["falling"]))
    print(f"note: strobe sweep used {cpu:.1f} CPU-s of ngspice")
    return {"strobe": strobe, "pb_delay": found["pb_delay"], "pb_width": found["pb_width"], "cpu_s": cpu}


# BIAS DECKS

def pump_deck(env, title, supply, preset, ic=""):
    """The bias with the charge pump and loop filter that load it, the pump idle in acquisition."""
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}

Vdd vdd 0 {supply}
Vpreset preset 0 {preset}
xbias ibn vmid vth_hi vth_lo vdd 0 bias
xcp 0 vdd 0 vdd 0 0 0 0 0 preset ibn vmid vth_hi vth_lo vctrl vc1 vc_hi vc_lo vdd 0 charge_pump
xf vctrl vc1 0 loop_filter
Cw_hi vc_hi 0 {{cwire}}
Cw_lo vc_lo 0 {{cwire}}
Cw_vctrl vctrl 0 {{cwire}}
{ic}
.options method=trap abstol=1e-10
"""


def bias_start(env, workdir, vdd, vmid):
    # PRESET stays low, so C1 does not load VMID. The preset's own decay is the second run.
    def run(limit, name):
        text = pump_deck(env, "biome-pulse bias start from a supply ramp", pwl([(0, 0), (RAMP, "{vdd}")]), 0)
        return simulate(name, text + control(START_STOP, limit, ("v(vmid)",)), START_STOP, workdir, ("v(vmid)",))

    table, cpu = attempts("bias_start", START_LIMITS, run)
    start = blocks.settle_time(table["time"], table["v(vmid)"], vmid, TOLERANCE * vmid)
    print(f"note: bias start, bias with the pump and filter from a {RAMP * 1e9:.1f} ns supply ramp, PRESET low: "
          f"VMID within {TOLERANCE:.0%} of {vmid:.4f} V from {start * 1e9:.3f} ns after the ramp's start")
    return start, cpu


def preset_decay(env, workdir, vdd, vmid, offset):
    """VCTRL and C1 from offset away from VMID, with PRESET rising at PRESET_RISE."""
    begin = vmid + offset
    ic = f".ic v(vctrl)={begin:.6g} v(vc1)={begin:.6g}"
    preset = pwl([(0, 0), (PRESET_RISE, 0), (PRESET_RISE + EDGE, "{vdd}")])
    columns = ("v(vctrl)", "v(vc1)", "v(vmid)")
    label = "above" if offset > 0 else "below"

    def run(limit, name):
        text = pump_deck(env, f"biome-pulse preset from {label} VMID", "{vdd}", preset, ic)
        return simulate(name, text + control(PRESET_STOP, limit, columns, uic=False), PRESET_STOP, workdir, columns)

    table, cpu = attempts(f"preset_{label}", PRESET_LIMITS, run)
    # Both nodes decay to this run's own VMID, which sits up to 0.3 mV from the bias alone's at tt.
    final = float(table["v(vmid)"][-1])
    if abs(final - vmid) > TOLERANCE * vmid:
        raise BenchError(f"VMID ended at {final:.4f} V in the preset run, not near {vmid:.4f} V")
    runs = {f"{node} from {label}": (table["time"], table[column], final)
            for node, column in (("VCTRL", "v(vctrl)"), ("C1", "v(vc1)"))}
    fitted = {name: blocks.decay_time(time, value, final, PRESET_RISE) for name, (time, value, final) in runs.items()}
    print(f"note: preset from {begin:.4f} V ({label} VMID), PRESET rising at {PRESET_RISE * 1e9:.1f} ns: "
          + ", ".join(f"{name.split()[0]} {tau * 1e9:.2f} ns" for name, tau in fitted.items())
          + f", toward VMID at {final:.4f} V")
    return runs, cpu


def bias_settle(env, workdir, vdd, vmid):
    """VMID's settling time from a supply ramp, and the time constant of PRESET's pull on VCTRL and C1, in s.

    The preset runs start 0.1 V above and below VMID, and the slowest of the four decays is kept.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spicebench.spice_init(workdir)
    start, cpu = bias_start(env, workdir, vdd, vmid)
    runs = {}
    for offset in (PRESET_OFFSET, -PRESET_OFFSET):
        found, spent = preset_decay(env, workdir, vdd, vmid, offset)
        runs |= found
        cpu += spent
    name, tau = blocks.slowest_decay(runs, PRESET_RISE)
    print(f"note: preset time constant {tau * 1e9:.2f} ns, {name} VMID the slowest of the four decays, "
          f"and the bias runs used {cpu:.1f} CPU-s of ngspice")
    return {"bias_start": start, "preset_tau": tau, "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description="strobe against the trim code, and the bias's start and preset")
    parser.add_argument("part", choices=["strobe", "bias"])
    args = parser.parse_args()
    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    vdd = spicebench.vdd(env)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))
    if args.part == "strobe":
        strobe_table(env, workdir, vdd)
    else:
        bias_settle(env, workdir, vdd, spicebench.corner_vmid(env, workdir))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"strobe sweep failed: {error}")
        sys.exit(1)
