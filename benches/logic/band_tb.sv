// Band search and the FB counter alone: banks, neighbours, both ends, stalls, a dropped run, the wrap and the count range.

`timescale 1ps/1ps

module band_tb;

  // TIMING
  localparam int  HALF_PERIOD   = 2000;
  localparam int  SAMPLE_DELAY  = 100;    // outputs read after the falling edge
  localparam int  FB_PHASE      = 1337;   // first FB edge, unrelated to the reference
  localparam real REFERENCE_GHZ = 0.25;

  // SEARCH
  localparam int COARSE_WINDOW = 32;
  localparam int FINE_WINDOW   = 256;
  localparam int COARSE_STEPS  = 2;
  localparam int SETTLE        = 4;
  localparam int FIRST_SETTLE  = 12;
  localparam int FAIL_MARGIN   = 32;
  localparam int LAST_BAND     = 31;
  localparam int COUNT_MODULUS = 4096;
  localparam int SEARCH_LIMIT  = 3000;    // cycles allowed for one search
  localparam int IDLE_CYCLES   = 300;     // watched after a search ends

  localparam logic [1:0] IDLE     = 2'd0;
  localparam logic [1:0] SETTLING = 2'd1;
  localparam logic [1:0] COUNTING = 2'd2;
  localparam logic [1:0] DECIDING = 2'd3;

  // LOGIC UNDER TEST
  logic        clk = 1'b1;
  logic        rst_n = 1'b1;
  logic        run = 1'b0;
  logic        fb = 1'b0;
  logic [11:0] fb_count;
  logic [4:0]  band;
  logic        done;
  logic        stall;
  logic        fail;

  biome_fb_count fb_counter (.fb(fb), .clk(clk), .rst_n(rst_n), .count(fb_count));

  biome_band band_search (
    .clk      (clk),
    .rst_n    (rst_n),
    .run      (run),
    .fb_count (fb_count),
    .band     (band),
    .done     (done),
    .stall    (stall),
    .fail     (fail)
  );

  always #HALF_PERIOD clk = !clk;

  // BANK
  real frequency [32];                    // ring frequency per band in GHz, 0 for a stopped ring
  int  multiply = 16;                     // N, the target is N x f_ref
  event ring_change;

  function automatic real ratio(logic [4:0] code);
    return frequency[code] / (multiply * REFERENCE_GHZ);
  endfunction

  // Geometric steps, the ring falling by step per code, through a given ratio
  // to the target at one code.
  task automatic set_bank(int n, int code, real ratio_at_code, real step);
    multiply = n;
    for (int c = 0; c <= LAST_BAND; c++)
      frequency[c] = n * REFERENCE_GHZ * ratio_at_code * (1.0 + step) ** (code - c);
    -> ring_change;
  endtask

  task automatic set_flat(int n, real flat_ratio);
    multiply = n;
    for (int c = 0; c <= LAST_BAND; c++) frequency[c] = n * REFERENCE_GHZ * flat_ratio;
    -> ring_change;
  endtask

  task automatic set_band(int code, real band_ratio);
    frequency[code] = multiply * REFERENCE_GHZ * band_ratio;
    -> ring_change;
  endtask

  function automatic int nearest_band();
    int best = 0;
    for (int c = 1; c <= LAST_BAND; c++)
      if ((ratio(c) - 1.0) ** 2 < (ratio(best) - 1.0) ** 2) best = c;
    return best;
  endfunction

  // RING
  // Edge times are kept unrounded, so a ratio of k/256 gives exactly k edges in
  // a fine window. At a change of band the ring keeps its phase: the rest of the
  // half period runs at the new frequency. A stopped ring holds FB.
  function automatic real half_period();
    return ratio(band) > 0.0 ? HALF_PERIOD / ratio(band) : 0.0;
  endfunction

  initial begin
    real due;                             // next FB edge
    real half;
    real next_half;

    #FB_PHASE;
    half = half_period();
    due = $realtime + half;
    forever begin
      if (half == 0.0) begin
        @(band or ring_change);
        half = half_period();
        due = $realtime + half;
      end else begin
        fork : half_wait
          #(due - $realtime);
          @(band or ring_change);
        join_any
        disable half_wait;
        next_half = half_period();
        if ($realtime >= due - 0.5) begin
          fb = !fb;
          due = due + next_half;
        end else if (next_half > 0.0) begin
          due = $realtime + (due - $realtime) * next_half / half;
        end
        half = next_half;
      end
    end
  end

  // BOOKKEEPING
  string case_name = "reset";
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  int rise_cycle = 0;
  int mark_cycle = 0;                     // last band set for a count
  int done_cycle = 0;
  int dones = 0;
  int stalls = 0;
  int wraps = 0;                          // windows across the counter's wrap
  int counts_taken = 0;
  int fine_highest = 0;
  int fine_lowest = COUNT_MODULUS;
  int last_count = 0;
  logic       counted = 1'b0;             // a count was taken at the last falling edge
  logic       done_fail = 1'b0;
  logic [4:0] stall_band = '0;
  logic       run_before = 1'b0;
  logic       done_before = 1'b0;
  logic       stall_before = 1'b0;
  realtime    last_fall = 0;

  // Search model, fed with the counts the block takes
  logic [4:0] trial;
  logic [4:0] approximation;
  int         neighbours [3];
  int         neighbour_total;
  int         compared_count [3];
  bit         compared [3];
  int         model_band;
  int         model_count;

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps, %s, cycle %0d: %s", $time, case_name, cycle, what);
    end
  endtask

  task automatic check_known();
    logic [19:0] outputs;
    outputs = {band, done, stall, fail, fb_count};
    check($countbits(outputs, 1'bx, 1'bz) == 0, $sformatf("unknown output bits %b", outputs));
  endtask

  function automatic int distance(int count);
    return count > FINE_WINDOW ? count - FINE_WINDOW : FINE_WINDOW - count;
  endfunction

  function automatic int search_cycles(int center);
    int counted_bands = 3 + ((center == 0 || center == LAST_BAND) ? 2 : 3);
    return 1 + FIRST_SETTLE - SETTLE + COARSE_STEPS * (1 + SETTLE + COARSE_WINDOW) +
           counted_bands * (1 + SETTLE + FINE_WINDOW);
  endfunction

  // COUNTS TAKEN
  // Every count is held against the table, and the code tested next against
  // the search's rule applied to that count.
  task automatic take_count();
    int settle;
    int window;
    int value;
    real expected;
    logic [4:0] step_bit;
    logic [4:0] kept;

    window = counts_taken < COARSE_STEPS ? COARSE_WINDOW : FINE_WINDOW;
    value = band_search.measured;
    expected = window * ratio(band);
    check(value >= expected - 1.0 && value <= expected + 1.0,
          $sformatf("count %0d at band %0d over %0d cycles, table gives %.2f",
                    value, band, window, expected));
    settle = counts_taken == 0 ? FIRST_SETTLE : SETTLE;
    check(cycle - mark_cycle == 1 + settle + window,
          $sformatf("count %0d taken %0d cycles after its band was set, expected %0d",
                    counts_taken, cycle - mark_cycle, 1 + settle + window));
    mark_cycle = cycle;

    if (int'(band_search.start_count) + value >= COUNT_MODULUS) wraps++;
    if (window == FINE_WINDOW && value > fine_highest) fine_highest = value;
    if (window == FINE_WINDOW && value > 0 && value < fine_lowest) fine_lowest = value;

    if (counts_taken < 5) begin
      check(band === trial, $sformatf("approximation tests band %0d, expected %0d", band, trial));
      step_bit = 5'b10000 >> counts_taken;
      kept = value > window ? trial : trial & ~step_bit;
      trial = counts_taken < 4 ? kept | (step_bit >> 1) : kept;
      if (counts_taken == 4) begin
        approximation = kept;
        neighbour_total = 0;
        neighbours[neighbour_total++] = kept;
        if (kept != 0) neighbours[neighbour_total++] = kept - 1;
        if (kept != LAST_BAND) neighbours[neighbour_total++] = kept + 1;
        foreach (compared[i]) compared[i] = 1'b0;
      end
    end else if (counts_taken - 5 < neighbour_total) begin
      compare(band, value);
    end else begin
      check(1'b0, $sformatf("count %0d beyond the comparison", counts_taken));
    end

    counts_taken++;
    counted = 1'b1;
    last_count = value;
  endtask

  // The comparison may take the three bands in any order.
  task automatic compare(logic [4:0] code, int value);
    int index = -1;
    for (int i = 0; i < neighbour_total; i++)
      if (code === 5'(neighbours[i]) && !compared[i]) index = i;
    check(index >= 0, $sformatf("comparison tests band %0d, not a neighbour of %0d left to count",
                                code, approximation));
    if (index >= 0) begin
      compared[index] = 1'b1;
      compared_count[index] = value;
    end
    if (counts_taken == 5)
      check(band_search.center === approximation,
            $sformatf("approximation ends at %0d, expected %0d", band_search.center, approximation));
  endtask

  // Nearest 256; on a tie the approximation, then the lower code.
  task automatic choose();
    model_band = -1;
    for (int i = 0; i < neighbour_total; i++) begin
      if (model_band < 0 || distance(compared_count[i]) < distance(model_count) ||
          (distance(compared_count[i]) == distance(model_count) && model_band != approximation &&
           (neighbours[i] == approximation || neighbours[i] < model_band))) begin
        model_band = neighbours[i];
        model_count = compared_count[i];
      end
    end
  endtask

  task automatic search_done();
    logic expected_fail;
    choose();
    expected_fail = model_count < FINE_WINDOW - FAIL_MARGIN || model_count > FINE_WINDOW + FAIL_MARGIN;
    check(counts_taken == 5 + neighbour_total,
          $sformatf("DONE after %0d counts, expected %0d", counts_taken, 5 + neighbour_total));
    check(band === 5'(model_band),
          $sformatf("band %0d at DONE, counts give %0d", band, model_band));
    check(fail === expected_fail,
          $sformatf("FAIL %b at DONE with count %0d at band %0d", fail, model_count, model_band));
  endtask

  // FALLING EDGES
  always @(negedge clk) last_fall = $realtime;

  always @(negedge clk) begin
    #SAMPLE_DELAY;
    if (rst_n === 1'b1) begin
      cycle++;
      check_known();

      if (done_before) check(done === 1'b0, "DONE lasts one cycle");
      if (stall_before) check(stall === 1'b0, "STALL lasts one cycle");
      if (fail !== 1'b0) check(done === 1'b1, "FAIL only with DONE");
      if (counted && run_before)
        check(stall === (last_count == 0),
              $sformatf("STALL %b after a count of %0d", stall, last_count));
      counted = 1'b0;

      if (run === 1'b1 && !run_before) begin
        rise_cycle = cycle;
        mark_cycle = cycle;
        counts_taken = 0;
        trial = 5'd16;
        dones = 0;
        stalls = 0;
        wraps = 0;
      end
      if (run === 1'b1 && cycle == rise_cycle + 1)
        check(band === 5'd16 && band_search.state === SETTLING, "search starts at band 16");

      if (done === 1'b1) begin
        dones++;
        done_cycle = cycle;
        done_fail = fail;
        search_done();
      end
      if (stall === 1'b1) begin
        stalls++;
        stall_band = band;
      end

      if (band_search.state === DECIDING) take_count();

      run_before = run;
      done_before = done;
      stall_before = stall;
    end else begin
      run_before = 1'b0;
      done_before = 1'b0;
      stall_before = 1'b0;
      counted = 1'b0;
    end
  end

  // Band moves only with the reference's falling edge, outside reset.
  always @(band) begin
    if (rst_n === 1'b1 && $time > 0)
      check(clk === 1'b0 && $realtime == last_fall,
            $sformatf("BAND changed to %0d off the falling edge", band));
  end

  // STEPS
  task automatic next_cycle();
    @(negedge clk);
    #(SAMPLE_DELAY + 10);
  endtask

  task automatic reset();
    run = 1'b0;
    @(posedge clk);
    #700 rst_n = 1'b0;
    #10;
    check(band === 5'd16 && done === 1'b0 && stall === 1'b0 && fail === 1'b0,
          "outputs cleared as reset is asserted");
    repeat (3) @(negedge clk);
    rst_n <= 1'b1;
    next_cycle();
  endtask

  task automatic start_search();
    @(negedge clk);
    run <= 1'b1;
    next_cycle();
  endtask

  task automatic stop_search();
    @(negedge clk);
    run <= 1'b0;
    next_cycle();
  endtask

  task automatic wait_end();
    int begun = cycle;
    while (dones == 0 && stalls == 0 && cycle - begun < SEARCH_LIMIT) next_cycle();
  endtask

  // After DONE or STALL the block takes no count and holds band while run stays high.
  task automatic watch_idle();
    logic [4:0] held;
    int taken;
    int ended;
    held = band;
    taken = counts_taken;
    ended = dones + stalls;
    repeat (IDLE_CYCLES) next_cycle();
    check(band === held && counts_taken == taken && dones + stalls == ended &&
          band_search.state === IDLE,
          $sformatf("idle with RUN high: band %0d held at %0d, %0d counts, %0d ends",
                    band, held, counts_taken - taken, dones + stalls - ended));
  endtask

  task automatic finish_search(int expected_band, bit expected_fail, int expected_center);
    int cycles;
    wait_end();
    cycles = done_cycle - rise_cycle;
    check(dones == 1 && stalls == 0, $sformatf("%0d DONE and %0d STALL", dones, stalls));
    if (expected_band >= 0)
      check(band === 5'(expected_band), $sformatf("band %0d chosen, expected %0d", band, expected_band));
    check(done_fail === expected_fail, $sformatf("FAIL %b with DONE, expected %b", done_fail, expected_fail));
    if (expected_center >= 0)
      check(approximation == 5'(expected_center),
            $sformatf("approximation gives %0d, expected %0d", approximation, expected_center));
    check(cycles == search_cycles(approximation),
          $sformatf("%0d cycles from RUN to DONE, expected %0d", cycles, search_cycles(approximation)));
    $display("%-34s band %2d  FAIL %b  approximation %2d  %4d cycles from RUN to DONE",
             case_name, band, done_fail, approximation, cycles);
    watch_idle();
    stop_search();
  endtask

  task automatic search_case(string name, int expected_band, bit expected_fail, int expected_center = -1);
    case_name = name;
    reset();
    start_search();
    finish_search(expected_band, expected_fail, expected_center);
  endtask

  // STALL
  task automatic stall_case(string name, int stopped, int expected_band);
    real running_ratio;
    case_name = name;
    running_ratio = ratio(stopped);
    set_band(stopped, 0.0);
    reset();
    start_search();
    wait_end();
    check(stalls == 1 && dones == 0, $sformatf("%0d STALL and %0d DONE", stalls, dones));
    check(stall_band == stopped && band === 5'(stopped),
          $sformatf("STALL at band %0d, band then %0d, expected %0d", stall_band, band, stopped));
    check(band_search.state === IDLE, "search idle after STALL");
    watch_idle();

    stop_search();
    set_band(stopped, running_ratio);
    repeat (8) next_cycle();
    case_name = {name, ", restart"};
    start_search();
    finish_search(expected_band, 1'b0, -1);
  endtask

  // RUN
  initial begin
    #30 rst_n = 1'b0;
    set_bank(16, 20, 1.01, 0.045);
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n <= 1'b1;
    next_cycle();

    // 1: target between two bands of a 4.5% bank
    set_bank(16, 20, 1.01, 0.045);
    search_case("1a approximation nearest", nearest_band(), 1'b0, 20);
    set_bank(16, 20, 1.035, 0.045);
    search_case("1b upper neighbour nearer", nearest_band(), 1'b0, 20);
    set_bank(12, 11, 1.0333, 0.045);
    search_case("1c upper neighbour nearer at N 12", nearest_band(), 1'b0, 11);

    // Counts of 266 and 246 exactly: the tie keeps the approximation.
    set_bank(16, 20, 266.0 / 256, 266.0 / 246 - 1.0);
    search_case("1d tie with the upper neighbour", 20, 1'b0, 20);
    check(model_count == 266, $sformatf("count %0d at band 20, expected 266", model_count));

    // 2: target on a band, and near the ends
    set_bank(14, 9, 1.0, 0.045);
    search_case("2a target on band 9", nearest_band(), 1'b0, 8);
    check(model_count >= FINE_WINDOW - 1 && model_count <= FINE_WINDOW + 1,
          $sformatf("count %0d on the target's band", model_count));
    set_bank(10, 0, 0.97, 0.045);
    search_case("2b slow bank, band 0", nearest_band(), 1'b0, 0);
    set_bank(18, 31, 1.03, 0.045);
    search_case("2c fast bank, band 31", nearest_band(), 1'b0, 31);

    // 3: no band beyond the margin, a band just inside it
    set_bank(16, 0, 0.87, 0.045);
    search_case("3a too slow at band 0", 0, 1'b1, 0);
    set_bank(16, 0, 0.88, 0.045);
    search_case("3b inside the margin at band 0", 0, 1'b0, 0);
    set_bank(16, 31, 1.135, 0.045);
    search_case("3c too fast at band 31", LAST_BAND, 1'b1, LAST_BAND);
    set_bank(16, 31, 1.12, 0.045);
    search_case("3d inside the margin at band 31", LAST_BAND, 1'b0, LAST_BAND);
    // Counts of 224 and 288 exactly, on the margin: not beyond it.
    set_bank(16, 0, 224.0 / 256, 0.045);
    search_case("3e on the margin at band 0", 0, 1'b0, 0);
    check(model_count == 224, $sformatf("count %0d at band 0, expected 224", model_count));
    set_bank(16, 31, 288.0 / 256, 0.045);
    search_case("3f on the margin at band 31", LAST_BAND, 1'b0, LAST_BAND);
    check(model_count == 288, $sformatf("count %0d at band 31, expected 288", model_count));

    // 4: ring stopped at a coarse step, then at a compared neighbour
    set_bank(16, 20, 1.01, 0.045);
    stall_case("4a stall at band 24", 24, 20);
    set_bank(16, 20, 1.01, 0.045);
    stall_case("4b stall at band 19", 19, 20);

    // 5: RUN dropped in the fifth count, the fine window of bit 0
    case_name = "5 RUN dropped in a count";
    set_bank(16, 20, 1.035, 0.045);
    reset();
    start_search();
    while (cycle < rise_cycle + 700) next_cycle();
    check(band_search.state === COUNTING && counts_taken == 4,
          $sformatf("RUN drops in count %0d, state %0d", counts_taken, band_search.state));
    stop_search();
    check(band_search.state === IDLE, "idle as RUN drops");
    watch_idle();
    check(dones == 0 && stalls == 0, $sformatf("%0d DONE and %0d STALL after RUN dropped", dones, stalls));
    case_name = "5 RUN dropped, full search";
    start_search();
    finish_search(nearest_band(), 1'b0, 20);

    // 6: the counter starts near its wrap, which falls in the first fine window
    case_name = "6 counter wrap";
    set_bank(12, 11, 1.0333, 0.045);
    reset();
    repeat (int'((COUNT_MODULUS - 200) / ratio(16))) next_cycle();
    start_search();
    finish_search(nearest_band(), 1'b0, 11);
    check(wraps == 1, $sformatf("%0d windows across the wrap, expected 1", wraps));

    // 7: FB from 0.4 to 2.5 times the reference
    set_bank(16, 15, 1.012, (2.4 / 0.4) ** (1.0 / 31) - 1.0);
    search_case("7a bank from 0.4 to 2.4", nearest_band(), 1'b0, 15);
    set_flat(16, 2.5);
    fine_highest = 0;
    search_case("7b ring at 2.5 on every band", LAST_BAND, 1'b1, LAST_BAND);
    check(fine_highest >= 639, $sformatf("highest fine count %0d, expected 640", fine_highest));
    set_flat(16, 0.4);
    fine_lowest = COUNT_MODULUS;
    // Every band runs alike, so the choice follows the counts' rounding and only
    // FAIL is held to a value of its own.
    search_case("7c ring at 0.4 on every band", -1, 1'b1, 0);
    check(fine_lowest <= 103, $sformatf("lowest fine count %0d, expected 102", fine_lowest));
    set_bank(16, 0, 0.4, 0.045);
    search_case("7d bank from 0.4 at band 0", 0, 1'b1, 0);
    set_bank(16, LAST_BAND, 2.45, 0.005);
    fine_highest = 0;
    search_case("7e bank from 2.45 at band 31", LAST_BAND, 1'b1, LAST_BAND);
    check(fine_highest >= 626, $sformatf("highest fine count %0d, expected 633", fine_highest));

    // 8: one band out of order
    // Band 19 slower than band 20 and nearest the target; the approximation
    // ends at 20, never tests 19, and the comparison takes 19 below it.
    set_bank(16, 20, 1.02, 0.045);
    set_band(19, 0.995);
    search_case("8a band 19 out of order", 19, 1'b0, 20);
    // Band 16 fast among slow neighbours; the first step keeps bit 4, the
    // approximation ends at 16 and the comparison takes 15, two codes above
    // the nearest band 13.
    set_bank(16, 13, 1.01, 0.045);
    set_band(16, 1.10);
    search_case("8b band 16 out of order", 15, 1'b0, 16);
    // Band 19 slower than band 20, both neighbours 10 counts off 256: the tie
    // takes the lower code.
    set_bank(16, 21, 246.0 / 256, 279.0 / 246 - 1.0);
    set_band(19, 266.0 / 256);
    search_case("8c neighbours tied", 19, 1'b0, 20);
    check(model_count == 266, $sformatf("count %0d at band 19, expected 266", model_count));

    $display("%m: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
