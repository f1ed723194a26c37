# Design failures

Each entry is a failure met while designing, with its cause and the fix that was adopted.

## Ring

- **Range not covered.** The first cut (3-fin inverters, 60 aF bank LSB, bands 14% wide) had a
  bank ratio of 1.8 against a 2.3 speed spread between ff and ss. The bank ratio was raised to
  about 5, the bands to about 22% (VCTRL footer twice the always-on one) and the inverters to 6
  fins.
- **Bank not binary.** Wire load and switch junction on each switch node weakened the small bits
  (effective weights 1 : 2.2 : 4.7 : 10 : 20.5), and the 7 to 8 step at ss with doubled wire load
  overlapped only 30%. The capacitors were resized against their measured weights.
- **Inject stage 23% slow.** The REF tri-state's inner node hung on the output through its on
  data device, and the 40 nm stack was weak. The enables were moved to the output side and the
  data devices cut to 20 nm.
- **HOLD did not hold.** 3-fin start switches lost to the ring tri-state, stage 1 sat near mid
  rail and the ring ran on under HOLD. The switches are now 12 fins, and the ring bench fails when
  stage 1 is not held.
- **Resting decks crawled.** With nothing switching, ngspice took femtosecond steps at the default
  abstol. The benches set abstol to 1e-10 A.
- **Trim settles off balance.** The background trim, read on transistors by the period bench,
  settled with the worse code of its pair 2.09 ps long at tt and 2.22 ps at ss_hot (1.03 ps at
  ff_cold). A skipped span read 1.4 ps (tt), 2.3 ps (ss_hot) and 0.9 ps (ff_cold) short against an
  injected one, because a REF edge with SEL low still reaches the mux's REF gates and kicks stage
  1, and a span that begins with a skipped edge has no short first cycle. Stage 1's REF split is
  now a latch on SEL, cleared at the next window's opening, and the reading settles at 0.76 ps
  (tt), 1.81 ps (ss_hot) and 0.53 ps (ff_cold), with a skip that reads +0.3 to +0.4 ps at tt and
  ff_cold and -0.4 to -2.7 ps at ss_hot.
- **Trim reading walked away from the null.** The period bench's trim reading placed the skipped
  R1 where its own strobe met the sampler's flip point and moved R2 by twice R1's distance from
  it. A skipped strobe comes 0.4 to 1.3 ps sooner after REF than an injected one (REF's load and
  the latch differ), so R2 moved by twice that and the reading settled two to three codes off the
  null: the injected-cycle error measured directly at the settled codes was -1.32 and -2.04 ps at
  tt and -1.95 and -2.85 ps at ss_hot, against -1.05 and -1.79, and -1.38 and -2.21 ps composed
  from the balance run's delays (period bench, stage 1 cleared from TC). The loop's reference is periodic, so R1 and R2 are now placed
  one reference period apart after R0, R1 where an injected edge would meet its balance.
- **Gated stage 1 lengthened the first cycle at ss_hot.** A stage 1 was built whose REF split is
  a latch on SEL (a pass gate and a clocked inverter with a weak keeper), cleared at the next
  window's opening, with the mux enables taken from SEL through two skewed inverters so that the
  REF half never drives while the latch still holds the last injection. REF with SEL low then
  moved the ring by under 0.02 ps at every corner (+0.6 to +0.8 ps before), and the first cycle
  after an injected edge was -0.50 ps at tt and -0.39 ps at ff_cold (-1.04 and -0.83 ps before).
  At ss_hot the first cycle grew to +4.6 ps. SEL closes there 81 ps after the injected edge, while
  the edge that returns from stage 4 starts to move stage 1's ring-path input about 76 ps after
  it, and the enables' two gates gave the ring half back too late. Enabling the ring half from SEL
  itself brought tt to -0.20 ps, but the balance run at ss_hot and the oscillator fit at tt then
  failed, so the stage was not adopted then. The adopted stage keeps the latch, gives the ring
  half's PMOS enables SEL itself and its NMOS enables one inverter of it, and the window now
  closes one gate after stage 2's tap (loop bench fit mode, schematic).
- **Faster close and stage-2 opening over-corrected at ss_hot.** With the window closed one gate
  after stage 2's tap (the adopted generator), the first cycle after an injected edge was +0.04 ps
  at ss_hot but -0.32 ps at tt and -0.48 ps at ff_cold, and SEL closed 65 ps after the injected
  edge at tt, 7 ps before the edge returning from stage 4 started to move stage 1's input. Three
  changes were tried in scratch decks (ring, divider, window generator and sampler at 4 GHz with
  the reference placed from a free run) and in the fit mode:
  - slvt taps and an 8-fin slvt pull-down on SEL closed SEL 10 ps earlier and brought the first
    cycle to -0.04, +0.01 and -0.30 ps, but the oscillator model's taps, whose shifts must sum to
    at least zero, could not follow the slvt taps' early turn on a rising rail (tap falls 0.4 to
    1.2 ps off at every corner);
  - 2-fin lvt taps with the same close passed the fit at tt and ff_cold (+0.15 and -0.21 ps), but
    the balance run at ss_hot stopped, its errors at the two codes of the flip (+1.78 and
    +0.91 ps) not straddling zero;
  - opening from stage 2's last edge, a clear of the REF latch through its own devices and the
    ring half's NMOS enables on an inverter of their own made every margin of the window hold at
    4 GHz, but at ss_hot the injected edge then moved about twice as far as REF near the ring's
    own edge, so that successive windows alternated (REF 16 to 41 ps after the opening in turn)
    and the balance run stopped as above. Clocked keepers on the latch made the first cycle worse
    (+0.8 to +1.4 ps at tt).

  The cause of the over-correction at ss_hot is not found. None of these was adopted.

- **Stage 1 not ready when REF came at ss_hot.** The REF latch was cleared by REF's low level at
  the window's opening, and the REF half was enabled from SELY through a slow inverter so that it
  drove only after the clear. At ss_hot REF came 33.5 ps after the opening, while the complement
  node was still near 0.58 V and the enables were mid-way, so the injected edge moved 1.14 to 1.5
  times as far as REF and the transistor run's injected-cycle errors alternated. The latch is now
  cleared from TC while SEL is low, about 60 ps before the opening in every span, skipped or not,
  and the gain at N = 16 came to 1.04 at ss_hot and 0.99 at tt (window bench, one ratio). The
  enables then had to be ready within 10% of the rail at REF's start. These were tried at ss_hot
  and N = 16 (window bench, schematic, worst of the three REF placements):
  - the REF half's PMOS enables on a new inverter of SEL and its NMOS enables one inverter later
    loaded SEL by 9 more fins, so the window opened about 7 ps later and SELD stood at 0.30 of VDD
    when REF started (gain 1.04);
  - the PMOS enables on SELY itself gave 0.35;
  - SEL's series pull-up in the window generator widened from 8 to 12 fins gave 0.81 to 0.83;
  - the NMOS enables on SEL itself gave 0.93 (within 10%), but SELY, now loading 32 fins of
    enables, gave the ring half back 23 ps after the edge returning from stage 4 had started to
    move stage 1's input;
  - a 16-fin pull-up, a 6-fin SELY pull-down and a 6-fin PH device gave 0.96 at ss_hot but opened
    the window 0.5 ps inside T/8 at ff_cold.

  The adopted stage keeps the PMOS enables on SELY (8-fin pull-up, 6-fin pull-down) and the NMOS
  enables on SELD one inverter later, with the 16-fin pull-up and the PH device at 4 fins, and the
  close stack widened so that SEL falls sooner after stage 2. At doubled wire load at ss_hot the
  window still opens after REF at 4.5 GHz, and a fixed-delay opening cannot come earlier there
  without opening inside T/8 at ff_cold, so that case stays listed.
- **REF half on feet of its own.** With the latch cleared from TC, the REF half's inner node on the
  complement side shares its charge into the ring's VCTRL-starved foot when the clear turns its
  data device on, in the span after an injected edge only. A stage whose REF half had footers of
  its own (as the ring's, 3 and 6 fins a side) brought the first cycle after an injected edge at
  ss_hot from +1.10 to -0.49 ps (loop bench fit mode), but a skipped span then read 1.9 to 2.3 ps
  long against an injected one at ss_hot and 0.8 ps at tt (period bench, the reading with a
  periodic reference), so the trim would settle about 2 ps off the null. With the shared foot the
  same reading gave +0.06 ps at tt and -0.42 ps at ss_hot. The shared foot was kept, and the first
  cycle at ss_hot stays listed.

## Divider and window generator

- **Counter miscounted.** In the first TSPC stage the clock PMOS sat at the VDD end of a four-deep
  pull-up stack. While the clock was high, the stack shared charge into the floating node, which
  rose to 0.31 V and partly discharged the next one. The clock device was moved next to the
  floating node, in the counter and in the FB flop.
- **Trim step spread too wide.** With switched capacitors the delay a femtofarad moved 2.9 to 1
  between ss and ff. The trim is now a resistor into PMOS varactors, so that the delay follows
  rscale while the transistor and capacitance effects partly cancel.
- **No operating point at some trim codes.** With the varactor bodies on VDD, ngspice found no
  operating point at codes 2, 4, 6 and 31. Decks holding the window generator start from a supply
  ramp with uic.

- **Divider counted 31 for 10.** With N even, the node between bit 0's TC and NDIV0 pull-down
  devices had no path while NDIV0 was off, and in the reload cycle TC shared its charge into the
  precharged node, so the next stage bled. In a scratch run at tt, N = 10 and 2.496 GHz, the spans
  were 31, 10 and 10. Every bit had the same pattern. The reload now drives each bit's single
  reload device from a static level equal to TC and NDIVx, and the same run counts six spans
  of 10.
- **Select window reopened.** SEL was TC and the stage-1 tap together, so the edge it selected
  closed it, and with REF already high at the opening SEL closed, the ring path lifted stage 1
  and SEL reopened, sending two runts into stage 2. SEL is now held by a latch until a fixed
  delay after the stage-1 edge and cannot open again until TC falls. A deck of the ring, divider
  and window generator with REF about 57 ps early showed one clean edge at stage 2 at tt and
  ff_cold, where the earlier generator showed two SEL openings and extra stage-2 crossings. The
  window now closes from stage 2's tap, and the window bench repeats the early-edge case at
  every corner and wire load.
- **Pump pulse start fought the window latch.** The window generator's new completion input was
  first named DONE, and SPICE ignores case, so it joined the select window's own latch node done.
  In a scratch run of the sampler near balance (tt) DONE stood at 0.26 V against that latch, and
  PB never started from the judged strobe. The input is now named CMP_DONE in the window
  generator and stays DONE at the sampler and in the core.
- **FB rests at mid-rail while the ring is held.** With no clock after power-up the divider's
  dynamic nodes settle where leakage leaves them, and FB sat at 0.34 to 0.37 V at ss_hot, then
  crossed vdd/2 at the ring's first edge (divider bench). Open: it is listed with the count of FB
  under PRESET.

- **Window closed from stage 2's tap came too late at ss_hot.** A window generator was built that
  opens from the stage-1 tap, closes once stage 2's tap has moved inside the window, latches
  INJ_EN at the opening and times out without a reference edge. Its close held T/8 against every
  stage-1 edge and followed stage 2 at every N, and its stall cases ran clean. Its opening missed
  T/8 after the stage-1 edge at 2.5 GHz (32.1 to 48.3 ps against 50 ps at 1x wire load). With it
  the first cycle after an injected edge was +3.8 ps at ss_hot, because SEL closed 81 ps after the
  injected edge as the returning stage-4 edge reached stage 1, and with the landed stage 1 the
  oscillator fit at ss_hot missed its 0.3 ps check on a REF fall (-0.30 ps on transistors, -0.65
  ps in the model). It was not adopted. The close must be bounded by the stage-4 edge as well as
  follow stage 2 (a window bench at N = 10, 16 and 18, schematic; the generator and its bench are
  not kept in the project).

## Sampler and output buffer

- **SR latch memory.** A NAND latch straight on the StrongARM outputs loaded them differently in
  each state, so the flip point moved by more than 1 ps with the previous decision. An inverter now
  buffers each comparator output into a NOR latch.
- **StrongARM stuck at half levels.** When the edge crossed during evaluation, the winning input
  device turned off mid-regeneration and the outputs stayed at 0.57 and 0.34 V, a 0.23 ps
  hysteresis band. A 1-fin cross-coupled pair from the outputs to the tail now completes the
  regeneration.
- **Balance below the trim range.** The loop balances where the strobe meets the ring's edge as
  the sampler sees it, which needed a strobe only 5 to 15 ps after REF, below trim code 0. Four
  small inverters a side in the sampler's data path moved the flip point by 26 ps at tt.
- **Buffer duty at ss.** With one latch at stage 3, ss at 4.5 GHz gave 48.4%. A second latch at
  stage 1 raised it to 49.1%.

## Pump and bias

- **Pump current 20% low.** The source switch's drop lowered the gate drive of the source device
  in weak inversion. Each bias diode leg now carries a replica switch.
- **PMOS current at ss fell 14% at 0.50 V.** There was no headroom below 0.665 V. Current density
  was halved and the switches doubled, on both polarities.
- **Gain 11 gave 2.5% more than 10.** The 5 µA branch had two gain switches in parallel. A single
  switch driven by NOR(G0, G1) replaced them.
- **VMID too slow to settle C1.** The divider's time constant was about 1.7 µs. Its total
  resistance was cut to 8.75 kΩ.

## Logic and the closed-loop bench

- **Missing .vvp hung ngspice.** d_cosim opens the compiled logic relative to the folder that
  ngspice runs in, and ngspice hung after `Unable to open input file`. The loop bench links the
  file into its run folder and stops before ngspice when it is missing.
- **Reset values reached the analog late.** d_cosim posts nothing until its first input changes.
  The benches drop `rst_n` at 20 ps, which posts the reset values at once.
- **PFD could pair the wrong edges after the ring's release.** While the ring is held, reference
  edges reach the PFD with no feedback edge and latch UP. The first FB edge only clears it, so the
  next reference edge would be taken as leading the following FB edge by almost a period. This was
  found by tracing the PFD's states while planning the bench. The sequencer keeps the pump parked
  for two reference cycles after the release, and the loop bench starts its stepped reference
  after the second FB edge.
- **Kit cells stopped the time step.** The kit's extracted cell netlists hold 10 µΩ resistors and
  femtofarad RC ladders on the input pin. A kit buffer driving the PFD made ngspice cut its step
  to 1e-23 s at the first reference edge. The benches drive through the kit cells' schematic
  netlists instead.
- **Time step lost at 4 and 5 ps limits.** A few picoseconds after a source edge, ngspice failed
  to converge and cut its step below 1e-23 s, with trapezoidal and with gear integration. The
  cause is a Newton runaway in a fast dynamic node (the divider's stacks, FB at the PFD's input),
  because the kit's BSIM-CMG Verilog-A has no voltage limiting, and where it strikes moves with
  the step limit and with any change of the deck. The divider's floating stack nodes were
  removed, the loop bench uses trapezoidal integration at a 2 ps limit, and a run that dies is
  repeated once at 1.7 ps, with every attempt printed. In a run by hand at tt the pre-run died at
  30.7 ns at 2 ps (at an FB rising edge, with the earlier divider) and reached its end at 1.7 ps.
  With the repaired divider the tt runs reach their ends at 2 ps, but at ff_cold the pre-run of the
  CI run still died at FB rising edges, at 34.64 ns with a 2 ps limit and 30.67 ns with 1.7 ps,
  the same times as with the earlier divider. The divider's floating nodes were therefore not the
  trigger there. Open: the ff_cold loop has no figure.
- **Loop settled off the lock band.** In a run by hand at tt the loop handed over and tracked, but
  settled with the injected cycle 8.3 ps long, because the TRIM preset was an estimate from block
  runs kept per corner name, about 11 codes short of the sampler's balance. The loop bench now
  measures the balance code at its corner on transistors (`benches/balance.py`) and presets TRIM
  from it.
- **Sign errors counted against the wrong edge.** The count took the ring's edge at node n4, but
  the sampler sees it 25 to 30 ps later through its tap and its delay chain, so dither around the
  sampler's balance counted as wrong. A decision is now judged by the measured error of its own
  injected cycle and the change of C1 over its pump pulse.
- **False LOCK at the second injected edge.** The first decision after handover finds the ring's
  own edge where the PFD left it, so EARLY was 1 whatever the error, the second decision looked
  like a reversal and LOCK rose with the handover error still there. The sequencer now holds
  CP_GAIN at 00 over the first injected edge and drops its decision (state ENGAGE).
- **Lock judged on a figure that could not fail.** Lock was the last cycle with an error above
  5 ps, counted from the first saved edge, so the hold error after it could not exceed 5 ps. Lock
  is now the last rise of the IP's own LOCK output with injection on, counted from the stepped
  reference edge, and the bench saves that edge.
- **Settling run as slow as the whole deck.** The first settling run with the behavioural ring
  and divider cost about as much a simulated nanosecond as the whole transistor deck. Its models
  held their nodes on 10 nF so that ngspice's step control would watch them, and with the trtol of
  1 that ngspice sets whenever an XSPICE device is present, the step fell to about 1 ps (1,173 time
  points a ns in the tt settling run, against 510 for the transistor run). Their B sources also
  evaluated long nested tanh expressions and their derivatives, so the two models alone took
  0.8 ms a Newton iteration, as much as the 126-transistor ring. The models now hold their nodes on
  0.1 fF like a transistor node and split their expressions into small B and G sources: alone they
  take 0.11 to 0.16 ms an iteration and 501 points a ns at the 2 ps limit, with every fit check
  still met at tt.
- **Free period read before enough ring cycles.** The behavioural divider's first FB after the
  release came 1.4 ns after it, and the bench measured the ring's free period between the release
  and that edge from three stage-1 falls, so it stopped. The bench now waits for four ring cycles
  after the release before it places the reference.
- **Transistor run died at both step limits.** With the latched stage 1 and the window closed from
  stage 2's tap, the short transistor run at ff_cold died of the model's Newton runaway at the
  2.0 ps step limit and again at its 1.4 ps retry (time step collapsed at 20.5 ns), so the loop
  bench stopped there. A smaller step moves the runaway without removing it, so a run that dies
  is now repeated at 1.7, 1.4 and 1.1 ps in turn.
- **Settling run lost its step above 2 ps.** To cut CI time, the settling run was tried at 3 and
  4 ps step limits, since 95% of its time points sat on the 2 ps limit (tt). Every one of five
  runs died with "Timestep too small" within 4 to 48 ns of the stepped reference: tt at 32.7 ns
  (3 ps) and 77.0 ns (4 ps), ss_hot at 32.7 ns (4 ps), ff_cold at 68.9 ns (3 ps) and 44.9 ns
  (4 ps). ngspice named the behavioural divider's FB source where it named a node, so the
  runaway is now at FB's load, the PFD and the logic's input inverter, on transistors. The
  settling run stays at 2 ps.
- **Acquisition slowed by a fast start.** To shorten the runs, the reference ran at 1 GHz while the
  logic held the ring, so acquisition began about 12 ns after the supply ramp in place of 28 ns.
  The PFD's phase error then held for up to eight cycles before it fell, and at ss_hot the settling
  run handed over in cycle 28. The cause is the bias's start from the supply ramp. IBN slews down
  from VDD on the bias's own reference current, so at tt it reached its operating point only
  after about 25 ns, and the pump's NMOS mirror (VBN) was at 0.09 V of its 0.30 V when the ring
  was released at 23 ns and 0.24 V at 30 ns. Acquisition thus began with a weak down current even
  with the 4 ns reference, and the transistor run, started in tracking at about 19 ns, had almost
  none. In the product PRESET holds for far longer than that before anything counts. Both runs now
  start at full supply with no operating point, from initial conditions that put the bias and the
  pump's mirrors at their own operating point at the corner (a DC run of the bias and pump alone),
  and the reference runs at 2 GHz while the ring is held. In a check at tt (12 ns, with IBN, the
  pump mirrors and the bias core set this way) they stayed within 3 mV of that point, and within
  1 mV after 3 ns.
- **Period bench read the open deck's sign change.** The period bench took the code at which the
  sampler's decision changes sign with each reference period set to 16 free periods, and printed
  0.48 ps at tt. Such a deck does not hold R1 at its balance, and a trim stepped in it walks the
  wrong way. The bench now goes on from that code with the trim's own reading, R1 skipped and held
  at its balance and R2 read, stepping the code until the decision reverses, and prints the worse
  code of the pair (2.09 ps at tt on the same circuit).
- **Trim reading moved by its R0.** The first cut of the trim reading took two reference edges a
  code, with the previous code's R2 serving as the injected edge R0. That R2 met its own edge up
  to 2 ps off balance, where tracking would hold R0 at balance, and the reference path moves with
  where REF meets the own edge (33.22 to 33.47 ps over the ss_hot reading). At ss_hot it read
  code 25 late (own edge 0.21 ps after the balance) and settled on 24/25 at 3.12 ps. With R0
  also placed at its balance, code 25 read early and the reading settled on 25/26 at 2.22 ps. The
  reading now takes three edges a code.
- **Transistor runs' logic stuck in ENGAGE.** The bench wrapper that hands the transistor runs
  over at the first placed edge forces the sequencer's next state to ENGAGE. Released 1 ps after
  the falling edge, the next-state logic kept the forced value, because nothing it reads had
  changed since, and the Icarus bench of the wrapper stayed in ENGAGE with the pump off. The
  force is now released at the falling edge itself, ahead of the state register's update, whose
  change wakes the next-state logic (`tests/logic/tracking_start_tb.sv`).
- **Divider bench found no bias.** With its band search moved to the corner's own VMID, the
  divider bench's DC run of the bias stopped at ss_hot with an unknown subcircuit, because the
  bench's cell list held only the ring and divider. The divider and period benches now list the
  bias too.
- **No band went unflagged inside the bank.** Band search first raised BAND_FAIL only when it
  ended at band 0 or 31 with the count beyond the margin. In the band search bench a bank that
  does not tune (every band at 0.4 times the reference rate, as a miswired band bit could give)
  ended at band 1 with no failure. The verdict now holds the chosen band's count to 256 ± 32
  wherever the band lies.
- **First count of a slow ring came short.** The FB counter's own reset leaves at the second FB
  edge after the ring's first start, and its count crosses in three reference cycles. With FB at
  0.4 times the reference rate the first 32-cycle count read 5 edges against 6.3. The first count
  of a search now waits 12 cycles in place of 4.
- **PRESET held one cycle short.** The sequencer left SETTLE when its count reached 191, so PRESET
  was high for 191 cycles after a loss of lock against the 192 planned (`reentry_tb`). It now
  counts to 192.

## Loop model

- **Model's loop too slow around 4 GHz.** The model's tuning curve was a quadratic through the
  band table's three points (VC_LO, VMID, VC_HI). At tt in band 8 it gave 3.06 GHz/V at 4 GHz
  against 4.91 GHz/V on transistors, and ran 0.34% slow there, because the real curve is steepest
  near VMID. The model's step run from the settling run's start never locked in 46 cycles and
  agreed within 42.7% only. The ring's gain at VMID, from the tuning curve of the band nearest
  4 GHz, is now a parameter, and each side of VMID is a quadratic that leaves the middle point
  with that gain and meets the end point. The same step run then agreed within 15.0%, with the
  natural frequency and damping within 0.3% and 2.4% of the settling run's fit.
- **Spur not fed by the measured error.** Moving the model's sampler flip to bring its error to
  the direct one moved the mean error by a fraction of the shift, because the trim kept stepping
  between two codes. The spur run now holds the trim at the worse code of the pair through the
  TRIM register, where the error follows the flip one for one.
- **Stage 1's gain lost with a broken trim.** The placed REF edges took their phase from the
  balance search's steady cycles. With a trim bit on the wrong code line those cycles sat up to
  25 ps apart, and both placed edges landed on one side of the phase, so the model bench stopped.
  The placed edges now follow the direct error's four edges held at one code, and their phase is
  the mean time from each held edge to the next REF.
- **Edge order asserted on good edges.** The model launched an injected edge only from stage 4's
  own rise, so a REF that came early in the window placed its edge in the past, and an own edge
  held until SEL closed was counted as out of order. A REF inside SEL now launches its own edge
  when it is due first, and a held edge leaves at SEL's close without a count. The stage-1 pulse
  width is taken from the present cycle.
- **1% supply drop loses lock (open).** Around the tt model a supply step from 0.700 to 0.693 V
  after lock slips the ring's span 47.1 ps in one reference period, while REF sits 44 ps into the
  select window, so the next windows open after REF and IN_WIN drops twice. A wider lead of the
  window over REF would cure it, but the window already opens inside T/8 at 2.5 GHz (the
  window_low_frequency row), so it is not fixed.
