// Settling of the model from the bench preset after a reference step 30 degrees late, as the loop bench's settling run starts.

`timescale 1ps/1fs

module step_tb;

  // TIMING (ps)
  localparam int  DIVIDE = 16;
  localparam real PERIOD = 4000.0;
  localparam real STEP = PERIOD * 30.0 / 360.0;
  localparam real REF_START = 1000.0;       // first reference rise
  localparam real HOLD_PERIOD = 500.0;      // reference while the logic holds the ring
  localparam int  HOLD_FALLS = 6;
  localparam real RESET_FALL = 30.0;
  localparam real RESET_RELEASE = 500.0;
  localparam real FB_LOW = 1000.0;          // FB low this long before the rise that counts
  localparam real SETTLE = 500.0;           // ring start-up left out of its free period
  localparam int  PERIOD_CYCLES = 4;
  localparam int  EXTRA_EDGES = 4;          // placed past the cycles written
  localparam int  HELD = 16;

  // LOGIC AND MODEL
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        fb, early, in_win, vc_hi, vc_lo, clk_out;
  logic        preset, ring_hold, inj_en, cp_mode, skip, lock;
  logic [1:0]  cp_gain;
  logic [4:0]  band;
  logic [5:0]  trim;
  logic [3:0]  state;
  logic [4:0]  band_preset = 5'd8;
  logic [5:0]  trim_preset = 6'd32;
  logic [4:0]  ndiv = 5'(DIVIDE);
  real         vdd = biome_params::VDD, phase_noise = 0.0, vctrl, vc1;

`ifdef TRACKING
  biome_ctrl_tracking ctrl (
`else
  biome_ctrl_bench ctrl (
`endif
    .ref_clk, .rst_n, .fb, .start_locked(1'b1), .in_win, .early, .vc_hi, .vc_lo, .band_preset, .trim_preset,
    .preset, .ring_hold, .inj_en, .cp_mode, .skip, .cp_gain, .lock, .band, .trim, .state
  );

  biome_mdll_model model (
    .ref_clk, .preset, .ring_hold, .inj_en, .cp_mode, .skip, .cp_gain, .band, .ndiv, .trim,
    .vdd, .phase_noise, .fb, .early, .in_win, .vc_hi, .vc_lo, .clk_out, .vctrl, .vc1
  );

  // RECORD
  localparam int MOST = 512;
  real ref_rises [MOST];
  real fb_rises [MOST];
  real levels [MOST];
  int  ref_count = 0;
  int  fb_count = 0;
  real ring_edges [$];
  bit  placed = 1'b0;

  always @(posedge clk_out) ring_edges.push_back($realtime);

  always @(posedge fb) if (fb_count < MOST) begin
    fb_rises[fb_count] = $realtime;
    fb_count++;
  end

  always @(posedge ref_clk) if (placed && ref_count < MOST) begin
    ref_rises[ref_count] = $realtime;
    levels[ref_count] = model.filter.vctrl_at($realtime);
    ref_count++;
  end

  // LOCK
  int  lock_cycle = -1;
  int  injected_cycles = 0;
  int  held = 0;
  real hold_error = 0.0;

  always @(posedge lock) begin
    lock_cycle = ref_count - 1;
    held = 0;
    hold_error = 0.0;
  end

  always @(posedge clk_out) if (model.injected && placed) begin
    injected_cycles++;
    if (lock) begin
      held++;
      if ((model.inject.error > 0 ? model.inject.error : -model.inject.error) > hold_error)
        hold_error = model.inject.error > 0 ? model.inject.error : -model.inject.error;
    end
  end

  // REFERENCE
  task automatic pulse(real rise, real width);
    #(rise - $realtime) ref_clk = 1'b1;
    #(width) ref_clk = 1'b0;
  endtask

  // Median of the last PERIOD_CYCLES periods of stage 1 after from
  function automatic real free_period(real from);
    real periods [PERIOD_CYCLES];
    real held_value;
    int  last, first_edge;
    last = ring_edges.size() - 1;
    first_edge = last - PERIOD_CYCLES;
    if (first_edge < 0 || ring_edges[first_edge] <= from) return -1.0;
    for (int k = 0; k < PERIOD_CYCLES; k++) periods[k] = ring_edges[first_edge + k + 1] - ring_edges[first_edge + k];
    for (int k = 1; k < PERIOD_CYCLES; k++)
      for (int j = k; j > 0 && periods[j - 1] > periods[j]; j--) begin
        held_value = periods[j];
        periods[j] = periods[j - 1];
        periods[j - 1] = held_value;
      end
    return 0.5 * (periods[PERIOD_CYCLES / 2 - 1] + periods[PERIOD_CYCLES / 2]);
  endfunction

  int    cycles = 60;
  real   start_vctrl = 0.325;
  int    band_code = 8, trim_code = 32;
  string path = "step_track.txt";

  initial begin
    real release_time, feedback, ring_period, first, lag;
    int  file, written;

    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("vctrl=%f", start_vctrl));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("track=%s", path));
    band_preset = 5'(band_code);
    trim_preset = 6'(trim_code);

    // The bias starts at its operating point and the filter at the preset voltage.
    model.bias.started = 1'b1;
    model.filter.start_at(start_vctrl);

    fork
      begin #(RESET_FALL) rst_n = 1'b0; #(RESET_RELEASE - RESET_FALL) rst_n = 1'b1; end
      for (int k = 0; k < HOLD_FALLS; k++) pulse(REF_START + k * HOLD_PERIOD, HOLD_PERIOD / 2);
    join
    release_time = REF_START + (HOLD_FALLS - 1) * HOLD_PERIOD + HOLD_PERIOD / 2;

    // FIRST FEEDBACK AND FREE PERIOD
    // The reference is placed from the first FB rise that follows a full FB_LOW of FB
    // low, N free periods on and STEP late.
    feedback = -1.0;
    while (feedback < 0.0 && $realtime < release_time + 3 * PERIOD) begin
      @(posedge fb);
      if ($realtime > release_time + FB_LOW && fb_rises[fb_count - 1] - release_time > FB_LOW) feedback = $realtime;
    end
    ring_period = free_period(release_time + SETTLE);
    if (feedback < 0.0 || ring_period <= 0.0) begin
      $display("ASSERT step_start: FB or the ring's free period not found after the release");
      $display("assert_failures = %0d", model.assert_failures + 1);
      $finish(0);
    end
    first = feedback + DIVIDE * ring_period + STEP;
    $display("release_ns = %.4f", release_time / 1e3);
    $display("first_feedback_ns = %.4f", feedback / 1e3);
    $display("free_period_ps = %.4f", ring_period);
    $display("step_ns = %.4f", first / 1e3);

    placed = 1'b1;
    for (int k = 0; k < cycles + EXTRA_EDGES; k++) pulse(first + k * PERIOD, PERIOD / 2);

    // TRACK
    // Each reference edge is paired with the ring's edge that raised FB nearest to it.
    file = $fopen(path, "w");
    $fdisplay(file, "# cycle lag_s vctrl_v");
    written = 0;
    for (int k = 0; k < cycles && k < ref_count; k++) begin
      int nearest;
      nearest = -1;
      for (int j = 0; j < fb_count; j++)
        if ((fb_rises[j] - ref_rises[k] < PERIOD / 2) && (ref_rises[k] - fb_rises[j] < PERIOD / 2)) nearest = j;
      if (nearest < 0) break;
      lag = ref_rises[k] + 1.0e12 * biome_params::D_REF - fb_rises[nearest];
      $fdisplay(file, "%0d %.6e %.6f", k, lag * 1.0e-12, levels[k]);
      written++;
    end
    $fclose(file);

    $display("cycles_written = %0d", written);
    $display("lock_cycles = %0d", lock_cycle);
    $display("injected_cycles = %0d", injected_cycles);
    $display("held_cycles = %0d", held);
    $display("hold_error_ps = %.4f", held >= HELD ? hold_error : 1.0e9);
    $display("final_band = %0d", band);
    $display("final_trim = %0d", trim);
    $display("assert_failures = %0d", model.assert_failures);
    $finish(0);
  end

endmodule
