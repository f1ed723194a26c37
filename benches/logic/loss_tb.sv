// Each path into loss of lock, and the recovery through PRESET and band search.

`timescale 1ps/1ps

module loss_tb;

  localparam string NAME = "loss_tb";
  localparam int RUN_LIMIT = 128;
  localparam int PRESET_CYCLES = 192;

  `include "ctrl_env.svh"

  int losses = 0;                     // falls of INJ_EN outside a reset or ENABLE change
  int loss_cycle = -1;
  int searches = 0;
  int slew_decisions = 0;             // decisions read in SLEW since it was entered
  logic [3:0] last_state = HOLD;
  logic last_inj = 1'b0;

  always @(negedge ref_clk) begin
    #(SETTLE - 1);
    if (rst_n === 1'b1) begin
      if (last_inj === 1'b1 && inj_en === 1'b0) begin
        losses++;
        loss_cycle = cycle;
        check(lock === 1'b0 && state === HOLD && preset === 1'b1 && skip === 1'b0,
              "loss of lock stops injection, clears LOCK and returns to PRESET");
      end
      if (state === SEARCH && last_state !== SEARCH) searches++;
      if (state === SLEW && last_state === SLEW) slew_decisions++;
      else if (state === SLEW) slew_decisions = 1;
    end
    last_state = state;
    last_inj = inj_en;
  end

  task automatic start(bit search = 1'b0);
    bank(1.6, 0.045);
    advance = 3.1;
    drift = 0.0;
    high_step = 0.8;
    low_step = 0.2;
    window_open = 1'b1;
    vc_hi = 1'b0;
    vc_lo = 1'b0;
    reset();
    losses = 0;
    searches = 0;
    if (!search) write(BAND, 16'h800a);
    write(CTRL, control(1'b1, 16, 1'b0));
    wait_state(TRACK, 2500, "lock");
    cycles(20);
  endtask

  task automatic loss_count(int want, string what);
    logic [15:0] data;
    read(STATUS, data);
    check(data[15:8] === 8'(want), $sformatf("%s: LOSS_COUNT %0d, want %0d", what, data[15:8], want));
  endtask

  task automatic miss_at(int first, int second);
    @(posedge ref_clk);
    for (int k = 0; k <= second; k++) begin
      window_open = !(k == first || k == second);
      @(posedge ref_clk);
    end
    window_open = 1'b1;
    cycles(10);
  endtask

  // CASES
  task automatic window_misses();
    int trim_before;
    $display("IN_WIN misses");
    start(1'b1);
    miss_at(0, 0);
    check(losses == 0 && lock === 1'b1, "one miss keeps lock");
    miss_at(0, 8);
    check(losses == 0 && lock === 1'b1, "two misses 8 cycles apart keep lock");
    trim_before = trim;
    miss_at(0, 7);
    check(losses == 1, "two misses 7 cycles apart lose lock");
    loss_count(1, "one loss counted");
    check(trim === 6'(trim_before), "trim code kept through the loss");
    wait_state(SEARCH, PRESET_CYCLES + 8, "band search rerun after the loss");
    check(cycle - loss_cycle >= PRESET_CYCLES, $sformatf("PRESET held %0d cycles before the search",
                                                         cycle - loss_cycle));
    wait_state(TRACK, 2500, "relock");
    check(lock === 1'b1 && searches == 2, $sformatf("LOCK again after %0d searches", searches));
  endtask

  task automatic range_monitor();
    $display("range monitor");
    start();
    @(posedge ref_clk) #300 vc_hi = 1'b1;
    @(posedge ref_clk) #300 vc_hi = 1'b0;
    cycles(3);
    check(losses == 1, "VC_HI high for one cycle loses lock");
    window_open = 1'b0;
    wait_state(ACQUIRE, PRESET_CYCLES + 8, "acquisition after the loss");
    @(posedge ref_clk) #300 vc_lo = 1'b1;
    @(posedge ref_clk) #300 vc_lo = 1'b0;
    cycles(3);
    check(state === HOLD && preset === 1'b1 && losses == 1, "VC_LO high for one cycle in ACQUIRE loses lock");
    loss_count(2, "the loss in ACQUIRE counted");
    window_open = 1'b1;
    wait_state(TRACK, PRESET_CYCLES + 40, "relock");
    @(posedge ref_clk) #300 vc_lo = 1'b1;
    @(posedge ref_clk) #300 vc_lo = 1'b0;
    cycles(3);
    check(losses == 2, "VC_LO high for one cycle loses lock");
    loss_count(3, "three losses counted");
  endtask

  // A ring that drifts faster than the high gain can follow: 8 equal decisions
  // in TRACK, then SLEW, and loss of lock at the 128th equal decision in SLEW.
  task automatic runaway();
    $display("run of equal decisions");
    start();
    drift = 1.0;
    wait_state(SLEW, 20, "SLEW after 8 equal decisions");
    wait_state(HOLD, RUN_LIMIT + 4, "loss of lock in SLEW");
    check(losses == 1 && slew_decisions == RUN_LIMIT,
          $sformatf("lost at SLEW decision %0d, want %0d", slew_decisions, RUN_LIMIT));
  endtask

  // A 15 ps error at handover pulls in at high gain with no loss of lock, because
  // the run counts only after the first reversal.
  task automatic handover_error();
    $display("15 ps at handover");
    bank(1.6, 0.045);
    advance = 15.0;
    drift = 0.0;
    reset();
    losses = 0;
    write(BAND, 16'h800a);
    write(CTRL, control(1'b1, 16, 1'b0, 2'b01));
    wait_state(PULL_IN, 260, "handover");
    wait_state(TRACK, 120, "first reversal at low gain");
    check(losses == 0 && lock === 1'b1, "LOCK after a 15 ps pull-in at low gain");
  endtask

  initial begin
    window_misses();
    range_monitor();
    runaway();
    handover_error();
    finish();
  end

endmodule
