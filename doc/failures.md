# Design failures

Each entry is a failure met while designing, with its cause and the fix that was adopted.

## Logic

- **Missing .vvp hangs ngspice.** d_cosim opens the compiled logic relative to the folder that
  ngspice runs in. When the file was missing, ngspice printed `Unable to open input file` and then
  hung. The benches now link the file into each run folder and stop before ngspice starts when it
  is missing.
- **Reset values reached the analog late.** d_cosim posts nothing until its first input changes,
  so the reset values of PRESET, RING_HOLD and CP_MODE appeared only at the first reference edge.
  The benches now drop `rst_n` at 20 ps, which posts them at once.
- **PFD paired the wrong edges after the ring's release.** While the ring is held, reference edges
  reach the PFD with no feedback edge, so UP is latched. The first FB edge after the release then
  only clears it, and the next reference edge was taken as leading the following FB edge by
  almost a whole period. The sequencer now keeps the pump parked for two reference cycles after
  the release, and the loop bench starts the stepped reference after the second FB edge.
