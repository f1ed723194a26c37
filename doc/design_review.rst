Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below is a failing case worked through by hand,
the fix adopted in the plan, and the test or run that covers it. A second review of the plan
added three cases (S1 to S3). Where the covering bench does not exist yet, the finding stands in
``signoff/pending`` until it does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At handover, C1 still holds the PFD integrator's excursion (about 8 ps of injected-cycle
       error at tt, 11 ps at ff). At 0.2 ps a decision and with an untrimmed null up to 10 ps
       away, lock takes 50 to 90 cycles.
     - lock rows fail
     - High tracking gain (0.8 ps a decision) until the first reversal of the decisions. The
       loop bench presets TRIM with band and VCTRL, runs 60 cycles and needs 16 settled cycles
       after lock.
     - loop bench at every corner (lock, lock_typical, lock_hold); the transistor run does not
       reach handover yet, so it stands in ``signoff/pending``
   * - 2
     - The trim read its decision at the skipped edge R1, which is ordinary dither. Skipping
       while tracking still slews reads e - 2x and walks D the wrong way.
     - period error near 6 ps, spur -32 dBc
     - Read the decision at R2 and withhold R2's pump pulse. Skip only after 4 tracking
       reversals. Clear the trim's reversal count at loss of lock.
     - logic bench: ``trim_tb`` (R1 always decides against the R2 after it, so a trim that
       read R1 walks the wrong way; the planted fault of that slip is caught) and
       ``trim_path_tb`` (SKIP only in TRACK after 4 reversals, the pump off over R2);
       ``model_trim_tb`` around the model (t_os of 4 ps either way against e, the trim settles
       within one code of the model's best)
   * - 3
     - 64 decisions of one sign cover only 9.6 ps at ss. A normal pull-in after handover
       exceeds that, loss of lock fires and cold start livelocks.
     - cold start fails
     - Count the run of equal decisions only after the first reversal that follows handover or
       a trim step.
     - logic bench ``loss_tb``: 15 ps at handover pulled in at low gain without loss of lock,
       and the run lost lock at its 128th decision in SLEW
   * - 4
     - Four inverting stages a rail with crossed feedback give the common mode eight
       inversions, so it latches. A symmetric supply ramp leaves the ring in that state.
     - nothing oscillates
     - Start switches hold stage 1 differential while RING_HOLD is asserted. Band search treats
       a zero count as a stall.
     - ring bench from a supply ramp with no initial conditions, checking that the rails run
       180 degrees apart (passed at every corner and wire load)
   * - 5
     - 32 bands 3% apart span 2.8 to 1, which covers 2.3 to 4.9 GHz only if the fast corner is
       at most 1.31 times the slow one. Process, supply and temperature bring 1.35 to 1.5.
     - range rows fail at ss or ff
     - Bands about 4.5% apart, so that the bank spans about 4.4 to 1 at one corner.
     - ring bench at every corner and both wire loads (met, least overlap 15.5%); the
       crossings are not run
   * - 6
     - A 32-cycle count resolves 3.1%, wider than the band step, so VCTRL can start near a
       range monitor whose own offset is 28 mV rms, and loss of lock fires in ordinary use.
     - loss of lock in ordinary use
     - Count 256 cycles for the last three search steps and compare neighbours. Monitor
       thresholds 0.17 and 0.48 V, monitor inputs from repeated instances.
     - logic bench ``band_tb`` (32-cycle counts for bits 4 and 3, 256 for the rest, and the
       neighbour comparison changing the choice); ``model_start_tb`` with every corner's model
       (VCTRL at LOCK 86 to 243 mV from either monitor threshold at N = 10, 16 and 18); the
       monitor offset over seeds is not run yet
   * - 7
     - A 5-bit trim with LSB at most 1 ps reaches 26 ps only if its LSB spreads less than 19%
       over corners. The code pins at ff.
     - period error fails with mismatch
     - 6-bit trim, LSB 0.6 to 1.0 ps at every corner, range at least 38 ps.
     - period bench LSB and range at each corner; logic bench TRIM_FAIL at both ends
       (``trim_tb``) and with LOCK held (``trim_path_tb``)
   * - 8
     - A period bench with VCTRL held fixed prints T_ref - N T at the applied voltage, not the
       error at the loop's balance, and has no divider to place SEL.
     - period row measures the wrong thing
     - Ring, divider, window generator and sampler together, with d_ref, d_ring, D at every code
       and t_os a seed, taking the code where e changes sign.
     - period bench, compared at tt with the loop bench's e after lock (not built yet)
   * - 9
     - With the phase gap as a share of the 333 ps step, a model whose natural frequency is 1.5
       times too high passes at 18.6%.
     - wrong model feeds cold start and jitter
     - Agreement is the larger of the phase gap and the VCTRL gap over the whole run, and both
       fitted natural frequencies and dampings are printed.
     - loop bench at every corner (``loop.step_agreement_pct``, with both fits printed; 15.0% at
       tt in a settling run by hand, the CI figures in the datasheet)
   * - 10
     - 128 ring runs a corner from supply ramps, and a 60-cycle run of the 500-transistor loop,
       may pass 30 minutes a corner.
     - CI passes its aim or its limit
     - One ring session for each VCTRL end and wire load, each band held only until it shows
       1.5 of its periods, at a 4 ps step limit. The loop is split: a settling run with a
       behavioural oscillator and divider, and 10 reference cycles on transistors alone, started
       in tracking, side by side. Both start with the bias at its operating point.
     - CPU minutes of each bench in the README, from a CI run: 37.4 minutes of wall time and
       about 182 CPU-minutes, within CI's budget (the first split's CI run took 48.7 minutes).
       The 60-cycle run of the whole deck stays a make target (``make loop-tt``) and is
       recorded in the datasheet
   * - S1
     - One PRESET pin both stops the ring and holds VCTRL, so band search counts a stopped ring,
       or counts at the wrong VCTRL if PRESET is released.
     - band search never completes
     - Separate RING_HOLD for the stage-1 start switches. PRESET holds only VCTRL and C1.
     - RING_HOLD and PRESET are separate pins, and the logic releases the ring before it
       counts with PRESET high (``start_tb``); a count of FB on transistors with PRESET high is
       not run yet
   * - S2
     - In low-gain tracking a supply step of 1% makes every decision equal. 64 decisions at
       0.2 ps remove 13 ps, so loss of lock fires while the loop is only tracking.
     - loss of lock in ordinary use
     - Return to high gain after 8 equal decisions until the next reversal, and count the run
       that declares loss of lock only there (128 long, finding 30).
     - logic bench ``supply_step_tb`` and ``loss_tb``; around the model ``model_supply_tb``,
       where a 1% drop still loses lock by IN_WIN (finding 30, ``signoff/pending``)
   * - S3
     - Each R2 decision moves D a step, and ring jitter over two free reference periods makes
       wrong steps likely near balance, so the code sits 2.5 ps or more off for 7% of the time.
     - period error above 2 ps with noise
     - After the eighth trim reversal, set D to the mean reversal code and then step only when
       an up/down count of R2 decisions reaches 8. Take the period error over the codes visited
       with noise.
     - the background trim (logic bench ``trim_tb``: the mean of the eight reversal codes and
       the up/down count of 8); the period bench with noise is not built yet

Review of the first closed loop
-------------------------------

The landed cells, logic, benches and results of the first closed loop were reviewed in the same
way, with short decks of the whole MDLL and the logic replaced by fixed sources, and with a trace
of the simulator's Newton iterations through the loop deck.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The divider's bit-0 stage left the node between its TC and NDIV0 pull-down devices
       floating whenever N is even. In the reload cycle TC shared that charge into the
       precharged node, the next stage bled and the count went from 1 to 31 instead of 10 (tt,
       N = 10, and ff_cold, N = 16). The other bits had the same pattern.
     - count errors, N = 10 unusable
     - The reload code leaves the dynamic stages. Each bit's reload device is driven by a static
       level equal to TC and NDIVx, made by a transmission gate and a hold-low device, so no
       stack node sits beside a device that never turns on. The PFD's input stacks were checked
       for the same pattern and need no change.
     - divider bench (row ``divider_count`` of the project's own configuration) at every corner,
       N = 10, 11, 16, 17 and 18 from the ring's own clock: no miscount in ``signoff sim`` at tt,
       ss_hot and ff_cold; a scratch run at tt, N = 10, gave spans of 31, 10, 10 before the fix and
       six of 10 after
   * - 12
     - Lock was the last cycle with an error above 5 ps and the hold error the largest error
       after it, so lock_hold could not fail once lock was found.
     - a lock row that cannot fail
     - Lock is the reference cycle in which the IP's LOCK output rises for the last time with
       injection on. The hold error is the largest injected-cycle error after it, over at least
       16 injected cycles.
     - ``tests/test_loop.py``: LOCK rising at 8 ps fails hold, 4.9 ps after LOCK passes, the
       last of two rises counts
   * - 13
     - Lock cycles were counted from the first saved reference edge, about two edges after the
       step.
     - lock optimistic by 1 to 2 cycles
     - Cycles are counted from the stepped reference edge, which the loop bench saves and names.
     - ``tests/test_loop.py`` with a known step edge, and a step time matching no edge that fails
   * - 14
     - A sign error was judged on node n4 against the strobe, which the sampler never compares.
     - lock_sign measured nothing
     - A decision is wrong when its change of C1 has the sign that lengthens its own injected
       cycle's measured error, counting cycles with an error above 1 ps.
     - ``tests/test_loop.py`` with right and wrong decisions in both orders; loop bench
   * - 15
     - TRIM was preset from estimates kept per corner name, and the loop settled 8.3 ps from a
       zero period error at tt, about 11 codes away.
     - lock and hold fail
     - The loop bench measures the balance code at its corner on transistors (ring, divider,
       window generator and sampler, injection on, VCTRL at the 4 GHz value) and presets TRIM
       from it.
     - loop and period benches at every corner (``benches/balance.py``): balance codes 21, 27
       and 15 at tt, ss_hot and ff_cold against the old estimates 11, 14 and 10, with the error at
       both codes around the sign change under 0.7 ps at nominal devices
   * - 16
     - The select window was closed by the edge it selects. With REF already high as the window
       opened, SEL closed, the ring path lifted stage 1, SEL reopened and stage 2 saw two runts.
     - runts into the ring and divider
     - A latch W holds the window open from stage 1's edge until stage 2's tap has passed the
       injected edge, SEL closes one gate after that tap, and the window is disarmed until TC
       falls, so SEL opens at most once a reference cycle.
     - loop bench counts SEL openings a reference cycle as count errors; window bench
       (``make window-margins``) with REF about 60 ps early shows one clean stage-2 edge and at
       most one opening at every corner and wire load
   * - 17
     - The loop deck died of a Newton runaway in fast dynamic nodes (the kit's model has no
       voltage limiting), at tt at 46.7 ns and at ff_cold at 99 ns.
     - no lock figure at tt and ff
     - Floating nodes removed (finding 11). Trapezoidal integration. A loop run that dies is
       repeated from its start at 1.7, 1.4 and 1.1 ps in turn (the balance run at 1.7 and
       1.4 ps), and every attempt is printed. The split runs replace the 41 ns pre-run and 60 cycles of the whole deck.
     - loop bench at every corner: in the CI run the settling runs reached their ends at 2.0 ps
       at every corner, the transistor runs at 2.0 ps at ss_hot and ff_cold and at 1.4 ps at tt
       (the 2.0 ps attempt died at 51.5 ns), and the ff_cold balance run at 1.4 ps (the 1.7 ps
       attempt died at 9.1 ns); the settling run dies at 3 and 4 ps (design failures)
   * - 18
     - The pump pulse PB is 120 ps wide at ff and 310 ps at ss, so a decision moves the injected
       cycle 0.61 ps at ff and about 1.2 ps at ss.
     - slower pull-in at ff
     - None now. The model will take the measured width at each corner, and lock time at ff
       shows whether it matters.
     - loop bench, settling run: pull-in of 0.7 ps a cycle at ff_cold against 0.8 at tt and
       1.0 at ss_hot, and lock in 40 cycles at ff_cold, on the limit (part of it the behavioural
       oscillator's offset, listed in ``signoff/pending``); the model bench takes PB's width at
       each corner (120 ps at ff_cold, 210 at tt, 351 at ss_hot) and locks from cold start in
       7.7 to 7.9 µs at every corner
   * - 19
     - The first decision after handover read where the PFD left the ring's own edge, so EARLY
       was 1 whatever the error, and LOCK rose at the second injected edge with the handover
       error still there.
     - false LOCK
     - A state (ENGAGE) holds CP_GAIN at 00 over the first injected edge and drops its decision,
       so that decisions start at the second injected edge.
     - logic bench ``first_decision_tb`` (no reversal, no LOCK), ``reversal_tb``,
       ``reentry_tb``; loop bench
   * - 20
     - The charge per decision moves from 0.38 ps at ff with R and C high to 1.54 ps at ss with
       R and C low, and the three corners hide it.
     - about 50 cycles to lock at a crossing
     - Not fixed yet. The charge per decision must track the corners or the logic must adapt
       the high gain.
     - the crossings' loop runs (not run yet)
   * - 21
     - PRESET settles C1 with a time constant of 90 ns at tt and 130 ns at ss, while the
       sequencer held it 16 ns.
     - cold start counts bands at the wrong voltage
     - PRESET is held 192 reference cycles (768 ns, 5.9 time constants at ss) from its
       assertion before band search counts, at every start and after every loss of lock.
     - logic bench ``start_tb`` and ``reentry_tb`` (PRESET high at least 192 cycles before the
       search and after a loss); the model bench's cold start with the measured PRESET time
       constant (54, 90 and 138 ns at ff_cold, tt and ss_hot)
   * - 22
     - At ss_hot and 4.5 GHz, TC falls only 13 ps (1x wire) and 6 ps (2x wire) before the next
       stage-1 rise, against a planned T/8.
     - thin select-window margin
     - The window is disarmed from stage 2's passing edge until TC falls, so a late TC fall can
       no longer reopen it. TC falls 36 to 71 ps after the close at every corner and wire load.
     - window bench at both wire loads at every corner (datasheet); its other misses are in
       ``signoff/pending``

Review of the split loop
------------------------

The landed cells, benches and the logs of a full CI run of the split loop were reviewed by a
reviewer who had no part in the design, with three short decks of parts of the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - SKIP only gates SEL, so every REF edge with SEL low still kicks stage 1 (+0.6 to +0.8 ps
       for a reference pulse, -0.3 to -0.5 ps for a fall alone), and a span that begins with a
       skipped edge has no short first cycle (-1.2 to -1.5 ps). R2 then reads e plus that
       offset, and the trim settles 1 to 2.3 ps off.
     - period error above 2 ps after trim
     - Stage 1's REF split is a latch on SEL, cleared at the next window's opening, and the
       window closes one gate after stage 2's tap. REF with SEL low moves the ring by under 0.1
       ps, and the first cycle is -0.32, +0.04 and -0.48 ps (tt, ss_hot, ff_cold), so it still
       misses 0.3 ps at tt and ff_cold. The trim's reading settles at 0.76, 1.81 and 0.53 ps.
     - loop bench fit mode (``make ring-fit CORNER=...``) prints the feedthrough and the first
       cycle at every corner; period bench, trim reading (``signoff/pending``)
   * - 24
     - Each trim bit was one PMOS varactor of 1 to 32 fins, so a whole bit shared one threshold
       draw. A 16-fin bit at 20 mV moved D(16) by 1.7 ps at ff_cold, and the code was not
       monotonic.
     - period row fails with mismatch
     - Every bit is built from 1-fin unit varactors, each a device of its own (63 in all), so
       each takes its own draw. The top two bits stay binary, because thermometer coding them
       would change only the 31 to 32 carry, while the balance codes (15 to 27) sit at or near
       the 15 to 16 carry, which it leaves as it is.
     - period bench in the CI run: LSB 0.777, 0.894 and 0.758 ps and range 48.96, 56.34 and
       47.79 ps at tt, ss_hot and ff_cold; the 8 mismatch seeds are not built
       (``signoff/pending``)
   * - 25
     - The loop bench started VCTRL and C1 at the ring session's exact 4 GHz voltage, which
       PRESET cannot produce, and its band search counted at 0.325 V at every corner.
     - lock from the product's own preset untested, band step at ss_hot wrong
     - Every bench's band search counts at the corner's own VMID, from a DC run of the bias
       (0.3250, 0.3088 and 0.3412 V). The lock rows keep the bench preset and the datasheet says
       so. ``make loop-preset-ss`` runs the settling run from VMID at ss_hot.
     - loop, period and divider benches; ``make loop-preset-ss``
   * - 26
     - The transistor run started 3 ps long at low gain and never crossed the balance, so every
       judged decision called for one direction, and a stuck sampler or a dead pump half passed.
     - lock_sign passed by construction
     - Two transistor runs, 3 ps long and 3 ps short, handed over at high gain as the product
       does. Each must reverse, a decision is right only if it moves C1 half a pump step the
       right way, and the sign figure needs decisions of both signs.
     - ``tests/test_loop.py`` (one sign gives no figure, half a step, a known mix in both
       orders); loop bench in the CI run: both runs reversed at every corner, 0 wrong of 9, 10
       and 11 judged decisions of both signs at tt, ss_hot and ff_cold
   * - 27
     - Near balance the sampler resolved 53.9 ps after STB while PB started 52.3 ps after it,
       so in lock the pump steered on an EARLY that was still moving.
     - wrong or partial charge in lock
     - The sampler gives a completion output DONE (a NOR of its two buffered comparator
       outputs), and PB starts eight gates after it.
     - ``benches/sampler_window_*.sp`` at tt, ss_hot and ff_cold, both wire loads, decisions
       0.1 to 5 ps either side of the flip: PB starts 35.9 ps or more after EARLY settles; loop
       bench transistor runs in the CI run: 61.1 (tt), 91.4 (ss_hot) and 58.4 ps (ff_cold) at
       the least, where the earlier PB started up to 22.1 ps before EARLY settled
   * - 28
     - The acquisition fit freed a dead time with the natural frequency and damping, so the
       three traded against each other.
     - acquisition gain unknown
     - The fit starts at the first edge that the PFD drives, from the lag there, and models the
       filter's C2 pole, which the dead time stood for. Natural frequency and damping alone are
       free.
     - ``tests/test_acquisition.py``; loop bench in the CI run: within 20% of the hand figures
       at tt and ff_cold, 38% and 49% off at ss_hot (``signoff/pending``)

Review of the revised plan
--------------------------

The revised plan was read once more, with DC operating points of the pump parked.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - An open deck with the reference period set to 16 free periods does not hold R1 at its
       balance, so R2 reads e with its sign reversed and a code stepped as the logic steps it
       walks to an end of the trim.
     - period row measured wrong
     - The trim reading places R0 and R1 where their strobes meet the ring's own edge at the flip
       point, as tracking holds them, skips R1, and places R2 one loop period later.
     - period bench at every corner; ``tests/test_trim.py`` (known walk, wrong step direction,
       no reversal, garbled record)
   * - 30
     - A 1% supply step moves the ring's span by about 44 ps, which at the weakest decision gain
       needs 116 high-gain decisions, while 64 equal decisions declared loss of lock. The model
       had no supply term.
     - loss of lock in ordinary use
     - The run of equal high-gain decisions that declares loss of lock is 128 long, and the
       model takes the ring's frequency against supply from a ring run at the corner.
     - logic bench ``supply_step_tb``: a 44 ps step at 0.38 ps a high-gain decision was
       followed in 115 and 116 SLEW decisions without loss of lock, and a 66 ps step lost lock
       at the 128th. Around the model (``model_supply_tb``) a 1% rise is followed (SLEW 95
       cycles at tt's gain, 123 at the weakest crossing's), but a 1% drop loses lock by IN_WIN
       within 4 cycles, because the span slips 47 ps in one period while REF sits 44 ps into the
       window (``signoff/pending``)
   * - 31
     - The lock rows' start is not a state that the product reaches, and a parked pump leaks
       into C1.
     - a datasheet claim with no run behind it
     - The datasheet calls the start the specification's bench preset and gives C1's drift with
       the pump parked at each corner (+0.0062, +0.65 and -0.0049 mV a microsecond, CI run).
     - loop bench's bias run at every corner; ``make loop-preset-ss``
   * - 32
     - A gated REF that falls as SEL closes kicks every injected span and no skipped one. The
       transistor run 3 ps off balance at low gain never crossed the balance, so a sampler
       that kept its first decision passed the sign figure. PB was not tested 0.1 ps from
       balance. The window's fixed close moves d1 when it is mended.
     - trim offset, a sign figure that still passed, PB race untested where it matters
     - The sign figure and the PB race are fixed with findings 26 and 27. The gated REF is set
       inside SEL and held until the next window's opening, where it clears before the REF
       half is enabled, except at ss_hot and 4.5 GHz, where REF comes before the clear. The
       window closes one gate after stage 2's tap, but the ring half's NMOS enables still
       come back after the returning edge at 4.0 and 4.5 GHz at tt and ss_hot.
     - loop bench transistor runs; ``benches/sampler_window_*.sp``; window bench; the first
       cycle and the window's misses stay in ``signoff/pending``

Review of the latched stage 1 and the control logic
---------------------------------------------------

The landed stage 1, select window, trim reading and control logic were reviewed with the logs of
a clean-clone CI run by a reviewer who had no part in the design, with one deck of stage 1 at
ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 28 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - At ss_hot stage 1 was not ready when REF came, 33.5 ps after SEL opened: the REF latch's
       complement node was still clearing and the REF half's enables were mid-way, so the
       injected edge moved 1.14 to 1.5 times as far as REF and the transistor run's
       injected-cycle errors alternated (-8.21, +6.96, -0.74, +3.46 ps).
     - the injection does not replace the ring's edge at ss_hot
     - The REF latch is cleared from TC while SEL is low, 54 to 67 ps before the opening, in
       skipped spans too. The REF half's PMOS enables hang on SELY, one gate after SEL, and its
       NMOS enables on SELD, one more, with SEL's pull-up in the window generator widened so that
       the heavier load does not delay the opening. At ss_hot and N = 16 the gain is now 1.03 to
       1.05 and every node lies within 5.1% of its rail at REF's start. With doubled wire load at
       ss_hot the window still opens after REF at 4.5 GHz and 9.7 ps before it at 4 GHz, and no
       fixed-delay opening could come earlier there without opening inside T/8 at ff_cold.
     - stage1 bench, rows ``stage1_gain_least``, ``stage1_gain_greatest`` and ``stage1_ready``
       at every corner (N = 16, 1x wire load); ``make window-margins`` at N = 10, 16 and 18, every
       corner and both wire loads, whose misses stay in ``signoff/pending``
   * - 34
     - The settling run's behavioural mux followed REF one for one (a fixed 15 ps lag, REF ramps
       fitted at one placement), so it could not show finding 33, and the transistor runs, which
       do contain it, stopped as LOCK rose and reported only counts and signs.
     - lock and hold at ss_hot claimed from a model that hides the fault
     - The balance run places two more injected edges 5 ps either side of the steady phase, and
       the mux's lag and REF ramps are fitted to the three placements, its ramps cleared from TC
       as the transistors' latch is. The fit fails where its gain differs from the transistors'
       by more than 0.05 (tt 0.972 against 0.976, ss_hot 1.001 against 1.020, ff_cold 0.994
       against 0.979, fit mode). Each transistor run goes on 8 injected cycles past LOCK, and
       the hold figure is the worst of the three runs. The model's gain cannot exceed 1 and it
       has one REF half for both rails.
     - loop bench at every corner: the fit's gain check, and the transistor runs' hold errors in
       ``hold_error_ps``; the real-number model takes stage 1's gain measured at each corner
       (0.977, 1.023 and 0.975 at tt, ss_hot and ff_cold, model bench)
   * - 35
     - The trim's R2 decisions disagreed with the error that the period bench reported for the
       same code, because period.error_ps was composed from the balance run's delays. At ss_hot
       the reading walked from code 33 to 31, away from the null.
     - period row met on a figure that the trim does not reach
     - The period bench measures the injected-cycle error directly at the two codes where the
       reading settles, from stage-1 intervals over four injected spans held at the sampler's
       flip point, and that is period.error_ps. The composition is printed beside it with the
       gap, and the bench fails where the reading and the direct error disagree in sign by more
       than one trim step. The direct figure showed the reading itself placing its skipped edge
       from that edge's own strobe, which comes sooner after REF, so R1 and R2 are now one
       reference period apart. With stage 1 cleared from TC the reading settles at codes 32 and
       33 at tt (+0.17 and -0.57 ps) and walks toward the null at ss_hot, 42 late then 41 early
       (+0.68 and -0.19 ps).
     - period bench at every corner (``period_error``)
   * - 36
     - ACQUIRE and PULL_IN had no exit but success. Every loss-of-lock term was gated by tracking
       or by SLEW, so with a band 11% off (a BAND override, or a search misled by leakage) the
       PFD rails VCTRL, four IN_WIN in a row never come and the state stays in ACQUIRE with no
       flag. With a dead pump half C1 never moves, IN_WIN stays high and the decisions stay
       equal, so PULL_IN never ends.
     - a hang with LOCK low and no flag
     - ACQUIRE ends in loss of lock after 1024 cycles without four IN_WIN in a row, and the
       range monitor acts there too. PULL_IN ends in loss of lock at 64 equal decisions (256
       with CP_GAIN at low only). Each loss counts in STATUS and reruns PRESET and band search,
       and the fourth loss in a row without LOCK goes to FAIL with LOCK_FAIL (STATUS bit 7)
       until ENABLE falls.
     - logic bench: ``acquire_limit_tb`` (IN_WIN three cycles in four, band 8 given 10.7% fast
       with and without the range monitor, a search misled by 11%, LOCK_FAIL at the fourth
       loss) and ``pull_in_limit_tb`` (every decision early, loss at 64 and at 256 equal
       decisions), both failing on the logic without the limits; ``model_limits_tb`` around the
       model (band 8 11% slow and fast end by the range monitor and rerun band search, a dead pump
       half ends PULL_IN at 64 decisions)
   * - 37
     - The window bench passed at ss_hot, 1x wire load and N = 16 with a gain of 1.5. It held REF
       after the opening to T/8 and compared the mid-rail crossings of SELD and the gated REF,
       both late, while SELDB still held the REF half's pull-up off.
     - a margin check that cannot see the fault it guards
     - The window bench places REF at the operating point and 5 ps either side at the same ring
       phase, prints the gain between neighbouring placements and the level of SELD, SELY and the
       gated REF nodes at REF's start, and fails outside a gain of 0.9 to 1.1 or beyond 10% of the
       rail.
     - window bench at N = 10, 16 and 18, every corner and both wire loads; the stage1 bench's
       rows in CI
   * - 38
     - Every strobe-trim figure had TRIM from ideal sources. A cell-driven TRIM line follows the
       trim node's edge through the units.
     - held codes err more than the datasheet said
     - The datasheet names the ideal drive.
     - no bench yet (``signoff/pending``, trim_drive)
