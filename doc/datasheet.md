# biome-pulse datasheet

All figures are from schematic netlists (xschem leaf cells, estimated wire load of {cwire} on every
local net, ideal R and C scaled by rscale and cscale). Nothing analog is drawn. Each table names
the run that made it. Corners are tt (0.7 V, 25 °C), ss_hot (0.665 V, 105 °C, R and C 20% high)
and ff_cold (0.735 V, -20 °C, R and C 20% low).

## Ports

| Port | Dir | Meaning |
|---|---|---|
| REF | in | 250 MHz reference |
| CLK_P, CLK_N | out | 2.5 to 4.5 GHz clock, 50 fF load each |
| BAND[4:0] | in | band code, frequency falls as the code rises |
| NDIV[4:0] | in | division ratio, 10 to 18 |
| TRIM[5:0] | in | strobe delay trim |
| PRESET | in | holds VCTRL and C1 at VMID |
| RING_HOLD | in | holds ring stage 1 differential, and stops the ring |
| INJ_EN, SKIP | in | enable injection, and skip one injection |
| CP_MODE | in | 0 acquisition (PFD into VCTRL), 1 tracking (sampler into C1) |
| CP_GAIN[1:0] | in | tracking current: 00 off, 01 5 µA, 10 and 11 20 µA |
| FB, EARLY, IN_WIN, VC_HI, VC_LO | out | to the logic |
| VDD, VSS | | 0.665 to 0.735 V |

The logic drives PRESET, RING_HOLD, INJ_EN, CP_MODE, SKIP and CP_GAIN, changing them only on the
reference's falling edge.

## Ring

Four pseudo-differential stages with crossed feedback. Each stage has 6-fin inverters at 40 nm
on each rail, a 2-fin latch across the rails, an always-on footer in parallel with a
VCTRL-gated footer, a 5-bit capacitor bank on each output and a 1-fin tap inverter on each
output. Stage 1 replaces its inverters with two tri-state inverters a rail, one from the ring and
one from REF, selected by SEL.

Ring bench (`benches/ring.py`, command bench `ring` of `signoff/biome_pulse.toml`), VCTRL 0.20 V
for the lowest and 0.45 V for the highest frequency:

| Corner | Wire load | Lowest (GHz) | Highest (GHz) | Least band overlap |
|---|---|---|---|---|
| tt | 0.15 fF | 1.341 | 9.344 | 40.7% |
| tt | 0.30 fF | 1.325 | 7.465 | 58.0% |
| ss_hot | 0.15 fF | 0.801 | 6.986 | 15.5% |
| ss_hot | 0.30 fF | 0.793 | 5.440 | 42.0% |
| ff_cold | 0.15 fF | 2.252 | 11.781 | 61.1% |
| ff_cold | 0.30 fF | 2.222 | 9.727 | 63.5% |

![Band spans](tuning.png)

The plot shows each band's span from VCTRL 0.20 to 0.45 V at the two extreme cases and at tt,
from the ring bench's `ring_bands.csv` of a `signoff run` (schematic). It was written by
`python3 -m measure.tuning LABEL=CSV ... --out doc/tuning.png`.

The specification asks for 2.5 GHz or lower, 4.5 GHz or higher and 10% overlap. The thinnest
margin is the overlap at ss_hot with 1x wire load, between bands 0 and 1. Doubling the wire load
moves the highest frequency down by 20 to 22% and the lowest by about 1%, and every margin still
holds. Each run starts the ring from a supply ramp with stage 1 held, and fails unless the two
rails of every stage run 0.50 ± 0.05 of a period apart. All six passed that check.

The loop bench's own ring runs put 4.000 GHz at tt in band 8 at VCTRL 0.3305 V, with a gain of
4.93 GHz/V there (3.70 GHz/V in band 4 at ss_hot, 5.10 GHz/V in band 16 at ff_cold). The band width
over VCTRL 0.20 to 0.45 V is about 22%, so the gain is about 2.5 times the plan's 2 GHz/V, and the
loop filter was set again from it. Band 8 draws 189 µA at 0.20 V and 225 µA at 0.45 V at tt.

The corner crossings (ss at -20 °C, ff at 105 °C at 0.665 V, and passives moved the other way)
were not run.

## Blocks

The block figures below come from runs made once while designing, at cwire 0.15 fF, and are not
part of CI, which judges the blocks through the ring and loop benches. Some come from the
committed deck that each table names, and some from scratch decks that are not in the project.
Each table says which.

### Divider and window generator

TSPC 5-bit down-counter with synchronous reload (151 transistors) and a window generator of 56
transistors. The counter and TC advance on CLK's falling edge, and FB rises on CLK's rising edge.
These runs used scratch decks: a test ring at 4.19 GHz around the divider and window generator,
and each block alone with clocks from a kit buffer. `benches/divider_window.sp` as committed was
not run to its end.

| Figure | tt | ss | ff |
|---|---|---|---|
| FB period at N = 18, CLK at 5.4 GHz | 18.000 cycles | 18.000 | 18.000 |
| CLK rising to FB rising | 25.3 ps | 32.8 ps | 20.5 ps |
| STB delay from REF, code 0 and 63 | 21.0, 67.9 ps | 25.6, 79.5 ps | 17.3, 63.6 ps |
| Trim step (mean) and range | 0.744, 46.9 ps | 0.856, 53.9 ps | 0.735, 46.3 ps |
| PB start after STB and width | 45 to 50, 202 to 210 ps | 76, 310 ps | 30 to 34, 120 ps |

Monotonic trim was checked at 15 of the 64 codes at tt only. The SEL window's margin to the
ring's edges was measured on the test ring with PH taken from stage 2. PH now comes from stage 1's
N tap, whose margin was worked out but not simulated.

### Sampler and output buffer

`benches/sampler_buffer.sp`, at tt as committed and at ss and ff as copies with the corner's
lines changed. The sampler is a StrongARM comparator behind five small inverters a
side, with a NOR latch holding EARLY. Its flip point is given as STB minus the time at which the
stage-4 taps cross.

| Figure | tt | ss | ff |
|---|---|---|---|
| Sampler flip point | 24.3 ps | 34.3 ps | 18.5 ps |
| Decisions right at 1, 2 and 5 ps either side | yes | yes | yes |
| Hysteresis | 0 | 0 | 0 |
| STB to EARLY | 24 to 38 ps | 33 to 52 ps | 18 to 30 ps |
| Buffer duty at 4.5 GHz, 50 fF loads | 49.6% | 49.1% | 49.9% |
| Buffer power at 4.5 GHz with loads | 0.29 mW | 0.26 mW | 0.33 mW |

The sampler's offset over mismatch was not run. The buffer uses 0.26 mW at 4 GHz at tt.

### PFD, charge pump and bias

Currents come from scratch DC sweeps of the pump output (bias and pump together, ideal control
levels) at 0.665 V, and the start-up from scratch supply-ramp decks. The reference voltages come
from the operating point of `benches/pump.sp` at tt. The PFD's reset NAND was later cut to minimum
length, and its reset delay against the pump's switch turn-on was not measured again.

| Figure | tt, 0.665 V | ss |
|---|---|---|
| Acquisition up and down, 0.15 to 0.50 V | 18.4 to 20.3 µA | 18.9 to 21.6 µA |
| Tracking low gain, push and pull | 4.6 to 5.1 µA | 4.7 to 5.4 µA |
| Leakage with the pump parked | 0.03 µA or less | |
| VMID, VTH_HI, VTH_LO (tt, 0.7 V) | 0.325, 0.480, 0.170 V | |
| Bias current from a 100 ns supply ramp, 90% reached | 90 ns | 117 ns |

The transient part of `benches/pump.sp` (charge per pulse, PFD dead zone) did not run to its end,
because a kit buffer driving the PFD stopped ngspice's time step. The monitor's offset over
mismatch was not run.

### Loop filter

R = 4.6 kΩ, C1 = 25 pF, C2 = 1.5 pF, each times rscale or cscale. With the ring's measured gain
of about 5 GHz/V at 4 GHz and a 20 µA pump, the acquisition loop has a natural frequency of about
16 Mrad/s and a damping of 0.9, and a tracking decision at 20 µA and 200 ps moves the injected
cycle by about 0.8 ps. These are hand figures from the measured gain.

## Closed loop

The loop bench (`benches/loop.py`, command bench `loop`) first runs the ring alone at the corner
to choose the band nearest 4 GHz at VMID and the VCTRL that gives 4.000 GHz in it. TRIM is preset
from estimates of the block runs (11 at tt, 14 at ss_hot, 10 at ff_cold), which the bench does
not measure. A pre-run with a steady reference finds the second FB edge after the logic releases
the ring. The main run then steps the reference to 30° (333 ps) late on that edge, and runs the
whole transistor deck at N = 16 with the logic in d_cosim on Icarus, through 60 reference cycles
of acquisition, handover and tracking. The MDLL starts from a supply ramp with VCTRL and C1 at the
measured voltage, and the logic's outputs reach it through kit buffers.

| Corner | Band | VCTRL for 4 GHz | Ring gain | Result |
|---|---|---|---|---|
| tt | 8 | 0.3305 V | 4.93 GHz/V | ngspice stops at 46.7 ns, 5.6 ns into acquisition |
| ss_hot | 4 | 0.3644 V | 3.70 GHz/V | 60 cycles run: no lock, count errors 0, sign errors 30 of 41 decisions, last 16 injected cycles up to 14.0 ps, 0.42 mW |
| ff_cold | 16 | 0.3333 V | 5.10 GHz/V | ngspice stops at 99 ns |

A 10-cycle run of the same deck at tt (band 8 and VCTRL 0.331 V given by hand, TRIM 11, run by
hand outside CI) reached its end.

At ss_hot the whole run reached its end. Injection started and every injected cycle came exactly
16 ring cycles after the one before, but the loop did not lock: the last 16 injected cycles were
off by up to 14 ps, and 30 of the 41 tracking decisions judged moved C1 the wrong way for the
order of the ring's edge and the strobe. A run by hand of the loop bench's tt deck (trapezoidal integration at the same 2 ps limit, VCTRL
0.331 V, outside CI) reached its end and shows why. Handover came at reference cycle 18 with the
injected cycle 6.6 ps short. High-gain tracking then moved it by 0.85 ps a cycle, through zero,
to +9.6 ps, and the loop settled at +8.3 ps in low gain (`doc/lock.png`). The loop tracks, but
the sampler's balance lies 8.3 ps from a zero period error with the estimated TRIM of 11, about
11 codes short, so the 5 ps lock band is never held. The sign-error count (27 of 43 there, 30 of
41 at ss_hot) takes the ring's edge at node n4, while the sampler sees it through its tap and its
delay chain some 25 to 30 ps later. Our reading is that this counts the dither around the
sampler's own balance as wrong; the count must take the edge as the sampler sees it.

![Lock transient](lock.png)

`doc/lock.png` was written by `python3 -m measure.plot` from that run by hand. The PFD pulled the initial error of 321 ps between REF and FB
down by about 25 ps a cycle, to 80 ps after 10 cycles, with VCTRL dipping to 0.324 V and the ring
slowing from 250.1 to 251.4 ps. Injection had not started. The MDLL drew 0.78 mA (0.54 mW) on
average over those 10 acquisition cycles, with the output buffer and its 50 fF loads. No lock,
hold, count or sign figure exists yet, and no model run was compared.
