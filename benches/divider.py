#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring as ring_bench  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, level_pwl, pwl  # noqa: E402
from measure import divider as count  # noqa: E402
from measure import ring as ring_measure  # noqa: E402
from measure.edges import MeasureError  # noqa: E402

# DIVISION RATIOS
RATIOS = (18, 17, 16, 11, 10)    # falling, so the power-up count runs out at the fastest clock
F_REF = 250e6
SPANS = 2                         # least whole spans at each ratio's own frequency
# Clock edges up to the first FB edge: 32 power-up states, one more from state 1 with TC low,
# and the edge that FB follows.
FIRST_LIMIT = 34
FREQUENCY_TOLERANCE = 0.03        # reached against aimed clock

# RING RUN
GAIN_BAND = 4
GAIN_VOLTS = (0.25, 0.30, 0.35, 0.40)
DWELL = 0.8e-9                    # a whole period on every rail down to 2.3 GHz, between rises or falls
SETTLE = 0.13e-9

# COUNT RUN (s)
GUARD = 0.3e-9                    # a span starting this close to a switch may count either ratio
MARGIN = 0.1e-9
SLACK = 1.02                      # on every span length, for a clock slower than the ring run's
# The divider's inner edges take about 7 ps at ff_cold, and a 3 ps limit lost convergence on them.
STEP_LIMIT = 2e-12

# Each output and each tap with a block on it in the loop carries the ring bench's stand-in load.
LOADED = ["tn1", "tp2", "tn2", "tp4", "tn4", "tc", "fb"]
WIRED = [f"t{rail}{k}" for k in (1, 2, 3, 4) for rail in "pn"] + ["tc"]

COLUMNS = ["v(tn3)", "v(fb)"]


# RING AT THIS CORNER

def choose(env, workdir, vdd, vmid):
    """Band and VCTRL for each ratio's clock: every band at the corner's VMID, then the gain curve of one band."""
    if any(abs(vmid - volts) < 1e-3 for volts in GAIN_VOLTS):
        raise BenchError(f"VMID ({vmid:.4f} V) lies on a point of the gain curve")
    segments = [(band, vmid) for band in ring_bench.CODES] + [(GAIN_BAND, volts) for volts in GAIN_VOLTS]
    times = [ring_bench.FIRST_BAND + DWELL * k for k in range(len(segments))]
    stop = times[-1] + DWELL
    points = [(0.0, vmid)]
    for time, (_, volts) in zip(times[1:], segments[1:]):
        points += [(time, points[-1][1]), (time + ring_bench.EDGE, volts)]
    text = ring_bench.deck("ring bands at VMID and one band over VCTRL", env, pwl(points),
                           [band for band, _ in segments], times, stop, "DATAFILE", ring_bench.SWEEP_STEP_LIMIT)
    table = spicebench.simulate("bands", text, stop, workdir, ring_bench.COLUMNS)

    # Inverted rails add the periods between falling edges.
    rails = [table[f"v(xr.{name})"] for name in ring_bench.PROBES]
    rails += [vdd - rail for rail in rails]
    measured = []
    for begin, end in zip(times, times[1:] + [stop]):
        try:
            measured.append(ring_measure.frequency(table["time"], rails, vdd / 2, begin + SETTLE, end))
        except MeasureError:
            measured.append(np.nan)
    bands = np.array(measured[:len(ring_bench.CODES)])
    gain_points = np.array(measured[len(ring_bench.CODES):])

    # A band too slow to measure is fine only above every band that ran.
    slow = np.flatnonzero(~np.isfinite(bands))
    if slow.size and np.any(np.isfinite(bands[slow[0]:])):
        raise BenchError(f"band {slow[0]} did not run at VMID, though slower bands did")
    if not np.isfinite(bands[GAIN_BAND]) or not np.all(np.isfinite(gain_points)):
        raise BenchError(f"band {GAIN_BAND} did not run at every VCTRL point")
    if slow.size:
        print(f"note: bands {slow[0]} to {len(bands) - 1} ran too slowly at VMID to be measured")

    volts = sorted(GAIN_VOLTS + (vmid,))
    gains = [1.0 if v == vmid else gain_points[GAIN_VOLTS.index(v)] / bands[GAIN_BAND] for v in volts]
    chosen = {}
    for n in RATIOS:
        band, vctrl = count.settings(bands, volts, gains, n * F_REF, vmid)
        chosen[n] = (band, vctrl, bands[band] * np.interp(vctrl, volts, gains))
    return chosen


# COUNT RUN

def schedule(chosen):
    """Segment start times and the stop: each segment holds SPANS whole spans after the count left before it."""
    times = [0.0]
    lead = ring_bench.HOLD_RELEASE + FIRST_LIMIT / chosen[RATIOS[0]][2]
    for k, n in enumerate(RATIOS):
        clock = chosen[n][2]
        if k:
            lead = max(RATIOS[k - 1] / clock, GUARD + n / clock)
        times.append(times[-1] + SLACK * (lead + SPANS * n / clock) + MARGIN)
    return times[:-1], times[-1]


def count_deck(env, chosen, times, stop):
    bands = [chosen[n][0] for n in RATIOS]
    edge = ring_bench.EDGE
    codes = [f"VB{bit} b{bit} 0 {level_pwl([(b >> bit) & 1 for b in bands], times, edge)}" for bit in range(5)]
    codes += [f"VN{bit} ndiv{bit} 0 {level_pwl([(n >> bit) & 1 for n in RATIOS], times, edge)}"
              for bit in range(5)]
    points = [(0.0, chosen[RATIOS[0]][1])]
    for time, n in zip(times[1:], RATIOS[1:]):
        points += [(time, points[-1][1]), (time + ring_bench.EDGE, chosen[n][1])]
    hold = [(0, 0), (ring_bench.RAMP, "{vdd}"), (ring_bench.HOLD_RELEASE, "{vdd}"),
            (ring_bench.HOLD_RELEASE + ring_bench.EDGE, 0)]
    loads = [f"Cload_{net} {net} 0 {{0.5f*cscale}}" for net in LOADED]
    loads += [f"Cw_{net} {net} 0 {{cwire}}" for net in WIRED]
    probes = " ".join(f"v(xr.{name})" for name in ring_bench.PROBES)
    return f"""divider count from the ring's stage-3 tap, N = {', '.join(str(n) for n in RATIOS)}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {env['KIT_CELLS']}
.include {ROOT / 'spice' / 'ring.spice'}

* SUPPLY RAMP AND CODES
Vdd vdd 0 {pwl([(0, 0), (ring_bench.RAMP, "{vdd}")])}
Vhold hold 0 {pwl(hold)}
Vsel sel 0 0
Vctrl vctrl 0 {pwl(points)}
{chr(10).join(codes)}

* REFERENCE HELD LOW THROUGH A KIT BUFFER
Vrefsrc refsrc 0 0
xrefbuf refsrc vdd 0 ref BUFx2_ASAP7_75t_R

* RING, DIVIDER ON THE STAGE-3 TAP
xr ref sel hold tc vctrl b0 b1 b2 b3 b4 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd 0 ring
xdiv tn3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb tc vdd 0 divider

* LOADS
{chr(10).join(loads)}

.options method=trap abstol=1e-10
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {STEP_LIMIT:.6g}
wrdata DATAFILE {probes} i(vdd) {' '.join(COLUMNS)} v(tc)
quit
.endc
.end
"""


def run_count(env, workdir, chosen):
    times, stop = schedule(chosen)
    table = spicebench.simulate("count", count_deck(env, chosen, times, stop), stop, workdir, COLUMNS)
    print(f"note: count run of {stop * 1e9:.1f} ns at a {STEP_LIMIT * 1e12:.0f} ps step limit reached its end")
    return table, times, stop


# FIGURES

def report(result, chosen, times):
    starts = dict(zip(RATIOS, times))
    short = []
    for n in RATIOS:
        band, vctrl, aimed = chosen[n]
        own = result["own"][n]
        reached = result["reached"][n]
        seen = ", ".join(str(cycles) for _, _, cycles in own) or "none"
        clock = f"{reached / 1e9:.3f} GHz" if reached else "no whole span"
        print(f"note: N {n} from {starts[n] * 1e9:.2f} ns, band {band}, VCTRL {vctrl:.4f} V, "
              f"{clock} reached against {n * F_REF / 1e9:.3f} GHz, spans at its own clock: {seen}")
        if len(own) < SPANS:
            short.append(f"N {n} shows {len(own)} whole spans at its own clock, not {SPANS}")
        elif abs(reached / (n * F_REF) - 1) > FREQUENCY_TOLERANCE:
            short.append(f"N {n} ran at {reached / 1e9:.3f} GHz, off its own {n * F_REF / 1e9:.3f} GHz "
                         f"by more than {FREQUENCY_TOLERANCE:.0%}")
    for start, cycles, expected in result["errors"]:
        print(f"note: count error at {start * 1e9:.3f} ns, {cycles} cycles against {expected}")
    print(f"note: {result['spans']} spans in all, {result['ambiguous']} of them started beside a switch")
    return short


def main():
    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    vdd = spicebench.vdd(env)
    spicebench.spice_init(workdir)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))

    vmid = spicebench.corner_vmid(env, workdir)
    print(f"note: VMID {vmid:.4f} V at this corner, from a DC run of the bias")
    chosen = choose(env, workdir, vdd, vmid)
    table, times, stop = run_count(env, workdir, chosen)
    result = count.count_row(table["time"], table["v(tn3)"], table["v(fb)"], vdd / 2,
                             ring_bench.HOLD_RELEASE, times, list(RATIOS), stop, GUARD, FIRST_LIMIT)
    short = report(result, chosen, times)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"note: ngspice CPU time {cpu:.0f} s")

    # Missing spans with no error found leave the row unshown. With errors, the figure already fails.
    for line in short:
        print(f"note: {line}")
    if short and not result["errors"]:
        raise BenchError("the run does not show every ratio at its own clock")
    print(f"count_errors = {len(result['errors'])}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        # Only the figure line may hold an equals sign.
        print("divider bench failed: " + str(error).replace("=", " is "))
        sys.exit(1)
