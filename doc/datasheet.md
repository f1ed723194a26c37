# biome-pulse datasheet

All figures are from schematic netlists (xschem leaf cells, estimated wire load of {cwire} on every
local net, ideal R and C scaled by rscale and cscale). Nothing analog is drawn. The loop bench's
settling run alone has behavioural parts, its oscillator and divider, fitted to transistor runs at
each corner. Each table names the run that made it. Corners are tt (0.7 V, 25 °C), ss_hot (0.665 V, 105 °C, R and C 20% high)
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
one from a latch on REF, selected by SEL.

Ring bench (`benches/ring.py`, command bench `ring` of `signoff/biome_pulse.toml`), VCTRL 0.20 V
for the lowest and 0.45 V for the highest frequency:

| Corner | Wire load | Lowest (GHz) | Highest (GHz) | Least band overlap (share of the narrower band's span) |
|---|---|---|---|---|
| tt | 0.15 fF | 1.340 | 9.262 | 41.1% |
| tt | 0.30 fF | 1.325 | 7.422 | 58.1% |
| ss_hot | 0.15 fF | 0.800 | 6.952 | 16.0% |
| ss_hot | 0.30 fF | 0.793 | 5.423 | 42.2% |
| ff_cold | 0.15 fF | 2.250 | 11.618 | 61.4% |
| ff_cold | 0.30 fF | 2.220 | 9.624 | 63.7% |

The table is from the latest CI run (`signoff run`, schematic). Each band sweep is one ngspice
session that holds a band only until its window after the switch spans 1.5 of its own periods
(at least 0.6 ns), so a sweep takes 35 to 52 ns in place of 66.5 ns. Its frequencies lie within
0.1% of the earlier fixed 2 ns hold's, band by band, at every corner that was run both ways (tt
at both loads, ss_hot and ff_cold at 0.30 fF). The sweeps run at a 4 ps step limit, which reads
the ring 0.02% (1.5 GHz) to 0.6% (8.4 GHz) slow against 2 ps, as one sweep at VMID at tt run
both ways showed. The earlier CI run at 2 ps gave 9.344 GHz
highest at tt and 15.5% least overlap at ss_hot.

![Band spans](tuning.png)

The plot shows each band's span from VCTRL 0.20 to 0.45 V at the two extreme cases and at tt,
from the ring bench's `ring_bands.csv` of a `signoff run` (schematic). It was written by
`python3 -m measure.tuning LABEL=CSV ... --out doc/tuning.png`.

The specification asks for 2.5 GHz or lower, 4.5 GHz or higher and 10% overlap. The thinnest
margin is the overlap at ss_hot with 1x wire load, between bands 0 and 1. Doubling the wire load
moves the highest frequency down by 20 to 22% and the lowest by about 1%, and every margin still
holds. Each run starts the ring from a supply ramp with stage 1 held, and fails unless the two
rails of every stage run 0.50 ± 0.05 of a period apart. All six passed that check.

The loop bench's own ring session puts 4.000 GHz at tt in band 8 at VCTRL 0.3319 V, with a gain
of 4.92 GHz/V there (4.19 GHz/V in band 3 at ss_hot, 5.08 GHz/V in band 16 at ff_cold). The band width
over VCTRL 0.20 to 0.45 V is about 22%, so the gain is about 2.5 times the plan's 2 GHz/V, and the
loop filter was set again from it. Band 8 draws 189 µA at 0.20 V and 225 µA at 0.45 V at tt.

### Stage 1's REF latch

Stage 1 takes REF through a latch that is transparent while SEL is high: a pass gate gives the
true node and a clocked inverter the complement, held by a weak keeper while SEL is low. REF's
edges outside the window therefore reach only the latch's input gates, and a dummy pass gate
loads REF alike in both states of SEL. The latch holds the injected level after SEL closes and
is cleared from the divider's TC while SEL is low, which pulls the true node low and the
complement high 54 to 67 ps before the window opens (window bench). TC rises in every span, so a
skipped span sees the same clear as an injected one, and a window's opening finds the latch
already holding REF's low level.

The ring half's PMOS enables follow SEL and its NMOS enables SELY, an inverter of SEL, so the ring
half is back one gate after SEL closes. The REF half's PMOS enables also hang on SELY, and its NMOS
enables on SELD, one inverter of SELY, so that the REF half drives one and two gates after SEL
opens. SEL's series pull-up in the window generator is 16 fins wide for that load.

Stage 1's gain is the move of stage 2's injected edge for a move of REF. The window bench places
REF at the operating point (the injected edge on the ring's own) and 5 ps either side, each in a
window of its own after a free span, and gives the least and greatest gain between neighbouring
placements, and the farthest that SELD, SELY or a latch node lies from its rail when REF starts
to rise (10% of VDD). All figures are from `make window-margins` (schematic, one run at each
corner and wire load):

| Corner | Wire | N = 18 | N = 16 | N = 10 |
|---|---|---|---|---|
| tt | 1x | 0.984 to 1.009, 1.8% | 0.981 to 0.990, 1.5% | 0.980 to 0.994, 1.5% |
| tt | 2x | 1.053 to 1.097, 44% | 1.010 to 1.031, 2.9% | 0.970 to 0.984, 1.2% |
| ss_hot | 1x | 1.080 to 1.106, 97% | 1.027 to 1.053, 5.1% | 0.995 to 1.002, 1.4% |
| ss_hot | 2x | 0.121 to 0.137, 100% | 0.638 to 0.935, 100% | 0.986 to 0.996, 1.2% |
| ff_cold | 1x | 0.976 to 0.992, 1.4% | 0.982 to 0.987, 1.4% | 0.992 to 0.996, 1.2% |
| ff_cold | 2x | 0.982 to 0.999, 1.3% | 0.965 to 0.986, 1.2% | 0.976 to 0.997, 1.1% |

Where REF comes less than about 25 ps after the opening, SELD is still rising when REF starts
(ss_hot at 4.5 GHz, and at doubled wire load tt at 4.5 GHz). At ss_hot with doubled wire load the
window opens after REF at 4.5 GHz, so SEL rather than REF times the injected edge and the gain
falls to 0.12, and at 4 GHz it opens only 9.7 ps before REF. The command bench `stage1` runs the
N = 16 case at 1x wire load at every corner in CI, with the ring, divider, window generator,
sampler and output buffer on transistors and REF through a kit buffer (rows `stage1_gain_least`,
`stage1_gain_greatest` and `stage1_ready` of the project's own configuration, 0.9, 1.1 and 10%,
about 2.5 CPU-minutes a corner).

The loop bench prints stage 1's response to REF with SEL low and the first cycle after an
injected edge from its balance run at each corner, in CI and in its fit mode (`make ring-fit
CORNER=...`: the ring session, the balance run and the oscillator fit alone, about 6
CPU-minutes).

| Figure (schematic, loop bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| REF pulse of 0.6 ns with SEL low, ring moved (mean of 4), latch cleared from TC | +0.028 ps | -0.008 ps | +0.019 ps |
| REF fall with SEL low, latch cleared from TC | +0.066 ps | +0.058 ps | +0.055 ps |
| REF rise with SEL low (pulse less fall), latch cleared from TC | -0.038 ps | -0.067 ps | -0.037 ps |
| First cycle after an injected edge against the rest (d1), latch cleared from TC | +0.38 ps | +1.10 ps | -0.07 ps |
| REF pulse with SEL low, latch cleared at the opening | +0.019 ps | +0.013 ps | +0.008 ps |
| d1, latch cleared at the opening | -0.32 ps | +0.04 ps | -0.48 ps |
| REF pulse with SEL low, before the latch | +0.61 ps | +0.82 ps | +0.48 ps |
| d1 before the latch | -1.04 ps | -1.04 ps (band 4) | -0.83 ps |

The first four rows are from the CI run of the present stage, the others from earlier CI runs
of the stages it replaced. A pulse is read as the shift of p1's falls from the free run before it
to the one after it, and a pulse that spans a rise of TC is left out (at ss_hot the one such
pulse moved the ring 0.31 ps, `signoff/pending`, tc_kick). d1 is the first p1 interval after an
injected edge less the mean of the later ones in its span, from the balance run's own spans. The
period bench's spans, held at the sampler's flip point, give -0.13, +0.36 and -0.12 ps.

REF with SEL low moves the ring by less than 0.1 ps at every corner. The first cycle misses the
plan's 0.3 ps at tt and ss_hot (`signoff/pending`, injection_path). REF half feet of its own
brought it to -0.49 ps at ss_hot, but the trim's reading then moved by 2 ps (design failures).

## Blocks

The block figures below come from runs made once while designing, at cwire 0.15 fF, and are not
part of CI, which judges the blocks through the ring and loop benches. Some come from the
committed deck that each table names, and some from scratch decks that are not in the project.
Each table says which.

### Divider and window generator

TSPC 5-bit down-counter with synchronous reload (166 transistors) and a window generator of 184
transistors, 63 of them trim varactors. The counter and TC advance on CLK's falling edge, and FB rises on CLK's rising edge.
Each bit's reload device is driven by a static level equal to TC and NDIVx, so no stack node of
the counter is left floating by the division code.

The window generator takes three ring taps: PH from stage 1 (TN1), and PH2 and CLOSE from stage
2 (TP2 and TN2). PH2 loads TP2 with 4 fins of gate and CLOSE loads TN2 with 6, besides the output
buffer on both, so stage 2's two taps are loaded nearly but not exactly alike.

- A latch W opens at PH's rise while TC is high and the window is armed, and SEL follows it two
  gates after PH.
- SEL is gated by INJ_EN, SKIP and REF low, held in a latch while W is open, so INJ_EN raised
  inside an open window waits for the next one, and a window that opens with REF already high does
  not inject.
- Once PH2 has been high inside W, CLOSE rising pulls SEL down in one gate, as stage 2 passes the
  injected edge, and PH2 falling disarms the window until TC falls.
- A window that sees no reference edge closes when a timeout chain started at the opening runs
  out (four inverters, 8 fF a node), and the ring's own edge then goes through.

The divider bench (`benches/divider.py`, command bench `divider`, row `divider_count` of the
project's own configuration) runs the ring and divider together and steps N, band and VCTRL in
one run, so that each N counts from the ring's own clock at N x 250 MHz. In the `signoff sim`
runs every span was exactly N at every corner.

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Spans not of N, N = 10, 11, 16, 17, 18 at N x 250 MHz | 0 | 0 | 0 | divider bench |
| Every N at 5.00 GHz counts right | not run | yes | yes | scratch decks |
| CLK falling to TC rising, N = 16 | 24.7 ps | | | scratch deck |
| CLK rising to FB rising, N = 16 | 30.4 ps | | | scratch deck |

A scratch run at tt, N = 10 and 2.496 GHz, reproduced the earlier counter's fault (spans of 31,
10 and 10) and counts six spans of 10 with the repaired one. The reload change moved TC up to
1.7 ps earlier and FB by less than 0.1 ps at tt.

The window bench (`benches/window.py`, run by `make window-margins`, not part of CI) runs ring,
divider, window generator, sampler and output buffer on transistors in one ngspice session at
each corner and wire load, with N = 18, 16 and 10 in turn at the band and VCTRL that give
N x 250 MHz (from a ring band run at the corner's own VMID in the same bench). At each N it
places injected windows from the paused run until the injected edge lands within 3 ps of the
ring's own stage-1 edge, five at most, and reads that window at VDD/2:

- the opening after the stage-1 edge before it, the close after the injected edge, before the
  next stage-1 edge and after stage 2's edge, each held to T/8;
- SEL's fall and SELY's rise (the ring half's NMOS enables) before the edge returning from stage
  4 has moved stage 1's ring-path input by 10% of VDD, each held above zero;
- REF's rise after the opening, held to T/8, and the gated REF's rise after SELD has enabled the
  REF half, held above zero;
- stage 1's gain and readiness (Stage 1's REF latch above), from three more windows at each N.

All times are in ps, schematic, from one run of `make window-margins` at each corner and wire load
with the latch cleared from TC (462 to 606 CPU-s a run at tt and ss_hot and ff_cold with doubled
wire load, 1216 CPU-s at ff_cold and 1x, whose runs at the 2.0 and 1.7 ps step limits lost their
step and the 1.4 ps run reached its end):

| Corner | Wire | N | f (GHz) | T/8 | Opens after edge | Closes after injected | Closes before next | Closes after stage 2 | SEL before return | SELY before return | REF after opening | REF half enabled before gated REF | Least of the T/8 margins less T/8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1x | 18 | 4.492 | 27.8 | 37.9 | 62.1 | 53.2 | 30.6 | 4.1 | -3.1 | 32.2 | 31.9 | +10.1 |
| tt | 1x | 16 | 4.001 | 31.2 | 38.3 | 65.9 | 61.9 | 31.5 | 8.3 | 1.0 | 46.2 | 45.6 | +7.1 |
| tt | 1x | 10 | 2.497 | 50.1 | 41.4 | 91.7 | 113.5 | 36.0 | 28.5 | 21.1 | 103.0 | 102.8 | -8.6 |
| tt | 2x | 18 | 4.509 | 27.7 | 47.1 | 67.0 | 46.9 | 36.6 | -1.5 | -9.3 | 17.9 | 18.0 | +19.2 |
| tt | 2x | 16 | 4.007 | 31.2 | 47.9 | 71.7 | 56.1 | 37.8 | 1.9 | -6.0 | 32.8 | 32.8 | +16.7 |
| tt | 2x | 10 | 2.500 | 50.0 | 51.6 | 98.5 | 106.4 | 42.8 | 20.9 | 12.9 | 88.0 | 88.0 | +1.6 |
| ss_hot | 1x | 18 | 4.507 | 27.7 | 48.1 | 66.5 | 44.7 | 37.9 | -1.8 | -10.6 | 16.2 | 15.7 | +17.0 |
| ss_hot | 1x | 16 | 3.975 | 31.4 | 48.4 | 74.0 | 56.3 | 38.9 | 0.7 | -8.2 | 30.1 | 29.5 | +16.9 |
| ss_hot | 1x | 10 | 2.485 | 50.3 | 51.3 | 99.5 | 106.4 | 43.9 | 20.3 | 11.3 | 88.0 | 87.4 | +1.0 |
| ss_hot | 2x | 18 | 4.501 | 27.8 | 59.4 | 75.5 | 37.8 | 46.1 | -9.7 | -19.5 | -8.4 | 8.4 | +10.0 |
| ss_hot | 2x | 16 | 3.998 | 31.3 | 60.9 | 81.3 | 46.1 | 47.5 | -7.3 | -17.1 | 9.7 | 11.8 | +14.9 |
| ss_hot | 2x | 10 | 2.492 | 50.2 | 65.2 | 108.2 | 96.9 | 53.1 | 10.9 | 1.1 | 67.3 | 67.4 | +15.0 |
| ff_cold | 1x | 18 | 4.511 | 27.7 | 30.9 | 56.5 | 57.1 | 25.5 | 9.0 | 2.9 | 42.6 | 42.5 | +3.2 |
| ff_cold | 1x | 16 | 4.001 | 31.2 | 31.4 | 61.9 | 66.8 | 26.3 | 12.4 | 6.3 | 55.4 | 55.3 | +0.2 |
| ff_cold | 1x | 10 | 2.502 | 50.0 | 34.3 | 87.6 | 118.4 | 30.5 | 32.8 | 26.5 | 112.4 | 112.5 | -15.6 |
| ff_cold | 2x | 18 | 4.506 | 27.7 | 38.0 | 61.4 | 53.2 | 30.0 | 4.3 | -2.2 | 32.1 | 32.3 | +10.3 |
| ff_cold | 2x | 16 | 4.001 | 31.2 | 38.7 | 66.6 | 62.3 | 30.9 | 7.7 | 1.2 | 45.0 | 45.1 | +7.4 |
| ff_cold | 2x | 10 | 2.501 | 50.0 | 42.0 | 92.5 | 113.5 | 35.4 | 27.5 | 20.8 | 101.6 | 101.9 | -8.0 |

Every window closed after stage 2's edge. The misses are these (`signoff/pending`,
window_margins and window_low_frequency):

- At 2.5 GHz the opening, two gates after stage 1's tap, comes 34.3 to 42.0 ps after stage 1's
  edge at tt and ff_cold against 50 ps.
- SELY gives the ring half back after the returning edge has started to move stage 1's input at
  4.5 GHz at tt and at 4.0 and 4.5 GHz at ss_hot, and with doubled wire load at 4.0 and 4.5 GHz at
  tt and ss_hot and at 4.5 GHz at ff_cold. SEL itself comes back after it at 4.5 GHz at ss_hot, at
  4.5 GHz at tt with doubled wire load, and at both frequencies at ss_hot with doubled wire load.
- REF comes less than T/8 after the opening at 4.0 and 4.5 GHz at ss_hot and at 4.5 GHz at tt with
  doubled wire load, so stage 1 is still enabling its REF half (gain up to 1.106 at ss_hot and
  4.5 GHz). With doubled wire load at ss_hot SEL opens 8.4 ps after REF at 4.5 GHz, where SEL times
  the injected edge, and only 9.7 ps before it at 4.0 GHz.

TC rises 54 to 104 ps before the opening and falls 39 to 76 ps after the close. The disarm keeps
W shut from PH2's fall until TC falls, so a late TC fall cannot reopen the window. The same runs
show the stall cases and an early reference edge at every corner and wire load:

| Case | tt 1x | tt 2x | ss_hot 1x | ss_hot 2x | ff_cold 1x | ff_cold 2x |
|---|---|---|---|---|---|---|
| INJ_EN raised in an open window, REF low: SEL openings, longest gap between stage-1 edges | 0, 115.1 ps | 0, 114.0 ps | 0, 112.4 ps | 0, 113.3 ps | 0, 113.9 ps | 0, 114.5 ps |
| No reference edge in the window: time open, longest gap between stage-1 edges | 580, 647 ps | 602, 681 ps | 1008, 1094 ps | 1042, 1144 ps | 332, 391 ps | 347, 413 ps |
| Early reference: SEL openings, stage-1 edge against the ring's own | 0, -0.3 ps | 1, -32.7 ps | 1, -30.0 ps | 1, -10.8 ps | 0, +0.0 ps | 0, +0.1 ps |

In the first case INJ_EN reaches the window generator about 20 ps after W has opened with REF
low, and SEL must stay low while the ring runs on (no gap between stage-1 edges longer than 0.75
of a period). In the second, injection is on and no reference edge comes: SEL must open once and
close within 1.5 ns, and the ring must run on. In the third, REF rises about 60 ps before the
expected opening, and SEL must open at most once while stage 2 crosses 10, 50 and 90% of VDD
equally often. Stage 2 crossed each level three times in every run. Where REF's rise reaches the
enable latch before W opens, SEL stays shut. At tt with doubled wire load and at ss_hot it did
not, and the early REF was injected up to 32.7 ps ahead of the ring's own edge.

#### Strobe trim

The strobe is REF through an inverter and a 5.6 kOhm resistor into the trim node, then an inverter.
Trim bit k loads the trim node with 2^k unit varactors (PMOS, 1 fin, l = 170 nm), each a device of
its own, 63 in all, so that every unit takes its own threshold draw in a mismatch run. They are
drawn one by one rather than as an instance vector. The trim figures of this section are with TRIM
driven from ideal sources. Each unit's source, drain and bulk are its TRIM line, so a line driven
through a cell follows the trim node's edge. The top bits then weigh less, the delay steps back at
the 31 to 32 carry at every corner and at 15 to 16 at tt, and the trim settles at other codes than
those below. This was seen in schematic runs with each TRIM bit through two kit INVx2, which no
committed bench repeats yet (`signoff/pending`, trim_drive). At nominal devices, with TRIM from
ideal sources, the balance run finds codes 25 (ff_cold), 32 (tt) and 42 (ss_hot). They are not
codes to hold by the TRIM override. tt's lies next to the 31 to 32 carry, where a mismatch seed may
step backwards (`signoff/pending`, trim_monotonic).

The background trim holds the strobe delay D where the injected cycle is as long as a free one.
In tracking the loop holds the injected decisions at their balance. The logic then asserts SKIP
so that R1 is not injected, withholds the pump pulse of R2, and steps D one code up after an early
R2 decision and one code down after a late one. R2's own edge leads its balance by e + X, where X
is what a skipped span adds against an injected one (the kick of a REF edge with SEL low, the
injected edge's short first cycle), so its decision is early when e + X is positive.

The period bench (`benches/loop.py period`) runs this reading on transistors at nominal devices,
with the ring, divider, window generator, sampler and output buffer, injection on and VCTRL at
the corner's 4 GHz value. It first runs the balance run (`benches/balance.py`), which finds the
code at which the sampler's decision changes sign with each reference period set to 16 free
periods. Such an open deck does not hold R1 at its balance and reads R2 with the sign of e
reversed, so its code is only the reading's start and the loop bench's TRIM preset. The reading
(`benches/trim.py`) then goes on in the same ngspice session, three reference edges a code:

- R0 is injected and placed so that its strobe meets the ring's own stage-4 edge at the
  sampler's flip point, as tracking holds every injected edge. The own edge is extrapolated from
  the free-running stage-4 edges 0.3 ns before it.
- R1 follows one reference period later, where an injected edge would meet its balance with
  R0's strobe delay, and is skipped. SKIP rises at R0's fall and falls at R1's. A skipped strobe
  comes sooner after REF than an injected one, which moves only R1's own decision, since the
  loop's reference is periodic.
- R2 follows R1 by the same period. It is injected, and its decision steps the code at its fall.
- The reading stops at the first reversal.

After the reversal the same session measures the injected-cycle error directly at both codes of
the settled pair, the last code read first. Each code takes four injected edges in a row, placed
like R0 but with the strobe delay of that code's injected edges alone, because a skipped strobe
comes sooner after its source edge (table below). Each edge's lateness against its aim is
carried into the next one's placement, as tracking would remove it, and the held edges sat
within 0.03 ps of the flip point. For each span that ends at one of these edges, the error is
the cycle that ends at the injected edge less the mean of the span's free cycles. The first
cycle after the previous injected edge differs from a free one by d1, so it is left out of that
mean and printed apart. A code's direct error is the mean over its four spans, and the bench
prints their spread.

period.error_ps is the larger magnitude of the two direct errors. Beside each the bench prints
the composition e = d_ref - d_ring - D + t_os, from the balance run's d_ref, d_ring and t_os and
the mean strobe delay of R0, R1 and R2 at that code, so the composition is checked against the
direct figure at nominal devices at every corner. An early R2 decision steps the code up, which
shortens the injected cycle, so it calls for a positive error, and a late one for a negative
error. The bench fails where the direct error at either code of the pair has the other sign by
more than the trim step (the balance run's mean LSB). Every code read, its decision and its
composed error are written to `trim_reading.txt` in the run folder, and `python3 -m measure.trim
FILE` prints its settled pair.

| Figure (period bench in CI, schematic, nominal devices, TRIM from ideal sources) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Codes read and R2 decisions (E early, L late) | 32E 33L | 42L 41E | 25L 24E |
| Settled pair, direct error at the pair | 32/33, +0.17 / -0.57 ps | 41/42, +0.68 / -0.19 ps | 24/25, +0.54 / -0.17 ps |
| Spread of the direct error over its 4 spans | 0.00 / 0.02 ps | 0.01 / 0.01 ps | 0.01 / 0.01 ps |
| period.error_ps | 0.573 ps | 0.677 ps | 0.541 ps |
| Sign check | passes | passes | passes |
| Composition at the pair, direct error less it | +0.45 / -0.32 ps, -0.28 / -0.26 ps | +1.16 / +0.30 ps, -0.49 / -0.49 ps | +0.63 / -0.10 ps, -0.09 / -0.07 ps |
| Composition with the injected edges' strobe delay alone | +0.23 / -0.55 ps | +0.75 / -0.11 ps | +0.51 / -0.23 ps |
| X against the direct error (R2's own edge ahead of its balance, less e) | +0.34 / +0.01 ps | +0.08 / +0.08 ps | -0.03 / +0.00 ps |
| Source to strobe, shorter at the skipped R1 than at R0 and R2 | 0.79 to 0.80 ps | 1.29 to 1.31 ps | 0.44 to 0.46 ps |
| First cycle after an injection against a free one (d1) | -0.13 ps | +0.36 / +0.37 ps | -0.12 ps |
| Balance run: code (pair), e at the pair | 32 (32/33), +0.23 / -0.52 ps | 42 (41/42), +0.71 / -0.13 ps | 25 (24/25), +0.50 / -0.22 ps |
| Trim step (mean over 0 to 63) and range | 0.777, 48.95 ps | 0.896, 56.44 ps | 0.758, 47.77 ps |
| d_ref, d_ring, t_os | 40.77, 30.29, 39.86 ps | 46.59, 30.84, 52.75 ps | 38.01, 30.54, 32.22 ps |
| ngspice CPU, balance run and the direct error | 551, 232 s | 544, 210 s | 842 (two attempts), 289 s |

The figures come from the CI run of `.ci/run` on a clean clone (`signoff run`, schematic, stage 1
cleared from TC, the reading's edges one reference period apart). The session ran at a 1.7 ps step
limit at tt and ss_hot. At ff_cold the 1.7 ps attempt died of the simulator's runaway and the
1.4 ps retry reached its end.

The reading settles on the codes where the direct error changes sign at every corner, and at
ss_hot it walks toward the null (42 late, then 41 early). The composition lies 0.07 to 0.49 ps
from the direct error, and 0.02 to 0.08 ps with the injected edges' strobe delay alone, because
R1's shorter strobe pulls the mean delay down. What a skipped span adds to the reading against
the direct error (X) is -0.03 to +0.34 ps. The same bench with R1 placed at its own balance and R2
moved by twice R1's distance from the flip point read X of +1.8, +2.8 and +0.9 ps and settled two
to three codes off the null (design failures).

The units cost simulation time in proportion to their count. In a scratch copy of the sampler
testbench at tt (one 1.3 ns run, about 270 devices) the window generator with the units took the
same 6583 Newton iterations as with one varactor a bit, and 9.7 against 7.5 CPU-s at best of four
runs each on a shared machine (29% more, for 26% more devices).

PB starts from the sampler's completion output DONE (the window generator's CMP_DONE input),
through six 2x-lmin inverters, and the pulse is shaped from there by the former chain (pb1 with
3 fF, two slow stages with 4 fF each). PB's start after EARLY has settled is given under the
sampler below and in the loop bench's transistor runs.

### Sampler and output buffer

The sampler is a StrongARM comparator behind five small inverters a side, with a NOR latch holding
EARLY. An inverter buffers each comparator output into the latch, and a NOR of the two inverter
outputs, with an inverter after it, gives the completion output DONE. DONE rises once either
comparator output has fallen past an inverter threshold, about as late as the latch's first gate,
and falls with the precharge when STB falls.

| Port | Dir | Meaning |
|---|---|---|
| STB | in | strobe from the window generator, evaluates on its rise |
| INP, INN | in | stage-4 taps (TP4, TN4) |
| EARLY | out | 1 when the ring's own edge came before the strobe, held until the next strobe |
| DONE | out | completion, to the window generator's PB start |

The pump pulse is tested near balance by `benches/sampler_window_tt.sp`, `_ss_hot.sp` and
`_ff_cold.sp` (one file of corner lines each around `sampler_window.inc`, run from `benches/` with
`ngspice -b`). The window generator makes STB from a buffered REF at the corner's balance code
of the last CI run (21, 27 and 15) and PB from DONE. A ring stage driven by buffered sources gives
the stage-4 taps, with a second ring stage as its load. EARLY and PB drive the pump's input gates (a 1-fin inverter
and a 2-fin NAND) and EARLY a kit inverter for the logic. The flip point is found by bisection to
0.013 ps from each prior decision, and each case then starts from the opposite decision, so that
EARLY must switch. EARLY has settled once it stays within 10% of the supply of its final level.
The judged strobe follows the first by 500 ps (850 ps at ss_hot). With 500 ps at ss_hot the first
pump pulse (350 ps wide there) had not ended, so the judged strobe gave no PB, and the comparator's
short precharge showed as 3.4 ps of hysteresis, neither of which the 4 ns reference period allows.

| Figure, cwire 0.15 / 0.30 fF | tt | ss_hot | ff_cold |
|---|---|---|---|
| Data source ahead of the reference source at the flip (ps) | 22.78 / 36.98 | 36.75 / 58.84 | 15.00 / 24.25 |
| Hysteresis, flip after an early decision minus after a late one (ps) | 0.07 / 0.36 | -0.01 / -0.01 | 0.00 / 0.00 |
| STB to EARLY settled (ps) | 42 to 80 / 56 to 107 | 56 to 112 / 76 to 153 | 33 to 61 / 43 to 80 |
| STB to DONE (ps) | 31 to 42 / 43 to 59 | 42 to 60 / 60 to 84 | 24 to 31 / 32 to 43 |
| STB to PB (ps) | 127 to 137 / 170 to 180 | 177 to 194 / 234 to 258 | 89 to 97 / 115 to 126 |
| PB after EARLY settled, least (ps) | 56.7 / 73.0 | 82.1 / 104.9 | 35.9 / 45.8 |
| PB width (ps) | 175 to 187 / 171 to 195 | 350 to 354 / 365 to 372 | 120 to 121 / 128 to 128 |

Each entry gives both wire loads. STB to EARLY and the margin are the extremes over the cases at
0.1, 1, 2 and 5 ps either side of the flip. Every decision was right, down to 0.1 ps from the flip.
EARLY rises through two series 1-fin PMOS devices, so its rise settles 20 to 77 ps later than its
fall and sets the margin. The three decks took 12.1 (tt), 17.8 (ss_hot) and 10.7 (ff_cold)
CPU-minutes, 72 transistor runs each.

A decision exactly at balance was not simulated. DONE rises only once a comparator output has
fallen past an inverter threshold, so PB waits for the comparator however long it takes. At
0.1 ps from the flip DONE came 5 to 24 ps later than at 5 ps, with EARLY moving by as much. If the
comparator has not resolved when STB falls, DONE never rises and PB does not fire. If both outputs
were to hang below the inverters' threshold, both latch inputs would go high, EARLY would be held
low and PB would fire as one ordinary late step. Either case is harmless, because at balance a
step of either sign is as right as the other.

`benches/sampler_buffer.sp` runs the sampler alone and the output buffer, at tt as committed and at
ss and ff as copies with the corner's lines changed. Its figures below predate DONE, which adds a
1-fin NOR gate to each latch input, and were not rerun. The flip point is given as STB minus the
time at which the stage-4 taps cross.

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

## Logic

The logic (`rtl/`, synthesisable SystemVerilog) runs on the reference's falling edge, so that no
control changes near the rising edge where the PFD, sampler and mux act. It holds the sequencer
(`biome_seq.sv`), band search (`biome_band.sv`) with its FB counter (`biome_fb_count.sv`), lock
and loss-of-lock detection (`biome_lock.sv`), the background trim (`biome_trim.sv`) and the
register block (`biome_regs.sv`), under `biome_ctrl.sv`. Reset is asserted at once and released
on the second falling edge. Yosys (`read_slang`, `synth`) builds it into 267 flip-flops and no
latch.

| Port | Dir | Meaning |
|---|---|---|
| REF_CLK, RST_N | in | reference (falling edge), asynchronous reset |
| FB | in | divider output, counted as a clock of its own |
| IN_WIN, EARLY, VC_HI, VC_LO | in | from the window generator, sampler and range monitor |
| START_LOCKED | in | strap, low in the product; keeps PRESET low and skips band search |
| PSEL, PENABLE, PWRITE, PADDR[3:0], PWDATA[15:0], PRDATA[15:0], PREADY | | APB, synchronous to the reference |
| PRESET, RING_HOLD, INJ_EN, CP_MODE, SKIP, CP_GAIN[1:0] | out | to the MDLL |
| BAND[4:0], NDIV[4:0], TRIM[5:0] | out | codes to the MDLL |
| LOCK, STATE[3:0] | out | status |

### States

| Code | State | PRESET, ring | Pump | Injection | Leaves when |
|---|---|---|---|---|---|
| 0 | HOLD | high, held | parked | off | ENABLE and 4 cycles held |
| 9 | SETTLE | high, running | parked | off | PRESET has been high 192 cycles (768 ns) |
| 7 | SEARCH | high, running | parked | off | band found (START), no band (FAIL), a zero count (HOLD) |
| 5 | START | low, running | parked | off | 2 cycles later |
| 1 | ACQUIRE | low | PFD into VCTRL | off | IN_WIN in 4 cycles in a row, or loss of lock after 1024 cycles or by the range monitor |
| 6 | ENGAGE | low | tracking, CP_GAIN 00 | on | next cycle, its decision dropped |
| 2 | PULL_IN | low | tracking, high gain | on | first reversal of the decisions (LOCK rises), or loss of lock at 64 equal decisions |
| 3 | TRACK | low | tracking, low gain | on | 8 equal decisions |
| 4 | SLEW | low | tracking, high gain | on | next reversal |
| 8 | FAIL | high, running | parked | off | ENABLE cleared (BAND_FAIL or LOCK_FAIL set) |

Clearing ENABLE or a loss of lock returns the sequencer to HOLD from any state, except the fourth
loss of lock in a row without LOCK, which goes to FAIL. No state waits on success alone. PRESET
settles C1 through the VMID divider with a time constant of about 90 ns at tt and 130 ns at ss,
so it is held 192 cycles (5.9 time constants at ss) from its assertion before a count. A restart
after a stall keeps PRESET high and does not wait again. With the BAND override set, SETTLE goes
straight to START. With START_LOCKED, HOLD goes straight to START and PRESET never rises, which is
the loop bench's start.

### Band search

FB advances a 12-bit Gray counter in its own clock domain, whose reset leaves at the second FB
edge. The Gray word crosses into the reference domain through two flops and is turned into binary
in a third. A count is the difference of two samples, so the counter's wrap does not matter.
Frequency falls as the band code rises, and a count above the window's length means the ring is
fast.

| Step | Code under test | Window | Settling before it |
|---|---|---|---|
| 1, 2 | bits 4 and 3 by successive approximation from 10000 | 32 cycles | 12 cycles for the first, 4 for the second |
| 3 to 5 | bits 2 to 0 | 256 cycles | 4 cycles |
| 6 to 8 | the chosen code b, then b-1 and b+1 | 256 cycles | 4 cycles |

The band whose count is nearest 256 is taken (b on a tie, then the lower neighbour). A whole
search takes 1650 cycles (6.6 µs) from SEARCH to START, or 1389 when b is 0 or 31 and has one
neighbour (logic bench, `band_tb`). A zero count is a stalled ring: the sequencer holds the ring
again and restarts, and after 4 stalls in a row it goes to FAIL. No band (BAND_FAIL) is a chosen
band whose count is more than 32 (12.5%) from 256, which the VCTRL range no longer covers from
VMID. The first count waits 12 cycles because the FB counter's reset leaves only at the second FB
edge after the ring's first start (5 cycles at 0.4 times the reference rate) and its count
crosses in 3. While the ring is held FB rests near mid-rail, so its first edge at the release can
be a slow one; it falls inside that first settling and is not counted.

### Background trim

The trim runs only in TRACK with TRIM_EN set and the TRIM override clear.

| Step | Reference cycles |
|---|---|
| Skipping starts | at the fourth reversal of the decisions in TRACK |
| SKIP | high over R1 (its decision and pump pulse are ordinary) |
| Pump withheld | over R2, the next edge, whose decision is read by the trim and not by tracking |
| Code step | at R2's falling edge: up after an early decision, down after a late one |
| Readings | once in 16 cycles until the code has reversed 8 times, then once in 256 |
| After 8 reversals | code set to the mean of the 8 reversal codes, rounded, then a step only when an up/down count of R2 decisions reaches +8 or -8 |

From code 32 to a balance at 26 the logic bench's stand-in loop walked one code a reading and
held 25 or 26 from the mean on, with a reading every 256 cycles (`trim_path_tb`). A step asked
for beyond 0 or 63 leaves the code there and sets TRIM_FAIL without dropping LOCK; the flag
clears when the code next moves. Leaving TRACK drops a reading under way and needs 4 new
reversals before the next one.

### Lock and loss of lock

LOCK rises at the first reversal after handover and falls when injection ends. Loss of lock is
any of:
- IN_WIN low twice within 8 cycles;
- 128 equal decisions in SLEW at high gain, counted only once the decisions have reversed since
  the handover or the trim's last step, because both leave a pull-in of their own (a 1% supply
  step moves the span about 44 ps, which 0.38 ps a decision follows in 116);
- VC_HI or VC_LO, through two flops, while injection is on or in ACQUIRE;
- 1024 cycles in ACQUIRE without IN_WIN in 4 cycles in a row (the PFD settles in about 1 µs,
  250 cycles at 250 MHz);
- 64 equal decisions in PULL_IN, twice the handover excursion (up to about 11 ps) at the weakest
  high-gain step of 0.38 ps, or 256 with CP_GAIN at 01, whose step is a quarter as large.

It stops injection, clears LOCK and the trim's reversal counts, keeps the trim code, counts in
STATUS and returns to HOLD, so PRESET and band search run again (band search only without the
BAND override).

We limit the retries. The fourth loss of lock in a row without LOCK rising between them sends the
sequencer to FAIL with LOCK_FAIL set, where PRESET holds VCTRL at VMID with the ring running and
the pump parked until ENABLE falls. One new start rides out a passing disturbance such as a supply
step, while a cause that survives four starts (a band the search misjudges, a dead pump half)
gives the same loss every time. LOCK_FAIL reads until the next start, so software can read it
after clearing ENABLE. A loss after LOCK counts as the first of a new series.

### Registers

APB subset: PADDR[3:0] byte addresses, 16-bit registers at even addresses, no wait states
(PREADY high). A write takes effect at the falling edge that ends the access phase, and PRDATA is
valid while PSEL is high. Other addresses read 0 and ignore writes.

| Address | Register | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CTRL | [0] ENABLE | rw | 0 | start the loop; 0 holds the ring with PRESET |
| | | [5:1] NDIV | rw | 16 | division ratio, 10 to 18 (stored as written) |
| | | [6] TRIM_EN | rw | 1 | background trim on |
| | | [8:7] CP_GAIN | rw | 00 | tracking gain: 00 and 11 as the sequencer sets it, 01 low only, 10 high only |
| 0x2 | STATUS | [3:0] STATE | r | 0 | sequencer state (table above) |
| | | [4] LOCK | r | 0 | |
| | | [5] TRIM_FAIL | r | 0 | trim code held at an end |
| | | [6] BAND_FAIL | r | 0 | no band, until the next search |
| | | [7] LOCK_FAIL | r | 0 | four losses of lock in a row without LOCK, until the next start |
| | | [15:8] LOSS_COUNT | r, cleared by any write | 0 | losses of lock, saturating at 255 |
| 0x4 | BAND | [4:0] | w: override code, r: band in use | 0 | |
| | | [15] OVERRIDE | rw | 0 | band from this register, no search |
| 0x6 | TRIM | [5:0] | w: trim code, r: trim code in use | 0 | a write sets the trim code |
| | | [15] OVERRIDE | rw | 0 | code held at this register's value, trim stopped |

### Logic bench

`benches/logic.py` (command bench `logic`, no corners) builds each self-checking testbench in
`benches/logic/` with the whole of `rtl/` in Icarus, runs it, and prints the sum of their checks
and failures and the reset test's unknown outputs. A testbench that does not end on its closing
line, or whose exit code disagrees with it, stops the bench. The top-level benches drive FB from a
bank table, and a stand-in for the sampler and pump: a decision is early while the ring's edge
leads the strobe, each pump pulse moves that advance by the gain's step, a trim step moves it by the
LSB, and R2 reads early while the trim code is below the case's balance.

| Testbench | Cases |
|---|---|
| `band_tb` | band search and FB counter alone: 25 searches (neighbour changing the choice, ties, both ends inside and beyond the margin, stalls and restarts, a dropped run, the counter's wrap, FB from 0.2 to 2.6 times the reference, banks out of order), every count within 1 of the table |
| `trim_tb` | trim alone: schedule, walk and mean, up/down count, both ends, clear, run dropped, load |
| `regs_tb` | register block alone: reset values, every field with two patterns, read-backs, LOSS_COUNT, bus phases, other addresses |
| `start_tb` | cold start to LOCK, PRESET before the search, disabled, START_LOCKED, BAND override, ENABLE cleared in lock, NDIV, CP_GAIN modes |
| `search_tb` | a recovered stall, a stalled ring to FAIL, no band at each end, bands 0 and 31 inside the margin |
| `first_decision_tb`, `reversal_tb`, `reentry_tb` | the handover: the first decision dropped and its pulse withheld, LOCK at the first real reversal, loss by IN_WIN and a second handover |
| `trim_path_tb` | SKIP and the withheld pulse in the whole logic, the walk to balance and the mean, TRIM_FAIL with LOCK, TRIM override and TRIM_EN |
| `loss_tb` | IN_WIN misses 7 and 8 cycles apart, VC_HI and VC_LO in tracking, VC_LO in ACQUIRE, the run of 128 in SLEW, 15 ps at handover at CP_GAIN 01 |
| `supply_step_tb` | a 44 ps step either way at 0.38 ps a high-gain decision (SLEW 115 and 116 cycles, no loss), and 66 ps (loss at 128) |
| `acquire_limit_tb` | with a PFD and VCTRL stand-in: IN_WIN three cycles in four (loss at the 1024th ACQUIRE cycle), band 8 given 10.7% fast (VC_LO ends ACQUIRE after 13 cycles), the same with the range monitor silent (loss at 1024, VCTRL at the rail), a search misled by 11% (band search rerun at every loss), FAIL with LOCK_FAIL at the fourth loss, LOCK_FAIL until the next start, a lock starting the series afresh |
| `pull_in_limit_tb` | every decision early as with a dead pump half: loss at 64 equal decisions, four times, then FAIL with LOCK_FAIL and LOSS_COUNT 4, and 256 equal decisions with CP_GAIN at 01 |
| `reset_tb` | every output known after reset, on every register read before any write, and through the preset, band search and acquisition |

With the testbenches around the model (Loop model), `python3 benches/logic.py` gives 70202 checks,
2 failures (the 1% supply drop) and 0 unknown outputs after reset, in about 65 s of CPU time. Most checks are `band_tb`'s every-edge checks of its outputs.
The planted fault `tests/faults/trim_reads_r1.patch` makes the trim read R1's decision in place
of R2's; `trim_tb`, `trim_path_tb` and `model_trim_tb` fail 110 checks on it, and sign-off runs
the three as a test (`python3 benches/logic.py --strict`), since the logic_failures row already
counts the supply-drop misses.

### Loop bench's logic

The loop bench runs the product's logic in Icarus through d_cosim, inside
`benches/biome_ctrl_bench.sv`, with START_LOCKED tied high by the deck. The wrapper writes CTRL
(ENABLE, NDIV 16, TRIM_EN low), then the BAND and TRIM overrides with the bench preset's codes, so the ring is
released at the sixth reference fall and SKIP never rises. The trim on transistors is the period
bench's. `benches/biome_ctrl_tracking.sv` adds the transistor runs' entry into ENGAGE at the first
placed edge. `tests/logic/tracking_start_tb.sv` (run by `tests/test_logic.py`) checks both: the
release at the sixth fall, ENGAGE with the pump off, PULL_IN at high gain with LOCK low, LOCK with
low gain only at the first real reversal, SKIP low through 24 cycles of dither after it, and the
codes equal to the presets. The settling run places 64 reference edges after the release, so its
logic spends at most 62 cycles in ACQUIRE and reads at most 56 equal decisions in PULL_IN, and the
transistor runs enter ENGAGE from START and place 13 edges. Neither the ACQUIRE limit nor the
PULL_IN limit can be reached there. The range monitor now acts in ACQUIRE too, and the loop bench
has not been run since, so no run yet shows VCTRL inside 0.17 to 0.48 V through the settling
run's ACQUIRE.

## Closed loop

The loop bench (`benches/loop.py`, command bench `loop`) measures the closed loop at each corner
in three runs, as the specification allows where the whole transistor deck would take over 30
minutes a corner. All three start from block runs of the same bench on transistors. A DC run of
the bias gives the corner's own VMID (0.3250 V at tt, 0.3088 V at ss_hot and 0.3412 V at ff_cold).
The ring alone, in one session at the band sweeps' 4 ps limit, gives the band nearest 4 GHz at that
VMID by bisection on the band code and the VCTRL that gives 4.000 GHz in it, with the tuning curve
around it. The balance run (ring, divider, window generator, sampler and output buffer, injection
on, VCTRL at that value) gives the trim code at which the sampler's decision changes sign, and
TRIM is preset to it. The period and divider benches pick their bands at the same VMID.

| Run | Blocks | Start | End | Figures |
|---|---|---|---|---|
| Settling | oscillator and divider behavioural, fitted at the corner; every other block transistors | reference 30° (333 ps) late on the second FB edge after the ring's release | LOCK has held 16 injected cycles, or 60 cycles | loop.lock_cycles, loop.injected_cycles, its own hold error, natural frequency and damping |
| Transistor, long | every block transistors | reference in phase on the second FB edge, handed over to injection at that edge's fall, VCTRL preset for 3 ps of injected-cycle error above the balance code's own | LOCK has held 8 injected cycles after its last rise, or 20 injected cycles | loop.count_errors, loop.sign_errors, loop.power_mw, its own hold error, PB against EARLY |
| Transistor, short | the same | the same, 3 ps below the balance code's own error | the same | the same |

The lock rows start from the specification's bench preset: band, TRIM and VCTRL at the corner's
4 GHz values, set by the bench. The product never holds this state itself, because PRESET can only
set VMID and every enable and every loss of lock goes through band search. With the pump parked
its leakage moves C1 (table below), so even a state that the loop once held does not keep.
`make loop-preset-ss` runs the settling run at ss_hot from VMID instead (below).

The behavioural oscillator and divider are the only behavioural parts. In every run the logic (the
product's, inside the bench wrapper of the Logic section, with the trim off and TRIM held by its
override) runs in Icarus through d_cosim, its control outputs reach the MDLL through kit buffers,
and NDIV, BAND and TRIM come from ideal sources. The MDLL starts at full supply with VCTRL and C1
at the preset voltage and the bias and the pump's mirrors at their operating point at the corner,
from a DC run of the bias and pump alone, because from a 1 ns supply ramp the pump's NMOS mirror is
still at 81% of its operating point 30 ns later at tt (design failures). The logic releases the
ring at the reference's sixth falling edge, with the reference at 2 GHz until then. The reference
then stays low until the bench places its edges against the first FB edge that the run shows, in an
ngspice session paused for the purpose.

In the transistor runs the logic is the product's compiled with a second bench wrapper
(`benches/biome_ctrl_tracking.sv`) that moves the sequencer to ENGAGE at the first placed edge's
fall, as after four IN_WIN cycles. Everything after that is the product's own sequence: the first
injected decision is dropped and its pulse withheld, because the first injected edge still finds
the ring's own edge where the placement (like the PFD) left it, and PULL_IN follows at high gain
with LOCK low until the decisions first reverse, when LOCK rises and the gain drops. Each run must
cross the balance and reverse, so a sampler that keeps its first decision or a pump with one dead
half cannot pass. The three runs have no part in common, so the bench runs them side by side.
All use trapezoidal integration at a 2 ps step limit, and a loop run that dies of the simulator's
runaway is repeated from its start at 1.7, 1.4, 1.1 and 0.9 ps in turn. The balance run starts at 1.7 ps, since at ff_cold
it lost its time step at 2.0 ps.

Lock is the reference cycle, counted from the stepped edge, in which the IP's LOCK output rises for
the last time with injection on. A run's hold error is the largest injected-cycle error after it,
over the 16 injected cycles that end the settling run and the 8 that end each transistor run
(counted there from the first placed edge). loop.hold_error_ps is the worst of the three runs'
hold errors, and the bench prints each run's own and names the run that gave the figure. A run
whose LOCK has not held its cycles when its budget ends has no hold error, and the bench then
prints no loop.hold_error_ps, so the hold row fails.

A count error is an injected span other than 16 ring cycles, or a reference cycle with injection
on in which SEL did not open exactly once. A tracking decision is judged where its own injected
cycle's measured error is above 1 ps, and it is right only if its pulse moves C1 the way that
shortens that error by at least half a step. A step is the change of C1 that a full pulse makes
at that gain: the tracking current into C1 with PB held high (a DC run of the bias and pump at the
corner) times the run's median PB width, over C1. The sign figure is the sum of wrong decisions of
both transistor runs, and it is printed only when both runs reversed and decisions of both signs
were judged. The count figure and the power are the worse of the two runs, and the power is the
mean over each run's last 4 reference cycles, all with injection on.

### Results

From one CI run of `.ci/run` on a clean clone (`signoff run`, schematic, stage 1 cleared from TC).
Lock and the cycles after it came from the settling run, the hold error is the worst of the
settling run and the two transistor runs, and the count and sign errors and the power came from
the two transistor runs.

| Corner | VMID, band, VCTRL for 4 GHz, ring gain | TRIM | Lock | After lock | Hold error (settling, long, short) | Count, sign errors (judged down, up) | Power |
|---|---|---|---|---|---|---|---|
| tt | 0.3250 V, 8, 0.3323 V, 4.91 GHz/V | 32 | 31 cycles | 16 | 1.59 ps (1.59, 0.85, 0.88) | 0, 0 (4, 6) | 0.522 mW |
| ss_hot | 0.3088 V, 3, 0.2644 V, 4.19 GHz/V | 42 | 31 cycles | 16 | 3.01 ps (3.01, 1.51, 0.57) | 0, 0 (1, 12) | 0.420 mW |
| ff_cold | 0.3412 V, 16, 0.3351 V, 5.08 GHz/V | 25 | 36 cycles | 16 | 1.48 ps (1.48, 0.64, 0.74) | 0, 0 (4, 6) | 0.668 mW |

At ff_cold the balance run's 1.7 ps attempt died of the simulator's runaway and its 1.4 ps retry
reached its end. Both transistor runs there died at 2.0, 1.7 and 1.4 ps and reached their ends
at 1.1 ps, and at tt the long run died at 2.0 ps and reached its end at 1.7 ps. Every other run of
the bench reached its end at its first step limit. The oscillator fit passed its checks at every
corner, with stage 1's gain (its crossing against REF over the three placements) 0.976 on
transistors and 0.972 in the model at tt, 1.020 and 1.001 at ss_hot, and 0.979 and 0.993 at
ff_cold.

In the settling run at tt the first injected-cycle error that the run shows after handover, in
cycle 19, was 9.6 ps short. High-gain tracking pulled it in by about 0.85 ps a cycle until the
decisions reversed and LOCK rose in cycle 31. After lock the error settled between +1.0 and
+1.6 ps. At ss_hot the first error, in cycle 18, was 14.1 ps short and was pulled in by about
1.1 ps a cycle, then overshot to +3.01 ps after LOCK rose in cycle 31. At ff_cold the first error,
in cycle 19, was 11.2 ps short and was pulled in by about 0.7 ps a cycle, where the pump pulse is
narrowest (finding 18 of the design review), until LOCK rose in cycle 36. The transistor runs
settled within 1.5 ps of their balance after LOCK at every corner, below the settling run, as
`settle_model_offset` records. The settling run's own count of wrong decisions (1 of 21 judged at
tt, 0 of 22 at ss_hot, 0 of 19 at ff_cold) is not a figure, since decisions within a picosecond
of its balance can read wrong where it settles off the transistor deck's.

### Transistor runs

Two runs at each corner, on transistors alone, are handed over to injection at their first placed
reference edge, one preset 3 ps long and one 3 ps short of the balance code's own error. The
bench wrapper (`benches/biome_ctrl_tracking.sv`) puts the sequencer in ENGAGE there, so the first
injected decision is dropped and its pump pulse withheld as in the product, and PULL_IN follows at
high gain with LOCK low. Each run goes on past LOCK until LOCK has held 8 injected cycles after
its last rise with injection on, and ends there, or after 20 injected cycles, so LOCK must rise
by the twelfth. The run is read for LOCK after every reference cycle from the eleventh injected
cycle on, since LOCK rises at the earliest with the third injected decision. Its largest
injected-cycle error over those 8 cycles is its hold error, which enters loop.hold_error_ps. A
decision counts as right only if it moves C1 at least half a full pump step the right way, and
the sign figure is given only when decisions of both signs were judged (cycles with an error
above 1 ps).

The table below is from the CI run of the results above. Every injected span held 16 ring cycles
with one SEL opening a cycle, and every judged decision was right. No run alternated from one
reference cycle to the next, where the earlier stage 1 at ss_hot swung from -8.21 to +6.96 ps.

| Corner, run | Injected-cycle errors (ps), LOCK's last rise marked \| | Hold error |
|---|---|---|
| tt, long | +2.17, +2.10, +1.67, +1.06, +0.36, -0.40 \| -0.85, -0.85, -0.75, -0.59, -0.40, -0.20, -0.08, -0.11 | 0.85 ps |
| tt, short | -4.07, -3.93, -3.44, -2.81, -2.04, -1.28, -0.47, +0.34 \| +0.82, +0.88, +0.78, +0.62, +0.46, +0.27, +0.07, -0.13 | 0.88 ps |
| ss_hot, long | +0.48, +1.36, +0.94, +0.41, -0.23, -0.93 \| -1.43, -1.51, -1.48, -1.38, -1.21, -1.03, -0.82, -0.67 | 1.51 ps |
| ss_hot, short | -4.97, -3.45, -3.14, -2.55, -1.85, -1.09, -0.27 \| +0.36, +0.51, +0.57, +0.54, +0.45, +0.32, +0.17, +0.00 | 0.57 ps |
| ff_cold, long | +2.49, +2.17, +1.66, +1.02, +0.34, -0.36 \| -0.64, -0.48, -0.29, -0.09, -0.01, -0.09, -0.24, -0.30 | 0.64 ps |
| ff_cold, short | -3.64, -3.65, -3.12, -2.46, -1.75, -1.03, -0.30, +0.43 \| +0.74, +0.58, +0.39, +0.20, +0.01, -0.17, -0.25, -0.16 | 0.74 ps |

The first steps are small because VCTRL follows C1 through R with C2 (about 6.5 ns at tt). A full
pulse at high gain steps C1 by 0.169 mV at tt (20.11 µA for 209.8 ps into 25 pF) and 0.250 mV at
ss_hot (20.59 µA for 364.1 ps into 30 pF).

| Corner | PB width | Tracking step, high gain | Tracking step, low gain | PB after EARLY settled, least |
|---|---|---|---|---|
| tt | 209.8 ps | 0.78 ps | 0.20 ps | 61.0 ps |
| ss_hot | 364.1 ps | 0.99 ps | 0.25 ps | 91.3 ps |
| ff_cold | 120.6 ps | 0.63 ps | 0.16 ps | 40.3 ps |

The tracking step is the injected-cycle error that one full pulse moves, from the measured
tracking current, PB width and ring gain, with C1 against C1 and C2 together. PB now starts from
the sampler's completion, and its start after EARLY has settled (EARLY's crossing of 10% or 90%
of the supply) is measured in every decision that moved EARLY: the first pumped decision of the
short run and the reversal of each run, at 0.06 to 0.74 ps from balance. Every other decision
held EARLY from the one before. With PB started a fixed time after STB, the same runs had shown PB
starting up to 22.1 ps before EARLY had settled near balance (finding 27 of the design review).

### C1 drift with the pump parked

The leakage into C1 and VCTRL comes from the same DC run of the bias and pump with the pump parked
(tracking mode, CP_GAIN 00, PB low) and C1 at the corner's 4 GHz voltage. It is given over C1 and
C2 together, since with the pump parked both nodes drift together. A positive rate raises C1.

| Corner | Leakage into C1 and VCTRL | Drift | Over a 10 µs sleep | Run |
|---|---|---|---|---|
| tt | +0.165 nA | +0.0062 mV/µs | +0.06 mV | loop bench at tt |
| ss_hot | +20.7 nA | +0.65 mV/µs | +6.5 mV | loop bench at ss_hot, C1 at 0.2639 V |
| ff_cold | -0.102 nA | -0.0048 mV/µs | -0.05 mV | loop bench at ff_cold |

At ss_hot 6.5 mV moves the ring by 27 MHz (4.19 GHz/V in band 3), which is about 27 ps of
injected-cycle error, so after a 10 µs sleep the loop would no longer be near the preset that the lock rows
start from.

### Start from VMID at ss_hot

`make loop-preset-ss` runs the loop bench at ss_hot with the settling run alone, started with
VCTRL and C1 at the corner's VMID (0.3088 V) as PRESET leaves them, in the band nearest 4 GHz at
VMID, with the reference stepped 30° late as in the settling run. Its one run (schematic, 2.0 ps
limit, reached its end, with PB still started a fixed time after STB and before stage 1's REF
latch) did not lock in 60 cycles:

| Figure | Value |
|---|---|
| Band nearest 4 GHz at VMID, and its frequency there | 3 (4.198 GHz, band 4 runs at 3.775 GHz) |
| VCTRL for 4 GHz in band 3 | 0.2631 V, 45.7 mV below VMID |
| Lock | none in 60 cycles, injection never enabled |
| PFD phase error (REF's lag behind FB) | 344 ps at the step, 1.47 ns at its peak near cycle 14, 433 ps in cycle 60 |
| C1 in cycle 60 | 0.2716 V, still 8.5 mV above the 4 GHz voltage |

The ring starts 4.9% fast, so the phase error grows to more than a third of a period before the
pump has moved C1 far enough, and the PFD then pulls it in at about 25 ps a cycle. The run shows
that the 40-cycle lock of the specification is not met from the product's own start at ss_hot,
which goes through band search and PRESET. The bands near 4 GHz at ss_hot are 11 to 16% apart,
so VMID can leave the ring up to 8% off. This stands in `signoff/pending` (`preset_start`). The
run took 22.6 minutes of wall time (the settling run about 18 of them).

The behavioural oscillator models the two effects of stage 1 that an earlier cut left out (design
failures): the first cycle after an injected edge against the rest (+0.38, +1.10 and -0.07 ps at
tt, ss_hot and ff_cold), and the gated REF, which follows REF only while SEL is high, so a REF edge
with SEL low moves the ring by under 0.1 ps. The fit also holds the skew between the ring's two
loops of edges at stage 4 (1.38, 1.82 and 2.22 ps), which sets where the sampler balances. One offset is left.
The model loads REF with a plain capacitor, so in the settling deck REF rises in 5.6 ps against
7.45 ps on transistors and the window generator strobes about 0.7 ps early, which holds the
settling run about 0.6 ps above the whole deck at tt (`settle_model_offset` in `signoff/pending`).

![Lock transient, settling run at tt](lock.png)

`doc/lock.png` was drawn by `python3 -m measure.plot` from the tt settling run of the CI run in
the results above (lock in 31 cycles, its own hold error 1.59 ps); `make loop-split-tt` repeats the
run and the plot.

### Fitted oscillator and divider

The behavioural oscillator is four stages, each rail a capacitor charged by a smooth current that
scales with a tuning table, with stage 1's mux selecting REF's ramps while SEL is high and HOLD
holding stage 1. Each tap is a threshold stage with its own rise and fall delay and slew, driving
its pin through a unity buffer. The divider is a master-slave counter of smooth latches clocked by
TN3, reading N from the NDIV levels, with FB and TC timed from the clock crossing that each follows.
The bench fits both at every corner to its ring session and balance run, calibrates the oscillator by
short runs of the model alone, and then checks each fitted figure in a run of the model alone,
failing beyond 0.05% on the free period, 3% on the gain and 0.3 ps on any delay.

| Figure (transistors / model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| free period between injected edges (ps) | 249.776 / 249.776 | 250.123 / 250.123 | 249.668 / 249.667 |
| ring gain (GHz/V) | 4.913 / 4.917 | 4.185 / 4.184 | 5.080 / 5.086 |
| REF to p1 fall, injected (ps) | 42.21 / 42.21 | 48.36 / 48.37 | 40.15 / 40.17 |
| n4 to p1 fall, ring path (ps) | 32.88 / 32.88 | 34.20 / 34.20 | 33.77 / 33.75 |
| n3 to TN3 rise, tap (ps) | 17.29 / 17.29 | 20.40 / 20.39 | 14.81 / 14.81 |
| n4 rise to p4 fall, stage-4 skew (ps) | 1.38 / 1.37 | 1.82 / 1.83 | 2.22 / 2.15 |
| cycle after an injected edge against the rest (ps) | +0.38 / +0.39 | +1.10 / +1.08 | -0.07 / -0.06 |
| stage 1's gain, its crossing against REF | 0.976 / 0.972 | 1.020 / 1.001 | 0.979 / 0.993 |
| largest miss of the 41 checked ring delays and shifts (ps) | 0.068 | 0.087 | 0.076 |
| TN3 rise to FB rise, divider (ps) | 29.96 / 29.96 | 38.97 / 38.97 | 24.12 / 24.14 |
| largest miss of the 4 divider delays at N = 16 (ps) | 0.015 | 0.016 | 0.025 |

These are the fit and check of the CI run in the results above, in which the fit passed its check
at every corner, a REF pulse that spans a rise of TC left out (below). The divider counted exactly N at N = 10, 11, 16, 17 and 18 in its check run at
every corner. The model's free period at the settling run's 2 ps step limit is 0.022% longer than
at the 1 ps of its fit and check (tt), which the loop takes up in VCTRL. The fit and check cost
about one CPU-minute a corner before the placed cycles, and about two with them (93 s at tt and
130 s at ss_hot, each fit run alone on one core).

Stage 1's mux is fitted at three REF placements at every corner. In the model the ring half lets
go of stage 1 as SEL rises and the REF half takes it over a fitted mux lag, the stage slewing
meanwhile at the REF half's share of its injected rate, so a REF that comes while the REF half is
still turning on drives a slower edge. The gated REF's ramps clear from TC while SEL is low, as
stage 1's latch does, and the fit drives the model's TC at the balance run's own TC timing before
each injected edge (TC rises 108 ps before REF at tt). Without a trim reading to follow it, the
balance run ends with two placed cycles, REF 5 ps after and 5 ps before its steady phase, each
placed against the injected edge before it, since the ring and its select window run free from
that edge. They stay out of the balance itself and cost about one CPU-minute a corner (two 4 ns
cycles of the balance deck at 25 to 29 CPU-s each, at tt and ss_hot). The fit moves the mux lag
with the REF ramps, the injected speed and the REF kick until the model's injected delays and its
gain meet the transistors', in runs of the model that place REF where the transistors'
placements landed, each after two steady cycles. The gain is that of stage 1's crossing (p1
falling through n1, the edge that the ring carries on), taken from the line through the steady
cycles' mean and the two placed cycles. The check fails where the model's gain misses the
transistors' by more than 0.05, which would hand a 5 ps injected-cycle error back 0.25 ps off.
The model has one REF half for both rails, and its REF half can only slow a REF that comes early,
so it carries gains up to 1 and not the split between p1's and n1's gains, which the check prints
beside the crossing's, unchecked. The calibration aims a gain above 1 at 1, so at ss_hot the mux
lag stays at its first guess, half of REF's time after SEL opens.

| Stage 1 against REF's placement (schematic, `make ring-fit`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| REF after SEL opens, steady cycles | 44.4 ps | 28.2 ps | 53.7 ps |
| Placements from the steady phase | +4.82, -5.08 ps | +4.93, -5.14 ps | +4.83, -5.06 ps |
| Gain of the crossing, transistors / model | 0.976 / 0.972 | 1.020 / 1.001 | 0.979 / 0.994 |
| Gain of the p1 fall, transistors / model | 0.953 / 0.958 | 0.988 / 1.000 | 0.958 / 0.990 |
| Gain of the n1 rise, transistors / model | 0.997 / 0.982 | 1.050 / 1.002 | 0.999 / 0.998 |
| Fitted mux lag | 27.0 ps | 14.1 ps | 26.9 ps |

All three columns are from the same stage 1, from the fit mode's own runs, which took 6.4, 6.1 and
7.7 CPU-minutes (at ff_cold the balance run died of the runaway at 1.7 ps and reached its end at
1.4 ps). The ss_hot column's model figures come from the balance table refitted alone with a
straight-line tuning table through the measured gain, which moves only the KVCO row; the CI run
gave 1.020 and 1.001 there too.

In the first ss_hot fit one REF pulse with SEL low moved the transistor ring by 0.33 ps against
the model's 0.00 ps (0.3 ps allowed), a pulse that spanned a rise of TC 392 ps after REF's; the
other four moved it by 0.09 ps or less, and at tt and ff_cold the pulse with a TC rise in it moved
it by 0.08 and 0.05 ps. TC's rise reloads the divider and clears stage 1's latch, so a pulse that
spans one, or whose free runs either side would hold one, is now left out of the feedthrough
figures and the check (`signoff/pending`, tc_kick).

### Acquisition

The bench fits the loop's response to a phase step to the PFD's phase error (REF's lag behind
FB) at each reference edge of acquisition in the settling run, and prints it beside the hand
figures from the measured ring gain, a 20 µA pump and the filter at the corner. The logic keeps
the pump parked over the first two reference edges after the ring's release, so the response
starts at the third edge after the stepped one, from the lag measured there, and only the natural
frequency and the damping are free. The model is the charge-pump loop with the filter's own C2
across R and C1 (C2 at 0.06 of C1, a third pole at R C1 C2 / (C1 + C2), 6.5 ns at tt), because a
PFD pulse charges C2 first and the proportional kick reaches C1 only through R.

| Corner | Fitted natural frequency, damping (rms off the fit) | Hand figures | Run |
|---|---|---|---|
| tt | 16.67 Mrad/s, 0.684 (3.5 ps) | 15.2 Mrad/s, 0.88 | loop bench at tt, settling run |
| ss_hot | 18.33 Mrad/s, 0.522 (1.1 ps) | 12.8 Mrad/s, 1.06 | loop bench at ss_hot, settling run |
| ff_cold | 17.25 Mrad/s, 0.629 (4.7 ps) | 17.3 Mrad/s, 0.64 | loop bench at ff_cold, settling run |

The figures are from the CI run. At tt the fit lies 10% above the hand figures in natural
frequency and 22% below them in damping, and at ff_cold 0% and 1% below, so tt now misses the 20%
that the specification allows between model and transistors in damping. An earlier second-order
response from the same start fitted 19.4 Mrad/s and 0.47, 7.1 ps rms off, and an earlier fit that
freed a dead time of 2.4 to 6.5 ns in place of C2's pole fitted 17.9 Mrad/s and 0.72 at tt. At
ss_hot the fit lies 43% above the hand figures in natural frequency and 51% below them in
damping, though it holds the run within 1.1 ps rms, so the loop there is not the one that the
hand figures describe (cause not found). The row stays in `signoff/pending`. The real-number model
takes its gains from the block runs and lands near the hand figures at ss_hot (Loop model).

### Whole transistor deck at tt

`make loop-tt` runs the settling run on the whole transistor deck for up to 60 cycles, the run
that the split stands in for. It was last run before stage 1's REF latch and the present window,
and was not repeated with them. That run on the committed benches after an earlier CI run (clean clone,
schematic, 2.0 ps, reached its end, with the same start as the CI's settling run) locked in 29
cycles and held 16 injected cycles after lock within 1.63 ps, with 0 count and 0 sign errors (by
the earlier rule, with no half step) and 0.519 mW. The first injected-cycle error that it shows, in cycle 20, was 6.7 ps short, and after
lock the error settled near +0.2 to +0.4 ps. That CI run's settling run at tt locked in 30 cycles,
held within 1.83 ps and settled near +0.7 to +1.0 ps, the offset that `settle_model_offset`
records. The whole run took 38 CPU-minutes on an otherwise nearly idle machine (43 with the
bench's ring session and balance run), ending after 44 of its 60 cycles.

![Lock transient, whole deck](lock_whole.png)

`doc/lock_whole.png` was drawn by `python3 -m measure.plot` from that run. The upper plot shows
VCTRL and the C1 node, the lower one the error of each injected cycle and the cycle in which LOCK
rose. Power is the MDLL's mean supply power over the last 8 reference cycles, with the output
buffer and its 50 fF loads, in injection mode.

The comparison with the real-number model is under Loop model. No random jitter is given: these
runs are noiseless.

## Loop model

The real-number model (`model/`, SystemVerilog, one module a block, top `biome_mdll_model`)
closes the product's own logic (`rtl/`) around the analog loop for the runs that transistors
cannot afford: cold start with band search and trim, lock over many reference cycles, and the
logic bench's loops. It decides from edge times alone. Every event (a REF rise, a ring edge, a
strobe, a pump pulse) is scheduled at its own time, and VCTRL is carried between events by the
exact solution of the filter, so there is no time step.

### Equations

| Block | Model |
|---|---|
| Ring | stage 4's own edge follows stage 1's after the phase integral of 1 / (1/f - d_ring) reaches 1, with f = f_band(VCTRL) (1 + k_vdd (VDD - VDD0)) and VCTRL on its closed-form path |
| Tuning | each side of VMID is a quadratic that leaves the band's VMID frequency with slope g f_band(VMID) and meets the band's frequency at VC_LO or VC_HI, and the curve runs straight on beyond them |
| Stage 1 | with SEL open and REF in it, the next edge is t_own + G (t_REF + d_ref - t_own), else t_own = t_4 + d_ring; each REF rise with SEL low adds K to the cycle, and the first cycle after an injected edge is d1 longer |
| Window | SEL opens sel_lead before the expected own edge and stays open sel_width; STB follows REF by strobe(TRIM); PB follows STB by pb_delay for pb_width |
| Sampler | EARLY if 0 < t_STB - t_4 - flip < T/2, after decision_delay; at R2 the margin t_STB - t_4 - flip carries r2_offset - d1 + K |
| PFD | UP and DN from the REF and FB rises, reset 30 ps after both |
| Pump | acquisition: I_up or I_down into VCTRL; tracking: I_track(gain) into C1 while PB is high, pushing unless EARLY |
| Filter | R in series with C1, C2 across: the charge rises at I/(C1 + C2) and the voltage across R relaxes with R C1 C2/(C1 + C2) towards R (I_v C1 - I_c1 C2)/(C1 + C2) |
| Bias | VMID after bias_start, PRESET pulls VCTRL and C1 to VMID with preset_tau, VC_HI and VC_LO compare VCTRL with vc_high and vc_low |

The ring has a phase-noise input in seconds a cycle, held at zero here. The assertions check every
parameter against the specification and the plan (bands monotonic in code and VCTRL, 10% overlap,
2.5 to 4.5 GHz covered, pump halves within 10%, trim range 38 ps and every step 0.6 to 1.0 ps
and rising, stage 1's gain 0.9 to 1.1, d1 within 0.3 ps, PB after EARLY has settled, the select
window around the ring's edge) and the loop's invariants in every run (one SEL a reference cycle,
one injected edge per SEL, edges in order, the filter's charge equal to the charge delivered, VDD
inside its range). `model.assert_failures` counts every firing of every run.

### Parameters by corner

The model bench (`python3 benches/loop.py model`, command bench `model`) measures the parameters
at each corner on transistors through the corner's header and netlist, then runs the model. The
table gives them from one run at each corner (`make model-params CORNER=c`, schematic), which
wrote `model/params/<corner>.json`. The loop and logic benches take those committed files.

| Parameter | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| VMID (V) | 0.3250 | 0.3088 | 0.3412 | DC run of the bias |
| VC_LO, VC_HI (V) | 0.170, 0.480 | 0.162, 0.456 | 0.178, 0.504 | bias operating point |
| Ring gain at VMID (/V) | 1.239 | 1.108 | 1.315 | ring session, band nearest 4 GHz, 7 VCTRL points, slope at VMID |
| Frequency against supply (/V) | 1.664 | 1.827 | 1.418 | ring at that band and 4 GHz, supply 1% either side |
| Reference path d_ref (ps) | 40.77 | 46.59 | 38.01 | balance run |
| Ring path d_ring (ps) | 30.29 | 30.84 | 30.54 | balance run |
| Sampler flip after the own stage-4 edge (ps) | 39.86 | 52.75 | 32.22 | balance run |
| Sampler decision delay (ps) | 40.7 | 59.6 | 27.4 | balance run, STB to EARLY |
| Strobe at code 0 and 63 (ps) | 23.22, 72.06 | 28.76, 85.38 | 18.89, 66.65 | strobe sweep, moved onto the balance run, TRIM from ideal sources |
| Largest strobe step (ps) | 1.068 | 1.184 | 0.994 | strobe sweep, TRIM from ideal sources |
| PB after STB, PB width (ps) | 128.8, 209.6 | 183.4, 350.7 | 92.7, 120.5 | balance run (delay), strobe sweep (width) |
| SEL opening ahead of the own edge, and width (ps) | 84.9, 149.6 | 74.6, 146.9 | 91.5, 151.5 | balance run, steady injected cycles |
| Stage 1's gain G | 0.976 | 1.022 | 0.978 | balance run, REF placed 5 ps either side |
| K (REF with SEL low) (ps) | +0.028 | -0.008 | +0.019 | balance run, probes with SEL low |
| First cycle d1 (ps) | +0.38 | +1.10 | -0.07 | balance run, spans after injected edges |
| R2 reading's offset (ps) | -0.09 | -0.41 | -0.09 | trim reading on transistors, settled pair |
| Acquisition pump up, down (µA) | 20.11, 20.36 | 20.95, 20.59 | 21.87, 22.16 | pump operating point, acquisition |
| Tracking high, push and pull (µA) | 20.11, 20.36 | 20.95, 20.59 | 21.87, 22.16 | pump operating point, PB high |
| Tracking low, push and pull (µA) | 5.03, 5.09 | 5.26, 5.15 | 5.47, 5.54 | pump operating point, PB high |
| R, C1, C2 | 4.60 kΩ, 25.0 pF, 1.50 pF | 5.52 kΩ, 30.0 pF, 1.80 pF | 3.68 kΩ, 20.0 pF, 1.20 pF | the corner's rscale and cscale |
| PRESET time constant (ns) | 90.3 | 137.7 | 54.4 | bias, pump and filter with PRESET rising 0.1 V either side of VMID, slowest fit |
| Bias start (ns) | 0.99 | 0.99 | 0.99 | bias from a 1 ns supply ramp |

The band table holds all 32 bands at VC_LO, VMID and VC_HI (ring band sweeps at the 4 ps limit).
The strobe table holds all 64 codes from one sweep of the window generator with stage 1's mux and
the sampler, moved onto the balance run's strobe delays at the codes that run measured, since
that run carries the ring's own loads. The pump's tracking and acquisition currents come from
operating points of the pump and bias. R, C1 and C2 are the corner's scaled ideal values.

### Cold start, spur and assertions

Each corner's model runs from power-up: PRESET, band search at VMID with the measured band table,
acquisition, handover, pull-in and the background trim, until LOCK and the settled trim have
held 16 injected cycles.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 | 7.54 µs (band 16) | 7.89 µs (band 8) | 7.74 µs (band 31) |
| 16 | 7.74 µs (band 8) | 7.89 µs (band 3) | 7.56 µs (band 16) |
| 18 | 7.73 µs (band 6) | 7.94 µs (band 3) | 7.70 µs (band 14) |

`model.cold_start_us`, the slowest of the three, is 7.74 µs at tt, 7.94 µs at ss_hot and 7.74 µs
at ff_cold against the specification's 20 µs (model at the corner's supply, with the committed
parameters in `model/params/` from the schematic, run outside CI; CI's model bench measures the
parameters afresh). The time is LOCK's last rise, and each run went on until
the trim had settled and held 16 injected cycles.

Band search takes most of it (about 6.6 µs from SEARCH to START at every corner and N). After
lock the logic moves between TRACK and SLEW every 80 to 120 ns at every corner: each step of the
trim's dither moves the balance by one code, about 0.75 ps, which the low tracking gain follows
in more than 8 equal decisions. LOCK stays high through it.

The spur is taken at N = 16 in lock, with the trim held at the worse code of the pair on which
the period bench's reading settles and the model's sampler flip moved until the model's
injected-cycle error there equals the one measured directly on transistors. It is the component
at 250 MHz of the output edges' time error over 72 reference cycles, as phase modulation in dBc.
Holding the code is the worse case, because a trim that steps between the two codes averages
their errors.

| Corner | Settled pair, worse code | Direct error there | Model's own error at that code | Spur |
|---|---|---|---|---|
| tt | 32 and 33, code 33 | -0.573 ps | -0.101 ps | -59.6 dBc |
| ss_hot | 41 and 42, code 41 | +0.677 ps | +1.493 ps | -43.1 dBc |
| ff_cold | 24 and 25, code 24 | +0.541 ps | +0.747 ps | -54.5 dBc |

The specification states the spur at tt, where it is -59.6 dBc against -35 dBc. The model's own
error at the held code differs from the direct one by up to 0.8 ps (ss_hot), which is the part
that the composition from block delays misses. The spur is lower than a sawtooth of the same error
would give (about -43 dBc at 0.57 ps), because the short first cycle d1 after each injected
edge partly offsets it. With trim bit 4's varactors planted on bit 5's code line
(`tests/faults/trim_bit_miswired.patch`), the reading settles between codes 31 and 32 at +13.8
and -10.8 ps, and the spur rises to -24.9 dBc, so the row fails (model bench at tt, 12.8
CPU-minutes).

`model.assert_failures` is 10 at tt, 60 at ss_hot and 0 at ff_cold, counting every firing in the
five runs of each corner. Every firing is a parameter assertion, and no loop invariant fired. At tt
they are d1 (+0.38 ps against 0.3 ps) and the strobe step from code 0 to 1 (1.07 ps against the
plan's 0.6 to 1.0 ps), and at ss_hot d1 (+1.10 ps) and the strobe steps over codes 0 to 18 (1.02
to 1.18 ps). Both stand in `signoff/pending`.

### Agreement with the transistors

The loop bench runs the model's step response from the settling run's own start (band, TRIM and
VCTRL of the bench preset, the reference 30° late on the second FB edge) with the corner's
committed parameters, and compares REF's lag behind the ring's FB edge and VCTRL at each
reference edge. The phase gap is taken against each run's final lag, as a share of the 333 ps
step, and the VCTRL gap as a share of the settling run's largest VCTRL excursion.
`loop.step_agreement_pct` is the larger. Natural frequency and damping are fitted to both runs
over the same edges, from the first that the PFD drives to the settling run's handover.

| Corner | Agreement | Phase gap | VCTRL gap | Settling run: natural frequency, damping | Model: natural frequency, damping |
|---|---|---|---|---|---|
| tt | 15.0% | 15.0% (edge 17) | 11.8% of 7.95 mV | 16.65 Mrad/s, 0.683 | 16.65 Mrad/s, 0.667 |
| ss_hot | 67.2% | 57.6% (edge 17) | 67.2% of 7.86 mV | 19.42 Mrad/s, 0.494 | 8.38 Mrad/s, 0.762 |
| ff_cold | 3.9% | 3.9% (edge 18) | 2.9% of 8.57 mV | 17.18 Mrad/s, 0.628 | 16.09 Mrad/s, 0.604 |

The settling runs are the loop bench's at tt (`make loop-split-tt`) and its settling run alone at
ss_hot and ff_cold (`make loop-settle`), schematic with the behavioural oscillator and divider, and
the model ran from the same start with the committed parameters, outside CI. The specification
allows 20%, so tt and ff_cold meet it and ss_hot does not. At ss_hot the loop sits at 0.264 V,
45 mV below VMID, where the model's tuning (the table's three points and the gain at VMID) runs
0.25% fast and 18% low in gain. Started at the VCTRL where its own frequency is 4 GHz, the model
fits 13.7 Mrad/s and 0.58, near the hand figures' 12.8 Mrad/s, and still agrees only within 59%, because the settling run itself fits 19.4 Mrad/s there,
43% above the hand figures (the acquisition_gain row of `signoff/pending`).

### Logic bench around the model

The logic bench runs the product's logic closed around the model in Icarus, with each corner's
committed parameters.

| Testbench | Cases and outcome |
|---|---|
| `model_trim_tb` | no offset (settles on the model's best code), t_os +4 ps with e -4 ps and t_os -4 ps with e +4 ps (each settles within one code of the best), t_os putting the null three steps past code 63 (TRIM_FAIL at 63 with LOCK held) |
| `model_handover_tb` | 15 ps late and 15 ps early at handover: pulled in within 18 and 15 decisions, no loss of lock |
| `model_supply_tb` | a 1% supply step up and down after lock at the corner's decision gain and at the weakest crossing's 0.38 ps a decision |
| `model_band_tb` | a bank too slow everywhere (BAND_FAIL), a stalled ring from the start and in lock (no LOCK, FAIL after four searches), a ring 8% slow in lock (loss, band search again, lock in the next band) |
| `model_limits_tb` | band 8 11% slow and 11% fast (acquisition ends by the range monitor, band search reruns), bands past VC_HI and VC_LO, a pump half that never moves C1 in PULL_IN with the balance moved 10 ps (loss at 64 decisions) |
| `model_start_tb_<corner>` | VCTRL from START to LOCK inside VC_LO to VC_HI at N = 10, 16 and 18, for each corner's parameters |

`python3 benches/logic.py` (outside CI, committed parameters): 70202 checks and 2 failures, both
in `model_supply_tb`. A 1% rise is followed in SLEW (61 cycles at tt's 0.76 ps a high-gain
decision, 120 of the 128 allowed at the weakest crossing's 0.38 ps). A 1% drop loses lock by
IN_WIN within 4 cycles at both gains: the ring's span slips 47.1 ps in one reference period while
REF sits 44 ps into the select window, so the next windows open after REF. This stays in
`signoff/pending` (design failures). In `model_trim_tb` the trim settles on the model's best code
with no offset and within one code of it with 4 ps of t_os either way, and with the null three
steps past code 63 it ends in TRIM_FAIL at 63 with LOCK held after 39 pull-in decisions.
