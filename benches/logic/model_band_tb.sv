// Band search closed around the model: no band in the bank, a stalled ring, and a loss of lock that searches again.

`timescale 1ps/1fs

module model_band_tb;

  localparam string NAME = "model_band_tb";
  localparam real MISS = 0.2;               // every band at least this far short of the target
  localparam real JUMP = 0.92;              // band scale after lock, the ring 8% slow
  localparam int  FAIL_WAIT = 1500;
  localparam int  HOLD_CYCLES = 100;

  `include "model_env.svh"

  // The band that runs nearest the target at VMID, which a search must choose
  function automatic int nearest_band();
    int best;
    real miss, least;
    best = 0;
    least = 1.0e9;
    for (int code = 0; code < 32; code++) begin
      miss = model.ring.band_scale * band_hz_at(code, biome_params::VMID) / target_hz() - 1.0;
      if (miss < 0.0) miss = -miss;
      if (miss < least) begin
        least = miss;
        best = code;
      end
    end
    return best;
  endfunction

  function automatic real band_miss(int code);
    real miss;
    miss = model.ring.band_scale * band_hz_at(code, biome_params::VMID) / target_hz() - 1.0;
    return miss < 0.0 ? -miss : miss;
  endfunction

  task automatic failed(string what, int first);
    logic [15:0] status;
    check(entered(ACQUIRE, first) == 0 && entered(ENGAGE, first) == 0,
          $sformatf("%s: no acquisition after the fault (%s)", what, history));
    cycles(HOLD_CYCLES);
    read(STATUS, status);
    check(status[3:0] === FAIL && status[6] === 1'b1 && status[4] === 1'b0 && preset === 1'b1 &&
          inj_en === 1'b0 && cp_gain === 2'b00,
          $sformatf("%s: STATUS %h, FAIL held with PRESET and the pump parked", what, status));
  endtask

  // CASES
  // Only the slow end is run. A bank too fast everywhere puts band 16 above 10 GHz,
  // where a band jump while stage 1 is high can swallow the model ring's next edge.
  task automatic lost_band(string what);
    restart();
    model.ring.band_scale = (1.0 - MISS) * target_hz() / band_hz_at(0, biome_params::VC_HIGH);
    wait_state(FAIL, PRESET_CYCLES + SEARCH_CYCLES + 20, what);
    check(band == 0 && entered(SEARCH) == 1,
          $sformatf("%s: one search ending on band 0, band %0d (%s)", what, band, history));
    failed(what, 0);
    check(lock_rises == 0, $sformatf("%s: LOCK never rose", what));
    no_model_asserts(what);
  endtask

  task automatic stalled_from_start(string what);
    restart();
    model.ring.stalled = 1'b1;
    wait_state(FAIL, FAIL_WAIT, what);
    check(entered(SEARCH) == STALL_LIMIT, $sformatf("%s: %0d searches, each stopped by a zero count", what,
                                                   entered(SEARCH)));
    failed(what, 0);
    check(lock_rises == 0, $sformatf("%s: LOCK never rose", what));
  endtask

  // The ring stops while the loop tracks, so LOCK falls at the loss, and every search
  // after it counts nothing.
  task automatic stalled_in_lock(string what);
    int first, rises;
    first = visited.size();
    rises = lock_rises;
    losses = 0;
    model.ring.stalled = 1'b1;
    cycles(4);
    check(lock === 1'b0 && losses == 1, $sformatf("%s: LOCK low within 4 cycles, %0d losses", what, losses));
    wait_state(FAIL, FAIL_WAIT, what);
    check(entered(SEARCH, first) == STALL_LIMIT, $sformatf("%s: %0d searches after the loss", what,
                                                          entered(SEARCH, first)));
    failed(what, first);
    check(lock_rises == rises, $sformatf("%s: LOCK never rose again", what));
  endtask

  task automatic search_again(string what);
    logic [15:0] status;
    int first, old_band, expected;
    first = visited.size();
    old_band = band;
    model.ring.band_scale = JUMP;
    expected = nearest_band();
    cycles(8);
    wait_lock(PRESET_CYCLES + SEARCH_CYCLES + 400, 1'b0);
    check(losses == 1 && entered(SEARCH, first) == 1 && lock_held(),
          $sformatf("%s: one loss, one search and LOCK again, %0d losses (%s)", what, losses, history));
    check(band != old_band && band_miss(band) <= band_miss(expected) + 0.01,
          $sformatf("%s: band %0d chosen after band %0d, %0d runs nearest", what, band, old_band, expected));
    read(STATUS, status);
    check(status[15:8] === 8'd1 && status[4] === 1'b1, $sformatf("%s: STATUS %h counts one loss", what, status));
    $display("%s: band %0d, then band %0d at LOCK %.3f us", what, old_band, band, last_rise / 1e6);
  endtask

  initial begin
    restart();
    wait_lock(LOCK_CYCLES, 1'b0);
    check(lock_held() && losses == 0, $sformatf("LOCK from power-up (%s)", history));
    search_again("ring 8% slow in lock");
    stalled_in_lock("ring stalled in lock");

    stalled_from_start("ring stalled from the start");
    lost_band("every band slow");
    finish(NAME);
  end

endmodule
