# biome-pulse

biome-pulse is a multiplying DLL on the ASAP7 predictive FinFET kit that clocks the cores of a
many-core accelerator at 4 GHz from a 250 MHz reference. It runs at 0.7 V (5% either way) from
-20 to 105 °C, and multiplies by N = 10 to 18 for outputs from 2.5 to 4.5 GHz.

A four-stage pseudo-differential inverter ring runs free for N cycles, and then the reference
edge replaces the ring's own edge through a mux in the first stage. The ring's jitter is cleared
every reference cycle instead of accumulating, and the loop only has to hold the ring's free
period at T_ref/N. Frequency is acquired by a PFD and charge pump at a 5 MHz bandwidth with
injection off. After four reference edges inside the select window the sequencer enables
injection and hands the pump to a sampling detector, which compares the ring's own stage-4 edge
with a trimmed strobe in every injected cycle and nulls the injected cycle's period error.

```
  REF ─┬───────────────────────────┬─────────────────────┐
       │   ┌─────────┐  SEL   ┌────┴──────┐        STB  ┌┴────────┐
       │   │ window  ├───────►│ ring      │            │ sampler │
       │   │ gen     ├────────┼───────────┼───────────►│ EARLY   │
       │   │ + trim  │        │ mux in    │  stage 4   │         │
       │   └───▲─────┘        │ stage 1   ├───────────►└────┬────┘
       │    TC │ phase        │ band bank │                 │
       │   ┌───┴─────┐        └──┬───▲────┘                 │
       │   │ divider │◄──────────┤   │ VCTRL                │
       │   │ TSPC ÷N │           │ ┌─┴──────┐  ┌────────────▼──┐
       │   └───┬─────┘           │ │ loop   │◄─┤ charge pump   │
       │    FB │                 │ │ filter │  │ preset, range │
       │   ┌───▼─────┐  UP DN    │ └────────┘  │ monitor       │
       └──►│ PFD     ├───────────┼────────────►└───────────────┘
           └─────────┘      ┌────▼─────┐           ▲ bias
                            │ out buf  ├──► CLK_P CLK_N
                            └──────────┘
  logic on the reference's falling edge: sequencer, lock detection, tracking gain
```

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated
wire loads, no layout). The run that made each is named; `doc/datasheet.md` has the tables by
corner and wire load.

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| Lowest ring frequency, every corner, 1x and 2x wire load | at most 2.5 GHz | 2.25 GHz (ff_cold, 1x) | ring bench, schematic |
| Highest ring frequency, same | at least 4.5 GHz | 5.43 GHz (ss_hot, 2x) | ring bench, schematic |
| Least overlap of neighbouring bands, same | at least 10% | 15.7% (ss_hot, 1x) | ring bench, schematic |
| Lock in injection mode from preset band, trim and voltage, 30° late, typical | 40 cycles | 34 cycles | loop bench, settling run, schematic with behavioural oscillator and divider |
| Lock, every corner | 40 cycles | 34 (tt), 34 (ss_hot), 40 (ff_cold) | settling run |
| Injected cycles after lock | at least 10 | 17 at every corner | settling run |
| Largest injected-cycle error after lock | 5 ps | 3.15 ps (tt), 3.05 ps (ss_hot), 2.79 ps (ff_cold) | settling run |
| Count and sign errors | 0 | 0 and 0 at every corner | loop bench, transistor run, schematic |
| Power at 4 GHz in injection mode, typical | 12 mW | 0.52 mW (0.42 mW at ss_hot, 0.664 mW at ff_cold) | transistor run, schematic |
| Injected-cycle period error after trim | 2 ps | 0.49 ps (tt), 0.49 ps (ss_hot), 0.51 ps (ff_cold) at nominal devices; the mismatch seeds are not run | period bench, schematic |
| Integrated jitter, typical | 3 ps (2.5 stretch) | not built | model bench |
| Reference spur, typical | -35 dBc | not built | model bench |
| Cold start | 20 µs | not built | model bench |

The divider counts exactly N from the ring's own clock for N = 10, 11, 16, 17 and 18 at every
corner (divider bench, a row of the project's own configuration).

The loop bench measures the closed loop in two runs at each corner. The settling run has a
behavioural oscillator and divider, fitted at the corner to the bench's own ring and balance runs
on transistors, and every other block on transistors. It steps the reference 30° late and runs
until LOCK has held 16 injected cycles. The transistor run has every block on transistors, starts
in phase with the loop 3 ps off its balance, and runs 10 injected cycles. The behavioural
oscillator and divider of the settling run are the only behavioural parts, and the logic runs in
Icarus through d_cosim in both runs. The settling run at tt locks in 34 cycles (`doc/lock.png`),
and the 60-cycle run of the whole transistor deck that it stands in for (`make loop-tt`) locks in
32 and holds within 1.65 ps (`doc/lock_whole.png`). The behavioural oscillator leaves out two small
effects of the transistor ring, so the settling run holds about 1.5 ps further from zero and
reverses later; at ff_cold its lock lands on the limit. `doc/datasheet.md` gives both runs by
corner, each fitted figure beside its transistor run, and the acquisition's natural frequency and
damping beside the hand figures.

Rows not met, and parts of the specification not built yet, stand in `signoff/pending`, which CI
prints.

## Tools

The project needs ngspice 45 with OSDI and XSPICE (d_cosim with Icarus), xschem, Icarus Verilog,
Yosys, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the project's
sign-off command. Only `SIGNOFF PASS`, the last line that `signoff run` prints, is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine, `make ci` and `make loop-split-tt`. The make
targets are:

| Target | What it does |
|---|---|
| `make ci` | installs, builds, runs the tests, then `signoff run signoff/biome_pulse.toml` whole, and prints `signoff/pending` (this is what `.ci/run` calls) |
| `make loop-split-tt` | installs, builds, runs the loop bench at tt as CI does (ring and balance runs, the settling run and the transistor run) and writes the settling run's lock transient `doc/lock.png` |
| `make loop-tt` | the same, but the settling run is the whole transistor deck for up to 60 cycles and the transistor run is left out; writes `doc/lock_whole.png` (about 50 CPU-minutes) |
| `make test` | installs, builds the netlists and the logic, and runs the tests in `tests/` |
| `make block-benches` | prepares the block testbenches in `benches/*.sp` |

Each block also has a testbench of its own in `benches/*.sp` (plain ngspice decks, run from
`benches/` with `ngspice -b` after `make block-benches`, with a `.spiceinit` that loads the
kit's OSDI model). They are not part of CI.

## Layout

| Path | Contents |
|---|---|
| `xschem/cells/` | the ten leaf cells |
| `xschem/symbols/` | FinFET, resistor and capacitor symbols for ASAP7 |
| `spice/` | the levels above the leaf cells (`ring.spice`, `mdll_core.spice`, `mdll.spice`), the loop bench's fixed deck (`loop.spice`), and the settling run's behavioural oscillator and divider (`ring_model.spice`, `divider_model.spice`, `mdll_model.spice`) |
| `rtl/` | control logic (SystemVerilog) |
| `benches/` | the ring, divider, period and loop command benches, the balance run they share, the module for environment, sources, runs and kit cells that they share (`spicebench.py`), the ngspice session module, and block testbenches |
| `measure/` | the measurement code that the benches use, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures |

## CPU time

Measured in the CI run of the split loop bench (`.ci/run` on a clean clone with an empty HOME, this
8-core machine, one ngspice thread a run). Each ngspice run keeps one core busy, so the times below
are the wall times of the runs, taken from the times of their files. The loop bench's settling and
transistor runs overlap, and both are counted.

| Bench | Runs | CPU time |
|---|---|---|
| loop | 3 corners: ring runs, balance run, fits, then the settling run and the transistor run side by side | 65.4 (tt), 60.4 (ss_hot) and 79.5 (ff_cold) minutes, of which the transistor runs 29.5, 27.1 and 36.5 (ff_cold with its 1.4 ps retry) |
| divider | 3 corners, a band run and one 90 ns count run each | 7.4 to 8.2 minutes a corner |
| period | 3 corners, the ring runs and the balance run | 6.0 to 6.8 minutes a corner |
| ring | 6 (3 corners, 2 wire loads), each a start run and two 66 ns band sweeps at 4 ps | 2.3 to 2.7 minutes a run |
| fault (band bit miswired) | 6 ring runs, after the benches | 2.9 minutes of wall time, side by side |

In all about 280 CPU-minutes, and `.ci/run` took 48.7 minutes of wall time. It ended
`SIGNOFF OPEN`, with every failure on the pending list and the planted fault caught. Both are over
the budget of 40 minutes and about 190 CPU-minutes, which stands in `signoff/pending`. The loop
bench at ff_cold sets the wall time: its settling run needs 56 cycles there, and the behavioural
oscillator and divider take only about a third off the cost of a Newton iteration, because the
blocks left on transistors are half the deck.
