// Band search in the whole logic: stalls, no band at either end of the bank, and recovery.

`timescale 1ps/1ps

module search_tb;

  localparam string NAME = "search_tb";
  localparam int STALL_LIMIT = 4;

  `include "ctrl_env.svh"

  int holds = 0;                      // entries into HOLD after the first
  int searches = 0;
  logic [3:0] last_state = HOLD;

  always @(negedge ref_clk) begin
    #(SETTLE - 1);
    if (rst_n === 1'b1 && state !== last_state) begin
      if (state === HOLD) holds++;
      if (state === SEARCH) searches++;
    end
    last_state = state;
    if (rst_n === 1'b1 && state === FAIL)
      check(preset === 1'b1 && inj_en === 1'b0 && skip === 1'b0 && lock === 1'b0 && cp_gain === GAIN_OFF,
            "FAIL holds VCTRL at VMID with injection and the pump off");
  end

  task automatic start(real first, real step);
    bank(first, step);
    reset();
    holds = 0;
    searches = 0;
    write(CTRL, control(1'b1));
  endtask

  task automatic status_is(logic [3:0] want_state, logic want_band_fail, string what);
    logic [15:0] data;
    read(STATUS, data);
    check(data[3:0] === want_state && data[6] === want_band_fail && data[4] === 1'b0,
          $sformatf("%s: STATUS %h", what, data));
  endtask

  task automatic no_band_fail(string what);
    logic [15:0] data;
    read(STATUS, data);
    check(data[6] === 1'b0, $sformatf("%s: STATUS %h", what, data));
  endtask

  // CASES
  // A ring that stalls once: the search stops at its first zero count, the ring is
  // held and released again, and the second search finds the band.
  task automatic one_stall();
    $display("one stall");
    stalled = 1'b1;
    start(1.6, 0.045);
    wait_state(SEARCH, 260, "first search");
    wait_state(HOLD, 60, "ring held again after a zero count");
    check(ring_hold === 1'b1 && preset === 1'b1, "RING_HOLD and PRESET after the stall");
    stalled = 1'b0;
    wait_state(SEARCH, 12, "search restarted without a second settling wait");
    wait_state(START, 2000, "band found after the restart");
    check(band === 5'd10 && holds == 1 && searches == 2, $sformatf("band %0d after %0d restarts", band, holds));
    no_band_fail("no BAND_FAIL after a recovered stall");
  endtask

  task automatic stalled_ring();
    $display("stalled ring");
    stalled = 1'b1;
    start(1.6, 0.045);
    wait_state(FAIL, 260 + STALL_LIMIT * 60, "FAIL after repeated stalls");
    check(searches == STALL_LIMIT && holds == STALL_LIMIT - 1,
          $sformatf("%0d searches and %0d restarts before FAIL", searches, holds));
    status_is(FAIL, 1'b1, "BAND_FAIL after repeated stalls");
    stalled = 1'b0;
    cycles(100);
    check(state === FAIL, "FAIL held until ENABLE is cleared");
    write(CTRL, control(1'b0));
    cycles(1);
    check(state === HOLD, "HOLD once ENABLE is cleared");
    write(CTRL, control(1'b1));
    wait_state(SEARCH, 12, "a new search once ENABLE is set again");
    status_is(SEARCH, 1'b0, "BAND_FAIL cleared by the new search");
    wait_state(START, 2000, "band found");
    check(band === 5'd10, $sformatf("band %0d after the restart", band));
  endtask

  task automatic slow_bank();
    $display("ring too slow in every band");
    start(0.85, 0.045);
    wait_state(FAIL, 2500, "FAIL when even band 0 is slow");
    check(band === 5'd0 && searches == 1, $sformatf("stopped in band %0d after one search", band));
    status_is(FAIL, 1'b1, "BAND_FAIL for a slow ring");
  endtask

  task automatic fast_bank();
    $display("ring too fast in every band");
    start(3.0, 0.01);
    wait_state(FAIL, 2500, "FAIL when even band 31 is fast");
    check(band === 5'd31 && searches == 1, $sformatf("stopped in band %0d after one search", band));
    status_is(FAIL, 1'b1, "BAND_FAIL for a fast ring");
  endtask

  task automatic end_band(real first, logic [4:0] want, string what);
    start(first, 0.045);
    wait_state(START, 2500, $sformatf("band %0d taken within the margin", want));
    check(band === want, $sformatf("band %0d for a ring %s in band %0d", band, what, want));
    no_band_fail($sformatf("no BAND_FAIL within the margin at band %0d", want));
  endtask

  task automatic bank_ends();
    $display("bands at the ends of the bank");
    end_band(0.95, 5'd0, "5% slow");
    end_band(1.06 / (0.955 ** 31), 5'd31, "6% fast");
  endtask

  initial begin
    one_stall();
    stalled_ring();
    slow_bank();
    fast_bank();
    bank_ends();
    finish();
  end

endmodule
