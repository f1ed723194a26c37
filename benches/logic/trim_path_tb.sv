// Background trim in the whole logic: SKIP, the withheld pulse, the code's walk and its overrides.

`timescale 1ps/1ps

module trim_path_tb;

  localparam string NAME = "trim_path_tb";
  localparam int TRACK_REVERSALS = 4;
  localparam int FIRST_RATE = 16;
  localparam int LATER_RATE = 256;

  `include "ctrl_env.svh"

  // SKIP LOG
  // Each skipped edge is logged with the cycle, the state and the reversals seen in
  // TRACK since lock. Every trim reading's R2 must find the pump off (ctrl_env).
  int skip_cycle [$];
  int reversals_in_track = 0;
  logic last_early = 1'b0;
  logic reading_next = 1'b0;
  int lock_cycle = -1;

  always @(posedge ref_clk) begin
    if (rst_n === 1'b1 && inj_en === 1'b1 && skip === 1'b1) begin
      skip_cycle.push_back(cycle);
      check(state === TRACK && reversals_in_track >= TRACK_REVERSALS,
            $sformatf("SKIP only in TRACK after %0d reversals, saw %0d in state %0d", TRACK_REVERSALS,
                      reversals_in_track, state));
      check(cp_gain !== GAIN_OFF, "R1's pump pulse is not withheld");
    end
  end

  // Reversals of the decisions that tracking keeps, R2's excluded.
  always @(negedge ref_clk) begin
    logic read;
    read = early;
    if (rst_n === 1'b1 && inj_en === 1'b1 && state === TRACK && !reading_next) begin
      if (read !== last_early) reversals_in_track++;
    end
    if (rst_n === 1'b1 && inj_en === 1'b1 && !reading_next) last_early = read;
    reading_next = inj_en === 1'b1 && skip === 1'b1;
    #(SETTLE - 1);
    if (rst_n === 1'b1 && lock === 1'b1 && lock_cycle < 0) lock_cycle = cycle;
  end

  task automatic start(int given_balance, real start_advance = 3.1);
    bank(1.6, 0.045);
    balance = given_balance;
    advance = start_advance;
    reset();
    skip_cycle.delete();
    reversals_in_track = 0;
    lock_cycle = -1;
    write(BAND, 16'h800a);
    write(CTRL, control(1'b1));
    wait_state(TRACK, 260, "lock");
  endtask

  function automatic int spacing(int index);
    return skip_cycle[index] - skip_cycle[index - 1];
  endfunction

  // CASES
  // From code 32 to a balance of 26, one step a reading, then the mean of the
  // reversal codes and a reading every 256 cycles.
  task automatic walk_down();
    int readings_before;
    $display("walk to the balance");
    start(26);
    readings_before = readings;
    cycles(8 * FIRST_RATE);
    check(skip_cycle.size() >= 4, $sformatf("readings under way, %0d skips", skip_cycle.size()));
    for (int k = 1; k < skip_cycle.size(); k++)
      check(spacing(k) == FIRST_RATE, $sformatf("skip %0d comes %0d cycles after the one before", k, spacing(k)));
    check(trim < 6'd32 && trim >= 6'd25, $sformatf("code walks down toward 26, at %0d", trim));
    cycles(14 * FIRST_RATE);
    check(trim === 6'd26 || trim === 6'd25, $sformatf("code at the balance, %0d", trim));
    cycles(3 * LATER_RATE);
    check(spacing(skip_cycle.size() - 1) == LATER_RATE,
          $sformatf("a reading every %0d cycles after the mean, last spacing %0d", LATER_RATE,
                    spacing(skip_cycle.size() - 1)));
    check(trim === 6'd26 || trim === 6'd25, $sformatf("code held near the balance, %0d", trim));
    check(lock === 1'b1 && (state === TRACK || state === SLEW), "LOCK held through the readings");
    $display("walk: LOCK at cycle %0d, %0d skips, first at %0d, code %0d", lock_cycle, skip_cycle.size(),
             skip_cycle[0], trim);
  endtask

  // Above the top of the code the trim stops at 63 with TRIM_FAIL and LOCK held.
  task automatic top_end();
    logic [15:0] data;
    $display("balance above the code's range");
    start(70);
    cycles(40 * FIRST_RATE);
    check(trim === 6'd63, $sformatf("code at 63, %0d", trim));
    read(STATUS, data);
    check(data[5] === 1'b1 && data[4] === 1'b1, $sformatf("TRIM_FAIL with LOCK, STATUS %h", data));
    balance = 50;
    cycles(3 * FIRST_RATE);
    read(STATUS, data);
    check(trim < 6'd63 && data[5] === 1'b0, $sformatf("code back inside at %0d, TRIM_FAIL cleared, STATUS %h",
                                                        trim, data));
  endtask

  // An override holds the code and stops the readings; a plain write restarts the
  // trim from the written code.
  task automatic overrides();
    int count;
    logic [15:0] data;
    $display("TRIM override and TRIM_EN");
    start(26);
    cycles(4 * FIRST_RATE);
    write(TRIM, 16'h8028);
    cycles(1);
    check(trim === 6'd40, $sformatf("code 40 from the override, %0d", trim));
    count = skip_cycle.size();
    cycles(6 * FIRST_RATE);
    check(skip_cycle.size() == count && trim === 6'd40, "no reading and the code held under the override");
    read(TRIM, data);
    check(data === 16'h8028, $sformatf("TRIM reads the override, %h", data));
    write(TRIM, 16'h0028);
    cycles(20 * FIRST_RATE);
    check(skip_cycle.size() > count && trim < 6'd40, $sformatf("readings resumed from 40, code %0d", trim));
    write(CTRL, control(1'b1, 16, 1'b0));
    count = skip_cycle.size();
    cycles(4 * FIRST_RATE);
    check(skip_cycle.size() == count, "no reading with TRIM_EN low");
  endtask

  initial begin
    walk_down();
    top_end();
    overrides();
    check(readings > 0, "R2 readings were checked for the withheld pulse");
    finish();
  end

endmodule
