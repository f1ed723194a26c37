// Background trim alone: its schedule, walk, mean, up/down count, ends, clear, run and load.

`timescale 1ps/1ps

module trim_tb;

  // TIMING
  localparam int HALF_PERIOD  = 2000;
  localparam int PERIOD       = 2 * HALF_PERIOD;
  localparam int STROBE_DELAY = 150;  // EARLY and REVERSAL settle after the rising edge
  localparam int SETTLE       = 100;  // outputs read and inputs driven after the falling edge

  // SCHEDULE
  localparam int TRACK_REVERSALS = 4;
  localparam int FAST_INTERVAL   = 16;
  localparam int SLOW_INTERVAL   = 256;
  localparam int TRIM_REVERSALS  = 8;
  localparam int COUNT_LIMIT     = 8;
  localparam int TRACK_RUN       = 3;   // equal tracking decisions in a row
  localparam int READ_WAIT       = SLOW_INTERVAL + 8;

  // EDGE RULES
  localparam int KNOWN    = 0;
  localparam int FALLING  = 1;
  localparam int NEXT     = 2;
  localparam int SHAPE    = 3;
  localparam int SCHEDULE = 4;
  localparam int CHANGE   = 5;
  localparam int STEPPED  = 6;
  localparam int RULES    = 7;

  // LOGIC UNDER TEST
  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       run = 1'b0;
  logic       clear = 1'b0;
  logic       reversal = 1'b0;
  logic       early = 1'b0;
  logic       load = 1'b0;
  logic [5:0] load_code = '0;

  logic [5:0] code;
  logic       skip, withhold, withhold_next, stepped, fail;

  biome_trim dut (.*);

  always #HALF_PERIOD clk = !clk;

  // BOOKKEEPING
  int    checks = 0;
  int    failures = 0;
  string case_name = "reset";
  int    edge_count = 0;
  int    broken [RULES];
  string first_broken [RULES];

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ps, case %s, edge %0d: %s", $time, case_name, edge_count, what);
    end
  endtask

  task automatic break_rule(int rule, string what);
    if (broken[rule] == 0) first_broken[rule] = $sformatf("edge %0d: %s", edge_count, what);
    broken[rule]++;
  endtask

  function automatic string rule_name(int rule);
    case (rule)
      KNOWN:    return "no unknown output";
      FALLING:  return "outputs change only at falling edges";
      NEXT:     return "withhold takes withhold_next";
      SHAPE:    return "skip one edge, then withhold one edge";
      SCHEDULE: return "skip from the fourth tracking reversal on, then at the trim's rate";
      CHANGE:   return "code and fail change only at an R2 read or under load";
      STEPPED:  return "stepped exactly when the trim changes the code";
      default:  return "?";
    endcase
  endfunction

  task automatic start_case(string name);
    case_name = name;
    for (int rule = 0; rule < RULES; rule++) begin
      broken[rule] = 0;
      first_broken[rule] = "";
    end
  endtask

  // Every edge rule is one check per case, failed with its first break.
  task automatic end_case();
    for (int rule = 0; rule < RULES; rule++)
      check(broken[rule] == 0, $sformatf("%s: broken %0d times, first at %s",
                                         rule_name(rule), broken[rule], first_broken[rule]));
  endtask

  // SAMPLER
  // R2 reads early below the balance code and late from it up, unless the case
  // scripts R2's decisions. R1 always reads the opposite of the R2 that follows
  // it, so a trim that reads R1 steps the wrong way; the other tracking
  // decisions alternate in runs of TRACK_RUN.
  int   balance = 32;
  bit   script [$];
  bit   stray = 1'b0;           // reversal pulses while run is low
  int   track_index = 0;
  bit   have_previous = 1'b0;
  bit   previous = 1'b0;
  int   rises = 0;
  int   r1_rise = -1;
  int   r2_rise = -1;

  function automatic bit r2_decision();
    if (script.size() > 0) return script[0];
    return int'(code) < balance;
  endfunction

  task automatic restart_stream();
    track_index = 0;
    have_previous = 1'b0;
  endtask

  always @(posedge clk) begin
    bit r1, r2, decision;
    r1 = skip === 1'b1;
    r2 = withhold === 1'b1;
    rises++;
    if (r1) r1_rise = rises;
    if (r2) r2_rise = rises;

    #STROBE_DELAY;
    if (r2) begin
      early = r2_decision();
      if (script.size() > 0) void'(script.pop_front());
      reversal = 1'b0;
    end else if (!run) begin
      early = !early;
      reversal = stray && !reversal;
      restart_stream();
    end else begin
      decision = (track_index / TRACK_RUN) % 2 == 0;
      if (r1) decision = !r2_decision();
      track_index++;
      early = decision;
      reversal = have_previous && decision != previous;
      previous = decision;
      have_previous = 1'b1;
    end
  end

  // FALLING EDGES
  // The edge rules are checked at every edge. The bench keeps its own count of
  // tracking reversals and of trim reversals, from which it expects skip to rise
  // and works out the mean.
  int         reset_time = -1;
  int         track_reversals = 0;
  int         fourth_reversal_edge = -1;
  int         last_skip_edge = -1;
  int         skip_interval = 0;
  int         sequences = 0;
  int         reads = 0;
  int         read_edge = -1;
  bit         read_early;
  logic [5:0] read_before;
  bit         read_mean;
  int         trim_reversals = 0;
  bit         have_direction = 1'b0;
  bit         direction_up = 1'b0;
  int         recorded [$];
  int         mean_expected = -1;
  event       edge_done;

  always @(negedge clk) begin
    logic       reset_in, run_in, clear_in, reversal_in, early_in, load_in, next_in;
    logic [5:0] load_code_in, code_before;
    logic       skip_before, withhold_before, fail_before;
    logic       is_read, rose, arming, known;
    int         interval, sum;

    reset_in = rst_n !== 1'b1;
    run_in = run;
    clear_in = clear;
    reversal_in = reversal;
    early_in = early;
    load_in = load;
    load_code_in = load_code;
    next_in = withhold_next;
    code_before = code;
    skip_before = skip;
    withhold_before = withhold;
    fail_before = fail;

    #SETTLE;
    edge_count++;

    if (reset_in) begin
      track_reversals = 0;
      fourth_reversal_edge = -1;
      last_skip_edge = -1;
      sequences = 0;
      reads = 0;
      read_edge = -1;
      trim_reversals = 0;
      have_direction = 1'b0;
      recorded.delete();
    end else begin
      known = $countbits({code, skip, withhold, withhold_next, stepped, fail}, 1'bx, 1'bz) == 0;
      if (!known)
        break_rule(KNOWN, $sformatf("code %b skip %b withhold %b withhold_next %b stepped %b fail %b",
                                    code, skip, withhold, withhold_next, stepped, fail));

      if (withhold !== next_in)
        break_rule(NEXT, $sformatf("withhold_next was %b, withhold is %b", next_in, withhold));

      // Sequence shape
      if (skip === 1'b1 && withhold === 1'b1)
        break_rule(SHAPE, "skip and withhold high together");
      if (skip_before === 1'b1 && skip !== 1'b0)
        break_rule(SHAPE, "skip high for more than one edge");
      if (skip_before === 1'b1 && withhold !== (run_in && !clear_in))
        break_rule(SHAPE, $sformatf("withhold %b after skip with run %b and clear %b", withhold, run_in, clear_in));
      if (skip_before !== 1'b1 && withhold !== 1'b0)
        break_rule(SHAPE, "withhold without skip at the edge before");

      // Schedule
      rose = skip === 1'b1 && skip_before !== 1'b1;
      arming = 1'b0;
      interval = trim_reversals >= TRIM_REVERSALS ? SLOW_INTERVAL : FAST_INTERVAL;
      if (!run_in || clear_in) begin
        track_reversals = 0;
        if (skip !== 1'b0) break_rule(SCHEDULE, "skip high with run low or clear");
      end else begin
        if (reversal_in && track_reversals < TRACK_REVERSALS) begin
          track_reversals++;
          arming = track_reversals == TRACK_REVERSALS;
        end
        if (arming) begin
          fourth_reversal_edge = edge_count;
          if (!rose) break_rule(SCHEDULE, "no skip at the fourth tracking reversal");
        end else if (track_reversals < TRACK_REVERSALS) begin
          if (rose) break_rule(SCHEDULE, $sformatf("skip after %0d tracking reversals", track_reversals));
        end else if (rose != (edge_count - last_skip_edge == interval)) begin
          break_rule(SCHEDULE, $sformatf("skip %b %0d edges after the last, interval %0d",
                                         skip, edge_count - last_skip_edge, interval));
        end
      end
      if (rose) begin
        skip_interval = edge_count - last_skip_edge;
        last_skip_edge = edge_count;
        sequences++;
      end

      // Code changes
      is_read = withhold_before === 1'b1 && run_in && !clear_in;
      if (load_in && code !== load_code_in)
        break_rule(CHANGE, $sformatf("code %0d under load of %0d", code, load_code_in));
      if (!load_in && !is_read && (code !== code_before || fail !== fail_before))
        break_rule(CHANGE, $sformatf("code %0d to %0d, fail %b to %b away from a read",
                                     code_before, code, fail_before, fail));
      if (stepped !== (!load_in && code !== code_before))
        break_rule(STEPPED, $sformatf("stepped %b, code %0d to %0d, load %b", stepped, code_before, code, load_in));

      // Trim history
      if (clear_in) begin
        trim_reversals = 0;
        have_direction = 1'b0;
        recorded.delete();
      end
      if (is_read) begin
        reads++;
        read_edge = edge_count;
        read_early = early_in;
        read_before = code_before;
        read_mean = 1'b0;
        if (trim_reversals < TRIM_REVERSALS) begin
          if (have_direction && early_in != direction_up) begin
            trim_reversals++;
            recorded.push_back(int'(code_before));
            if (trim_reversals == TRIM_REVERSALS) begin
              sum = 0;
              foreach (recorded[i]) sum += recorded[i];
              mean_expected = (sum + TRIM_REVERSALS / 2) / TRIM_REVERSALS;
              read_mean = 1'b1;
            end
          end
          have_direction = 1'b1;
          direction_up = early_in;
        end
      end
    end

    -> edge_done;
  end

  always @(code, skip, withhold, stepped, fail)
    if (rst_n === 1'b1 && $time != reset_time && $time % PERIOD != HALF_PERIOD)
      break_rule(FALLING, $sformatf("outputs changed at %0t ps", $time));

  // WAITS
  // Each wait returns 100 ps after a falling edge, where the case drives its
  // inputs. A read or a skip that does not come within its limit fails a check.
  task automatic edges(int count);
    repeat (count) @(edge_done);
  endtask

  task automatic next_read(string what);
    int seen = reads;
    int limit = edge_count + READ_WAIT;
    while (reads == seen && edge_count < limit) @(edge_done);
    if (reads == seen) check(1'b0, $sformatf("no R2 read within %0d edges: %s", READ_WAIT, what));
  endtask

  task automatic next_skip(string what);
    int seen = sequences;
    int limit = edge_count + READ_WAIT;
    while (sequences == seen && edge_count < limit) @(edge_done);
    if (sequences == seen) check(1'b0, $sformatf("no skip within %0d edges: %s", READ_WAIT, what));
  endtask

  task automatic reset_logic();
    run = 1'b0;
    clear = 1'b0;
    load = 1'b0;
    stray = 1'b0;
    script.delete();
    rst_n = 1'b0;
    reset_time = $time;
    edges(2);
    rst_n = 1'b1;
    edges(1);
  endtask

  // Runs the trim from reset to its mean about a fixed balance.
  task automatic settle(int code_balance, output int mean_edge);
    int run_edge;
    reset_logic();
    balance = code_balance;
    run = 1'b1;
    run_edge = edge_count;
    mean_edge = -1;
    repeat (40) begin
      next_read("walk to the mean");
      if (read_mean) begin
        mean_edge = read_edge;
        break;
      end
    end
    check(mean_edge > 0 && code === 6'(mean_expected),
          $sformatf("settled at the mean %0d, code %0d", mean_expected, code));
    if (mean_edge > 0) $display("%s: mean %0d at edge %0d after run rose", case_name, code, mean_edge - run_edge);
  endtask

  function automatic string codes_text();
    string text = "";
    foreach (recorded[i]) text = {text, $sformatf(" %0d", recorded[i])};
    return text;
  endfunction

  // CASES
  task automatic case_reset();
    start_case("0 reset");
    #30;
    rst_n = 1'b0;
    reset_time = $time;
    #1;
    check(code === 6'd32 && skip === 1'b0 && withhold === 1'b0 && withhold_next === 1'b0 &&
          stepped === 1'b0 && fail === 1'b0, "reset values as soon as rst_n falls");
    reset_logic();
    check($countbits({code, skip, withhold, withhold_next, stepped, fail}, 1'bx, 1'bz) == 0,
          "outputs known after reset");
    check(code === 6'd32 && skip === 1'b0 && withhold === 1'b0 && withhold_next === 1'b0 &&
          stepped === 1'b0 && fail === 1'b0, $sformatf("code 32 and all else low after reset, code %0d", code));
    edges(20);
    check(code === 6'd32 && skip === 1'b0 && withhold === 1'b0 && stepped === 1'b0 && fail === 1'b0,
          "outputs hold with run low");
    end_case();
  endtask

  task automatic case_schedule();
    int run_edge, first, previous_skip, rise_at_skip;
    start_case("1 schedule");
    reset_logic();
    balance = 32;
    run = 1'b1;
    run_edge = edge_count;

    next_skip("first sequence");
    first = last_skip_edge;
    check(first == fourth_reversal_edge && track_reversals == TRACK_REVERSALS,
          $sformatf("first skip at the fourth reversal, edge %0d, saw edge %0d", fourth_reversal_edge, first));
    check(first - run_edge == 13, $sformatf("first skip 13 edges after run, saw %0d", first - run_edge));
    check(skip === 1'b1 && withhold === 1'b0 && withhold_next === 1'b1,
          "skip high, withhold_next high before the R1 edge");

    rise_at_skip = rises;
    edges(1);
    check(skip === 1'b0 && withhold === 1'b1 && withhold_next === 1'b0, "skip falls and withhold rises at t+1");

    edges(1);
    check(skip === 1'b0 && withhold === 1'b0 && read_edge == first + 2, "withhold falls at t+2, where R2 is read");
    check(r1_rise == rise_at_skip + 1 && r2_rise == rise_at_skip + 2,
          $sformatf("R1 and R2 the two rising edges after skip, saw %0d and %0d after %0d", r1_rise, r2_rise, rise_at_skip));
    check(code === 6'd31 && read_early == 1'b0, $sformatf("late R2 at the balance steps 32 to 31, code %0d", code));
    $display("%s: skip at edge %0d after run rose (fourth reversal), withhold at %0d, read at %0d",
             case_name, first - run_edge, first + 1 - run_edge, first + 2 - run_edge);

    previous_skip = first;
    repeat (4) begin
      next_skip("1 in 16");
      check(last_skip_edge - previous_skip == FAST_INTERVAL,
            $sformatf("sequences 16 edges apart, saw %0d", last_skip_edge - previous_skip));
      previous_skip = last_skip_edge;
      rise_at_skip = rises;
      edges(2);
      check(r1_rise == rise_at_skip + 1 && r2_rise == rise_at_skip + 2 && read_edge == previous_skip + 2,
            "skip over one rising edge, withhold over the next, read at t+2");
    end
    end_case();
  endtask

  task automatic case_walk();
    int run_edge, mean_edge, skip_of_mean;
    bit walked;
    start_case("2 walk and mean");
    reset_logic();
    balance = 23;
    run = 1'b1;
    run_edge = edge_count;

    for (int k = 1; k <= 9; k++) begin
      next_read("walk");
      check(read_early == 1'b0 && code === 6'(32 - k),
            $sformatf("walk read %0d steps down to %0d, code %0d", k, 32 - k, code));
    end

    // dither about 23, then drift to 26
    walked = 1'b1;
    for (int k = 0; k < 20 && trim_reversals < 4; k++) begin
      next_read("dither");
      walked &= code === (read_early ? read_before + 6'd1 : read_before - 6'd1);
    end
    balance = 26;
    mean_edge = -1;
    for (int k = 0; k < 20 && mean_edge < 0; k++) begin
      next_read("drift");
      if (read_mean) mean_edge = read_edge;
      else walked &= code === (read_early ? read_before + 6'd1 : read_before - 6'd1);
    end
    check(walked, "one step a read toward R2's decision before the eighth trim reversal");
    check(mean_edge > 0 && reads == 21, $sformatf("eighth trim reversal at read 21, saw read %0d", reads));
    check(codes_text() == " 22 23 22 23 22 26 25 26", $sformatf("codes at the trim reversals:%s", codes_text()));
    check(code === 6'(mean_expected) && mean_expected == 24,
          $sformatf("code takes the rounded mean %0d, code %0d", mean_expected, code));
    check(stepped === 1'b1 && fail === 1'b0, "stepped with the mean");
    if (mean_edge > 0)
      $display("%s: codes at the trim reversals%s, mean %0d at edge %0d after run rose",
               case_name, codes_text(), code, mean_edge - run_edge);

    skip_of_mean = last_skip_edge;
    next_skip("1 in 256");
    check(last_skip_edge - skip_of_mean == SLOW_INTERVAL,
          $sformatf("next sequence 256 edges after the mean's, saw %0d", last_skip_edge - skip_of_mean));
    next_skip("1 in 256");
    check(skip_interval == SLOW_INTERVAL, $sformatf("then 1 in 256, saw %0d", skip_interval));
    check(code === 6'd24, "early decisions below the count limit keep the mean");
    end_case();
  endtask

  task automatic case_count();
    int mean_edge;
    logic [5:0] base;
    start_case("3 up/down count");
    settle(23, mean_edge);
    base = code;

    script = '{1, 1, 1, 1, 1, 1, 1, 1};
    for (int k = 1; k <= 8; k++) begin
      next_read("early");
      check(code === base + 6'(k == 8), $sformatf("early read %0d of 8, code %0d", k, code));
    end

    script = '{1, 1, 0, 1, 1, 1, 1, 1, 1, 1};
    for (int k = 1; k <= 10; k++) begin
      next_read("mixed up");
      check(code === base + 6'd1 + 6'(k == 10), $sformatf("E E L E E E E E E E read %0d, code %0d", k, code));
    end

    script = '{0, 0, 0, 0, 0, 0, 0, 0};
    for (int k = 1; k <= 8; k++) begin
      next_read("late");
      check(code === base + 6'd2 - 6'(k == 8), $sformatf("late read %0d of 8, code %0d", k, code));
    end

    script = '{0, 0, 1, 0, 0, 0, 0, 0, 0, 0};
    for (int k = 1; k <= 10; k++) begin
      next_read("mixed down");
      check(code === base + 6'd1 - 6'(k == 10), $sformatf("L L E L L L L L L L read %0d, code %0d", k, code));
    end
    check(fail === 1'b0, "no fail");
    end_case();
  endtask

  task automatic case_fail();
    int wrong;
    start_case("4 fail ends");
    reset_logic();
    balance = 64;
    run = 1'b1;

    wrong = 0;
    repeat (31) begin
      next_read("walk up");
      if (code !== read_before + 6'd1 || fail !== 1'b0) wrong++;
    end
    check(wrong == 0 && code === 6'd63, $sformatf("31 reads step up to 63 without fail, %0d wrong", wrong));
    for (int k = 1; k <= 3; k++) begin
      next_read("past 63");
      check(code === 6'd63 && fail === 1'b1, $sformatf("request %0d past 63 holds 63 and sets fail, code %0d", k, code));
    end

    balance = 40;
    next_read("back from 63");
    check(code === 6'd62 && fail === 1'b0, $sformatf("late read steps to 62 and clears fail, code %0d", code));

    balance = -1;
    wrong = 0;
    repeat (62) begin
      next_read("walk down");
      if (code !== read_before - 6'd1 || fail !== 1'b0) wrong++;
    end
    check(wrong == 0 && code === 6'd0, $sformatf("62 reads step down to 0 without fail, %0d wrong", wrong));
    for (int k = 1; k <= 3; k++) begin
      next_read("past 0");
      check(code === 6'd0 && fail === 1'b1, $sformatf("request %0d past 0 holds 0 and sets fail, code %0d", k, code));
    end

    balance = 10;
    next_read("back from 0");
    check(code === 6'd1 && fail === 1'b0, $sformatf("early read steps to 1 and clears fail, code %0d", code));
    check(skip_interval == FAST_INTERVAL, "two trim reversals keep 1 in 16");
    end_case();
  endtask

  task automatic case_clear();
    int clear_edge, mean_edge;
    logic [5:0] held;
    start_case("5 clear");

    // clear at the R1 edge
    reset_logic();
    balance = 23;
    run = 1'b1;
    repeat (2) next_read("walk");
    next_skip("sequence to clear");
    held = code;
    clear = 1'b1;
    restart_stream();
    edges(1);
    clear = 1'b0;
    clear_edge = edge_count;
    check(skip === 1'b0 && withhold === 1'b0, "clear at t+1 drops skip and keeps withhold low");
    edges(1);
    check(code === held && stepped === 1'b0, $sformatf("no read after the clear, code %0d", code));
    next_skip("after clear at t+1");
    check(last_skip_edge == fourth_reversal_edge && last_skip_edge - clear_edge == 12,
          $sformatf("skip at the fourth reversal after the clear, 12 edges, saw %0d", last_skip_edge - clear_edge));
    next_skip("1 in 16 after clear");
    check(skip_interval == FAST_INTERVAL, $sformatf("then 1 in 16, saw %0d", skip_interval));

    // clear at the R2 read
    held = code;
    edges(1);
    clear = 1'b1;
    restart_stream();
    edges(1);
    clear = 1'b0;
    clear_edge = edge_count;
    check(code === held && stepped === 1'b0 && withhold === 1'b0,
          $sformatf("clear at t+2 drops the read and withhold, code %0d kept", code));
    next_skip("after clear at t+2");
    check(last_skip_edge == fourth_reversal_edge && last_skip_edge - clear_edge == 13,
          $sformatf("skip at the fourth reversal after the clear, 13 edges, saw %0d", last_skip_edge - clear_edge));

    // clear once settled
    settle(23, mean_edge);
    held = code;
    script = '{1, 1, 1, 1, 1};
    repeat (5) next_read("count up to 5");
    check(code === held, "five early reads keep the code");
    edges(20);
    clear = 1'b1;
    restart_stream();
    edges(1);
    clear = 1'b0;
    clear_edge = edge_count;
    check(code === held, "code kept through the clear");
    balance = 30;
    next_skip("after clear, settled");
    check(last_skip_edge - clear_edge == 12, $sformatf("skip 12 edges after the clear, saw %0d", last_skip_edge - clear_edge));
    repeat (3) begin
      next_skip("1 in 16 after clear, settled");
      check(skip_interval == FAST_INTERVAL, $sformatf("back to 1 in 16, saw %0d", skip_interval));
    end

    // the walk restarts with no direction and a fresh count of trim reversals
    mean_edge = -1;
    repeat (30) begin
      next_read("walk to 30");
      if (read_mean) begin
        mean_edge = read_edge;
        break;
      end
    end
    check(mean_edge > 0 && code === 6'(mean_expected),
          $sformatf("second mean %0d after eight new trim reversals, code %0d", mean_expected, code));
    held = code;
    script = '{1, 1, 1};
    for (int k = 1; k <= 3; k++) begin
      next_read("count cleared");
      check(code === held, $sformatf("early read %0d after the clear does not step, code %0d", k, code));
    end
    end_case();
  endtask

  task automatic case_run();
    int run_edge, mean_edge, first;
    logic [5:0] held;
    start_case("6 run dropped");

    // run low at the R2 read
    reset_logic();
    balance = 23;
    run = 1'b1;
    next_read("walk");
    held = code;
    next_skip("sequence to drop");
    edges(1);
    run = 1'b0;
    edges(1);
    check(withhold === 1'b0 && code === held && stepped === 1'b0,
          $sformatf("run low at t+2: no read, code %0d kept", code));
    stray = 1'b1;
    edges(20);
    check(skip === 1'b0 && code === held, "stray reversal pulses with run low start nothing");
    stray = 1'b0;
    run = 1'b1;
    run_edge = edge_count;
    next_skip("after run");
    check(last_skip_edge - run_edge == 13, $sformatf("skip at the fourth new reversal, 13 edges, saw %0d",
                                                     last_skip_edge - run_edge));
    next_read("after run");
    check(code === held - 6'd1, $sformatf("walk resumes from %0d, code %0d", held, code));
    next_skip("1 in 16 after run");
    check(skip_interval == FAST_INTERVAL, $sformatf("then 1 in 16, saw %0d", skip_interval));

    // run low at the R1 edge
    held = code;
    run = 1'b0;
    edges(1);
    check(skip === 1'b0 && withhold === 1'b0, "run low at t+1 keeps withhold low");
    edges(1);
    check(code === held && stepped === 1'b0, "no read after run low at t+1");
    run = 1'b1;
    run_edge = edge_count;
    next_skip("after run at t+1");
    check(last_skip_edge - run_edge == 13, $sformatf("skip 13 edges after run returns, saw %0d", last_skip_edge - run_edge));

    // run low once settled
    settle(23, mean_edge);
    held = code;
    script = '{1, 1, 1, 1, 1};
    repeat (5) next_read("count up to 5");
    edges(30);
    run = 1'b0;
    stray = 1'b1;
    edges(40);
    stray = 1'b0;
    script = '{1, 1, 1};
    run = 1'b1;
    run_edge = edge_count;
    next_skip("after run, settled");
    check(last_skip_edge - run_edge == 13, $sformatf("skip 13 edges after run returns, saw %0d", last_skip_edge - run_edge));
    first = last_skip_edge;
    for (int k = 1; k <= 3; k++) begin
      next_read("count kept");
      check(code === held + 6'(k == 3), $sformatf("early read %0d after run returns, count of 5 kept, code %0d", k, code));
      if (k == 2) check(last_skip_edge - first == SLOW_INTERVAL,
                        $sformatf("1 in 256 kept, saw %0d", last_skip_edge - first));
    end
    end_case();
  endtask

  task automatic case_load();
    int reads_before;
    bit held;
    start_case("7 load");
    reset_logic();
    balance = 64;
    run = 1'b1;
    next_read("walk");
    check(code === 6'd33, "walk up to 33");

    load_code = 6'd60;
    load = 1'b1;
    edges(1);
    check(code === 6'd60 && stepped === 1'b0, $sformatf("code takes 60 at the next edge, code %0d", code));
    reads_before = reads;
    held = 1'b1;
    repeat (20) begin
      edges(1);
      held &= code === 6'd60 && stepped === 1'b0;
    end
    load_code = 6'd61;
    edges(1);
    check(code === 6'd61, $sformatf("code follows load_code while load is high, code %0d", code));
    repeat (20) begin
      edges(1);
      held &= code === 6'd61 && stepped === 1'b0;
    end
    check(held && reads - reads_before >= 2,
          $sformatf("code held through %0d early reads under load", reads - reads_before));
    load = 1'b0;

    next_read("after load");
    check(code === 6'd62, $sformatf("walk resumes from 61, code %0d", code));
    next_read("to 63");
    next_read("past 63");
    check(code === 6'd63 && fail === 1'b1, "fail at 63");

    load_code = 6'd10;
    load = 1'b1;
    edges(1);
    check(code === 6'd10 && fail === 1'b0 && stepped === 1'b0, $sformatf("load 10 clears fail, code %0d", code));
    edges(3);
    load = 1'b0;
    next_read("after second load");
    check(code === 6'd11 && fail === 1'b0, $sformatf("walk resumes from 10, code %0d", code));
    end_case();
  endtask

  task automatic case_stepped();
    int pulses, changes, mean_edge, limit;
    logic [5:0] code_was;
    start_case("8 stepped");
    reset_logic();
    balance = 20;
    run = 1'b1;

    next_read("first step");
    check(code === 6'd31 && stepped === 1'b1, "stepped with the first step");
    edges(1);
    check(stepped === 1'b0, "stepped one cycle long");

    pulses = 0;
    changes = 0;
    limit = edge_count + 12 * FAST_INTERVAL;
    while (reads < 12 && edge_count < limit) begin
      code_was = code;
      edges(1);
      pulses += int'(stepped === 1'b1);
      changes += int'(code !== code_was);
    end
    check(code === 6'd20 && pulses == 11 && changes == 11,
          $sformatf("11 more steps to 20, %0d stepped pulses, %0d code changes", pulses, changes));

    load_code = 6'd2;
    load = 1'b1;
    edges(1);
    check(code === 6'd2 && stepped === 1'b0, "no stepped pulse for load");
    load = 1'b0;
    balance = -1;
    pulses = 0;
    repeat (2) begin
      next_read("walk to 0");
      pulses += int'(stepped === 1'b1);
    end
    check(code === 6'd0 && pulses == 2, $sformatf("steps to 0 pulse stepped, %0d pulses", pulses));
    next_read("past 0");
    check(code === 6'd0 && fail === 1'b1 && stepped === 1'b0, "no stepped pulse for a request past 0");
    end_case();

    start_case("8 stepped at the mean");
    settle(23, mean_edge);
    check(code === 6'd23 && stepped === 1'b0 && read_before == 6'd23 && read_early == 1'b0,
          "no stepped pulse when the mean equals the code held");
    end_case();
  endtask

  // RUN
  initial begin
    case_reset();
    case_schedule();
    case_walk();
    case_count();
    case_fail();
    case_clear();
    case_run();
    case_load();
    case_stepped();

    $display("%m: %0d checks, %0d failures", checks, failures);
    if (failures > 0) $fatal(1, "%0d failed checks", failures);
    $finish(0);
  end

endmodule
