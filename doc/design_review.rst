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
     - logic bench around the model, with e and t_os of opposite signs (not built yet)
   * - 3
     - 64 decisions of one sign cover only 9.6 ps at ss. A normal pull-in after handover
       exceeds that, loss of lock fires and cold start livelocks.
     - cold start fails
     - Count the run of equal decisions only after the first reversal that follows handover or
       a trim step.
     - logic bench case with 15 ps at handover (not built yet)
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
     - logic bench start voltages; monitor offset over seeds in a pump bench (not built yet)
   * - 7
     - A 5-bit trim with LSB at most 1 ps reaches 26 ps only if its LSB spreads less than 19%
       over corners. The code pins at ff.
     - period error fails with mismatch
     - 6-bit trim, LSB 0.6 to 1.0 ps at every corner, range at least 38 ps.
     - period bench LSB and range at each corner; logic bench TRIM_FAIL case (not built yet)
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
     - loop bench comparison with the model (not built yet)
   * - 10
     - 128 ring runs a corner from supply ramps, and a 60-cycle run of the 500-transistor loop,
       may pass 30 minutes a corner.
     - CI passes its aim or its limit
     - One ring run for each VCTRL end and wire load with the bands stepped inside it. The loop
       is timed on 10 cycles first and split if 60 cycles pass 30 minutes.
     - CPU minutes of each bench in the README. 60 loop cycles take about 70 CPU-minutes a
       corner at the 2 ps step that ngspice needs, and the split run is not built
   * - S1
     - One PRESET pin both stops the ring and holds VCTRL, so band search counts a stopped ring,
       or counts at the wrong VCTRL if PRESET is released.
     - band search never completes
     - Separate RING_HOLD for the stage-1 start switches. PRESET holds only VCTRL and C1.
     - RING_HOLD and PRESET are separate pins of the design; a ring count with PRESET high is
       not run yet
   * - S2
     - In low-gain tracking a supply step of 1% makes every decision equal. 64 decisions at
       0.2 ps remove 13 ps, so loss of lock fires while the loop is only tracking.
     - loss of lock in ordinary use
     - Return to high gain after 8 equal decisions until the next reversal, and start the
       64-decision count only there.
     - in the sequencer; logic bench case with a supply step (not built yet)
   * - S3
     - Each R2 decision moves D a step, and ring jitter over two free reference periods makes
       wrong steps likely near balance, so the code sits 2.5 ps or more off for 7% of the time.
     - period error above 2 ps with noise
     - After the eighth trim reversal, set D to the mean reversal code and then step only when
       an up/down count of R2 decisions reaches 8. Take the period error over the codes visited
       with noise.
     - the background trim and the period bench with noise (not built yet)
