#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.edges import MeasureError  # noqa: E402
from measure import ring  # noqa: E402
import session as ngspice_session  # noqa: E402
import spicebench  # noqa: E402
from spicebench import BenchError, level_pwl, pwl  # noqa: E402

# TIMING (s)
RAMP = 1.0e-9            # supply ramp from 0
HOLD_RELEASE = 1.5e-9    # HOLD falls here
EDGE = 20e-12            # every stimulus edge
START_STOP = 8.0e-9      # start run length
FIRST_BAND = 2.5e-9      # first band segment begins
DWELL = 2.0e-9           # longest hold of one band code
SETTLE = 0.4e-9          # skipped at the start of each segment
STEP_LIMIT = 2e-12
# The band sweeps read the ring 0.02% (1.5 GHz) to 0.6% (8.4 GHz) slow at 4 ps against
# 2 ps (tt, VMID), well inside the margins of the ring rows, for half the CPU time.
SWEEP_STEP_LIMIT = 4e-12

# BAND HOLD
# Each code is held SETTLE and then until its window spans HELD_PERIODS of its own periods,
# which pools at least four whole periods over the eight rails.
BAND_STEP = 1.045        # period ratio of neighbouring codes
HELD_PERIODS = 1.5
# The fastest bands run at the step limit, where a period close to a whole number of steps
# beats with the step grid. Band 0 at ff_cold with 2x wire load swings +-0.12% over 13 periods
# (1.35 ns), and a window of 0.6 ns or more reads it within 0.1% of the 1.6 ns window.
FLOOR = 0.6e-9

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
COLUMNS = [f"v(xr.{name})" for name in PROBES] + ["i(vdd)"]


def deck(title, env, vctrl, codes, switch_times, stop, data, step_limit=STEP_LIMIT):
    """The ring deck, with a batch run that writes data, or with none for a session when data is None."""
    ring_spice = ROOT / "spice" / "ring.spice"
    bits = []
    for bit in range(5):
        levels = [(code >> bit) & 1 for code in codes]
        bits.append(f"VB{bit} b{bit} 0 {level_pwl(levels, switch_times, EDGE)}")
    hold = pwl([(0, 0), (RAMP, "{vdd}"), (HOLD_RELEASE, "{vdd}"), (HOLD_RELEASE + EDGE, 0)])
    probes = " ".join(f"v(xr.{name})" for name in PROBES)
    control = ""
    if data is not None:
        control = f""".control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6g} 0 {step_limit:.6g}
wrdata {data} {probes} i(vdd)
quit
.endc
"""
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
xr ref sel hold 0 vctrl b0 b1 b2 b3 b4 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd 0 ring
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
{control}.end
"""


def check_start(env, workdir, vdd):
    stop = START_STOP
    text = deck("ring start from a supply ramp", env, VCTRL_START, [START_CODE], [0.0], stop, "DATAFILE")
    table = spicebench.simulate("start", text, stop, workdir, COLUMNS)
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


def planned_span(period):
    """Window after SETTLE planned for a band from the period of the code before it, None for the first."""
    if period is None:
        return FLOOR
    if not period > 0:
        raise MeasureError(f"the code before ran at a period of {period} s, so the next window can't be planned")
    return max(FLOOR, HELD_PERIODS * BAND_STEP * period)


def run_on_to(start, end, frequency):
    """End that a band's window [start, end] must run on to, or None once it holds HELD_PERIODS periods.

    frequency is the reading over the window, None where it had too few edges to read. A window
    stops growing at DWELL - SETTLE, where its reading stands or fails as it is.
    """
    if frequency is not None and not frequency > 0:
        raise MeasureError(f"a band read {frequency} Hz, so its window can't be judged")
    last = start + DWELL - SETTLE
    if end >= last or (frequency is not None and (end - start) * frequency >= HELD_PERIODS):
        return None
    if frequency is None:
        wanted = start + 2 * (end - start)
    else:
        wanted = start + HELD_PERIODS * BAND_STEP / frequency
    return min(wanted, last)


def held_bands(run, level, codes):
    """Frequency and supply current of each code in turn, each held only as long as its window needs.

    run.switch(code, time) sets the next code from time, and run.run_to(time) simulates on past
    time and returns the table so far. The first code is in force from the start.
    """
    frequencies, currents = [], []
    switch, period = FIRST_BAND, None
    for index, code in enumerate(codes):
        if index:
            run.switch(code, switch)
        start = switch + SETTLE
        end = start + planned_span(period)
        while True:
            table = run.run_to(end)
            time = table["time"]
            end = time[-1]
            rails = [table[f"v(xr.{name})"] for name in PROBES]
            try:
                reading = ring.frequency(time, rails, level, start, end)
            except MeasureError:
                reading = None
            later = run_on_to(start, end, reading)
            if later is None:
                break
            end = later

        # Read again so that a window that stopped growing still fails here.
        frequency = ring.frequency(time, rails, level, start, end)
        frequencies.append(frequency)
        currents.append(ring.mean_over(time, -table["i(vdd)"], start, end))
        period = 1 / frequency

        # Switch at the last point simulated, where the paused run holds the old level, so the
        # bit sources stay continuous although ngspice sets no breakpoint at a corner added now.
        switch = end
    return frequencies, currents, switch


class BandRun:
    """The ring deck in an ngspice session, its band bits and VCTRL rewritten at each switch."""

    def __init__(self, env, workdir, vdd, vctrl, name, first_code):
        # Each pause overshoots its time by up to one step.
        stop = FIRST_BAND + len(CODES) * (DWELL + SWEEP_STEP_LIMIT)
        text = deck(f"ring bands at vctrl {vctrl}", env, pwl([(0.0, vctrl)]), [first_code], [0.0], stop, None)
        columns = {column: column for column in COLUMNS}
        self.session = ngspice_session.Session(name, text, workdir, SWEEP_STEP_LIMIT, stop, columns)
        self.vdd = vdd
        self.code = first_code
        self.bits = [[(0.0, ((first_code >> bit) & 1) * vdd)] for bit in range(5)]
        self.vctrl = [(0.0, vctrl)]

    def switch(self, code, time):
        for bit, points in enumerate(self.bits):
            old, new = (self.code >> bit) & 1, (code >> bit) & 1
            if old != new:
                points += [(time, old * self.vdd), (time + EDGE, new * self.vdd)]
                self.session.alter(f"vb{bit}", points)
        self.code = code

    def tune(self, vctrl, time):
        old = self.vctrl[-1][1]
        if vctrl != old:
            self.vctrl += [(time, old), (time + EDGE, vctrl)]
            self.session.alter("vctrl", self.vctrl)

    def run_to(self, time):
        return self.session.run_to(time)

    def close(self):
        self.session.close()


def sweep(env, workdir, vdd, vctrl, name):
    run = BandRun(env, workdir, vdd, vctrl, name, CODES[0])
    try:
        frequencies, currents, stop = held_bands(run, vdd / 2, CODES)
    finally:
        run.close()
    print(f"{name}: {len(CODES)} bands held in {stop * 1e9:.2f} ns, "
          f"against {(FIRST_BAND + len(CODES) * DWELL) * 1e9:.1f} ns at a fixed dwell")
    return np.array(frequencies), currents


def main():
    env = spicebench.environment()
    workdir = spicebench.workdir(env)
    vdd = spicebench.vdd(env)
    spicebench.spice_init(workdir)
    env["KIT_CELLS"] = str(spicebench.kit_cells(workdir))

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
    except (BenchError, MeasureError) as error:
        # Only the three figure lines may hold an equals sign.
        print("ring bench failed: " + str(error).replace("=", " is "))
        sys.exit(1)
