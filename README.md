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
  logic on the reference's falling edge: sequencer, band search, lock detection, trim, registers
```

## Results

Every figure below comes from the schematic (xschem netlists of the leaf cells with estimated
wire loads, no layout), from one CI run of `.ci/run` on a clean clone unless another run is named; `doc/datasheet.md` has the tables by
corner and wire load.

| Row of the specification | Limit | Figure | Run |
|---|---|---|---|
| Lowest ring frequency, every corner, 1x and 2x wire load | at most 2.5 GHz | 2.25 GHz (ff_cold, 1x) | ring bench, schematic |
| Highest ring frequency, same | at least 4.5 GHz | 5.42 GHz (ss_hot, 2x) | ring bench, schematic |
| Least overlap of neighbouring bands, same | at least 10% | 16.0% (ss_hot, 1x) | ring bench, schematic |
| Lock in injection mode from preset band, trim and voltage, 30° late, typical | 40 cycles | 31 cycles | loop bench, settling run, schematic with behavioural oscillator and divider |
| Lock, every corner | 40 cycles | 31 (tt), 31 (ss_hot), 36 (ff_cold); no lock in 60 cycles from VMID at ss_hot (`make loop-preset-ss`, run before stage 1's REF latch) | settling run |
| Injected cycles after lock | at least 10 | 16 at every corner | settling run |
| Injected-cycle period error after trim | 2 ps | 0.573 ps (tt), 0.677 ps (ss_hot), 0.541 ps (ff_cold) at nominal devices, TRIM from ideal sources, measured directly at the two codes where the trim's own reading settles; the mismatch seeds are not run (`signoff/pending`) | period bench, the trim read on transistors, schematic |
| Largest injected-cycle error after lock | 5 ps | 1.59 ps (tt), 3.01 ps (ss_hot), 1.48 ps (ff_cold), each the settling run's, the worst of three runs; the transistor runs' own 0.85 and 0.88 ps (tt), 1.51 and 0.57 ps (ss_hot), 0.64 and 0.74 ps (ff_cold) | settling run and the two transistor runs |
| Count and sign errors | 0 | 0 and 0 at every corner (judged decisions calling for C1 to fall and to rise: 4 and 6 at tt, 1 and 12 at ss_hot, 4 and 6 at ff_cold) | loop bench, transistor runs, schematic |
| Power at 4 GHz in injection mode, typical | 12 mW | 0.522 mW (0.420 mW at ss_hot, 0.668 mW at ff_cold) | transistor runs, schematic |
| Integrated jitter, typical | 3 ps (2.5 stretch) | not built | model bench |
| Reference spur, typical | -35 dBc | -59.6 dBc, fed by the directly measured -0.57 ps | model bench: parameters from the schematic, then the model |
| Cold start, worst of N = 10, 16 and 18 | 20 µs | 7.74 µs (tt), 7.94 µs (ss_hot), 7.74 µs (ff_cold) | model bench, the model at the corner's measured parameters |
| Model against transistors, 30° step | 20% | 15.0% (tt), 67.2% (ss_hot), 3.9% (ff_cold) (`signoff/pending`) | loop bench: settling run against the model's step run |
| Assertions of the model | 0 | 10 (tt), 60 (ss_hot), 0 (ff_cold): d1 and the strobe step at low codes (`signoff/pending`) | model bench |
| Failed checks of the logic bench | 0 | 2 of 70202: a 1% supply drop loses lock by IN_WIN around the model (`signoff/pending`) | logic bench, Icarus, around the model |
| Outputs unknown after reset | 0 | 0 | logic bench's reset test, Icarus |

The divider counts exactly N from the ring's own clock for N = 10, 11, 16, 17 and 18 at every
corner (divider bench, a row of the project's own configuration). Stage 1 passes REF's placement
on to the injected edge one for one, and its REF half is ready when REF arrives (stage1 bench,
rows of the project's own configuration: gain 0.985 to 0.987 at tt, 1.023 to 1.061 at ss_hot and
0.983 to 0.984 at ff_cold, every enable within 4.2% of its rail when REF starts).

The loop bench measures the closed loop in three runs at each corner, after picking the band
nearest 4 GHz at the corner's own VMID (from a DC run of the bias). The settling run has a
behavioural oscillator and divider, fitted at the corner to the bench's own ring and balance runs
on transistors, and every other block on transistors. It steps the reference 30° late and runs
until LOCK has held 16 injected cycles. Two transistor runs have every block on transistors and
are handed over to injection at their first reference edge, one 3 ps long and one 3 ps short of
the balance. Each runs at high gain until the decisions reverse and LOCK rises, then 8 injected
cycles more, and gives the count errors, the sign errors (a decision must move C1 at least half a
pump step the right way, and both signs must be judged), the power and a hold error of its own.
The hold figure is the worst of the three runs. The bench also measures
PB's start against EARLY in every decision and C1's drift with the pump parked. The behavioural
oscillator and divider of the settling run are the only behavioural parts, and the logic runs in
Icarus through d_cosim in every run. All runs start from the specification's bench preset (band,
TRIM and VCTRL at the corner's 4 GHz values, the bias at its operating point), which the product
never holds itself. The settling run at tt locks in 31 cycles (`doc/lock.png`). `make loop-tt`
runs the whole transistor deck for up to 60 cycles in its place (lock in 29 cycles, hold 1.63 ps,
before stage 1's REF latch),
and `make loop-preset-ss` runs the settling run at ss_hot from VMID, the product's own start.
`doc/datasheet.md` gives the runs by corner, each fitted figure beside its transistor run, and
the acquisition's natural frequency and damping beside the hand figures.

The model bench (`python3 benches/loop.py model`) measures the real-number model's parameters at
each corner from short block runs on transistors: the band table at VC_LO, VMID and VC_HI, the
ring's gain and its frequency against supply, the strobe at every trim code, the pump's currents,
the bias's start and PRESET's settling, and, from one balance run with the trim reading, its
direct error and REF placed 5 ps either side, the reference and ring paths, the sampler's flip
point and delay, the select window, stage 1's gain, K, d1 and the offset of the trim's reading.
It then runs the model (`model/`, SystemVerilog, around the product's logic in Icarus): cold start
at N = 10, 16 and 18 and the reference spur fed by the directly measured error. The loop bench
runs the model's step response from the settling run's start and prints the agreement, and the
logic bench closes its loops around the model at every corner's parameters. `make model-params
CORNER=c` writes the committed parameters in `model/params/` from a fresh run.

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
| `make loop-split-tt` | installs, builds, runs the loop bench at tt as CI does (ring and balance runs, the settling run and the two transistor runs) and writes the settling run's lock transient `doc/lock.png` |
| `make loop-tt` | the same, but the settling run is the whole transistor deck for up to 60 cycles and the transistor runs are left out; writes `doc/lock_whole.png` (about 43 CPU-minutes) |
| `make loop-preset-ss` | the loop bench at ss_hot with the settling run alone, started with VCTRL and C1 at the corner's VMID in the band nearest 4 GHz there |
| `make ring-fit CORNER=c` | the loop bench's ring session, balance run and oscillator fit alone at one corner, with stage 1's feedthrough and first-cycle figures (about 6 CPU-minutes) |
| `make model-params CORNER=c` | the model bench at one corner, then writes `model/params/c.json` from its parameters (about 12 to 15 CPU-minutes) |
| `make loop-settle CORNER=c` | the loop bench's settling run and the model's step run from the same start, without the transistor runs |
| `make test` | installs, builds the netlists and the logic, and runs the tests in `tests/` |
| `make logic` | the logic bench: every testbench in `benches/logic/` and the reset test in Icarus (about 70 CPU-seconds) |
| `make block-benches` | prepares the block testbenches in `benches/*.sp` |
| `make window-margins` | the select window's margins and stage 1's gain at N = 18, 16 and 10, its stall cases and an early reference edge on transistors, at every corner and both wire loads, six runs at once (`benches/window.py`, 8 to 20 CPU-minutes a run, logs in `build/window/`, not part of CI) |

Each block also has a testbench of its own in `benches/*.sp` (plain ngspice decks, run from
`benches/` with `ngspice -b` after `make block-benches`, with a `.spiceinit` that loads the
kit's OSDI model). They are not part of CI.

## Layout

| Path | Contents |
|---|---|
| `xschem/cells/` | the ten leaf cells |
| `xschem/symbols/` | FinFET, resistor and capacitor symbols for ASAP7 |
| `spice/` | the levels above the leaf cells (`ring.spice`, `mdll_core.spice`, `mdll.spice`), the loop bench's fixed deck (`loop.spice`), and the settling run's behavioural oscillator and divider (`ring_model.spice`, `divider_model.spice`, `mdll_model.spice`) |
| `rtl/` | control logic (SystemVerilog): sequencer, band search, lock detection, background trim, APB registers |
| `model/` | the real-number model of the analog loop, one module a block, and its parameters by corner (`model/params/`, written by `make model-params`) |
| `benches/` | the ring, divider, period, loop, model and logic command benches, the logic bench's testbenches (`benches/logic/`), the model's testbenches (`benches/model/`), the model bench's block runs (`band_table.py`, `strobe_sweep.py`) and the loop bench's logic wrappers, the window bench, the balance run they share, the trim reading of the period bench (`trim.py`), the module for environment, sources, runs and kit cells that they share (`spicebench.py`), the ngspice session module, and block testbenches |
| `measure/` | the measurement code that the benches use, tested in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures |

## CPU time

Measured in one CI run of the present benches (`.ci/run` on a clean clone with an empty HOME,
this 8-core machine, one ngspice thread a run). Each ngspice run keeps one core busy, so the
times below are the wall times of the runs, taken from the times of their files, dead attempts
included. Runs that overlap are each counted. Early in the run more runs than cores were going,
so these times overstate the CPU time somewhat.

| Bench | Runs | CPU time |
|---|---|---|
| loop | 3 corners: VMID, ring session, bias runs, balance run with two placed REF edges, fits, then the settling run and the two transistor runs side by side, each past LOCK | 63.2 (tt), 54.0 (ss_hot) and 99.2 (ff_cold) minutes |
| period | 3 corners: VMID, the ring session, the balance run, the trim reading and the direct error in one session | 11.3 (tt), 11.1 (ss_hot) and 17.9 (ff_cold) minutes |
| model | 3 corners: VMID, the ring session, the bias runs, then side by side the balance run with the trim reading, its direct error and two placed REF edges, three band sweeps, the supply run, the strobe sweep and the bias settling runs, then the model in Icarus | 13.1 (tt), 13.6 (ss_hot) and 16.9 (ff_cold) minutes by the bench's own count, over the aim of 8 a corner |
| stage1 | 3 corners: VMID, a band run and one window session at N = 16 | 3.1 (tt), 4.1 (ss_hot) and 10.9 (ff_cold) minutes |
| divider | 3 corners: VMID, a band run and one 70 ns count run each | 2.9 to 3.5 minutes a corner |
| ring | 6 (3 corners, 2 wire loads), each a start run and two band sweeps at 4 ps | 0.9 to 1.0 minutes a run |
| logic | the testbenches of `benches/logic/` and the reset test in Icarus, once | 0.2 minutes |
| faults | the band bit miswired (6 ring runs), the trim reading R1 (the trim's own testbenches as a test) and trim bit 4 on bit 5's code line (the model bench at tt, 12.8 CPU-minutes, over the aim of 5), after the benches | 9.3 minutes of wall time side by side |

At ff_cold the runaway killed runs at the larger step limits: the balance run died at 1.7 ps in
the loop and period benches and reached its end at 1.4 ps, the stage1 session reached its end at
1.4 ps, and both transistor runs of the loop bench died at 2.0, 1.7 and 1.4 ps and reached their
ends at 1.1 ps (0.9 ps has since been added to the list). Every other run reached its end at its
first step limit.

With the model bench, the clean-clone `.ci/run` took 59.9 minutes of wall time and 270 minutes of
user time, over the aim of 50 minutes and within 280 CPU-minutes. The loop bench at ff_cold, whose
short transistor run reached its end only at its fourth attempt (1.1 ps), set the wall time, and
the faults took the last 9.3 minutes. In that run the R1 fault still aimed at the logic_failures
row, which the supply-drop cases now fail without it, so it caught nothing; it now runs the trim's
own testbenches as a test, which fail 110 checks on it. A second clean-clone run with that change
ended `SIGNOFF OPEN` with all three faults caught, in 68.6 minutes and 318 minutes of user time,
over both aims, with more transistor-run retries at ff_cold (the loop bench's short run at its
fourth attempt, the model bench's balance run at its second). Earlier runs without the model bench took
61.5 and 65.2 minutes and 257 and 287 minutes of user time. Where the runaway strikes is
chaotic, so a run's retries add 5 to 40 minutes of CPU time in some CI runs and not in others.
