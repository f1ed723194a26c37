// Range checks of the model's parameters at time zero and of the loop's invariants throughout.

`timescale 1ps/1fs

module mdll_assertions
  import biome_params::*;
(
  input  logic       ref_clk,
  input  logic       sel,
  input  logic       clk_out,
  input  logic       injected,
  input  logic       inj_en,
  input  logic       skip,
  input  logic       pb,
  input  logic [4:0] ndiv,
  input  real        vctrl,
  input  real        vdd,
  input  real        charge_gap,
  input  int         late_edges,
  output int         failures = 0
);

  localparam real PS = 1.0e12;
  localparam int  SHOWN = 50;         // firings printed, the rest only counted

  // Limits of the specification and the plan
  localparam real VDD_LOW = 0.665, VDD_HIGH = 0.735;
  localparam real F_LOW = 2.5e9, F_HIGH = 4.5e9;
  localparam real OVERLAP = 0.10;
  localparam real CURRENT_MATCH = 0.10;
  localparam real TRIM_RANGE = 38.0e-12;
  localparam real LSB_LOW = 0.6e-12, LSB_HIGH = 1.0e-12;
  localparam real UNTRIMMED_ERROR = 10.0e-12;
  localparam real GAIN_LOW = 0.9, GAIN_HIGH = 1.1;
  localparam real FIRST_CYCLE_LIMIT = 0.3e-12;
  localparam real PB_AFTER_EARLY = 20.0e-12;
  localparam real CHARGE_TOLERANCE = 1.0e-9;   // share of the filter's charge at 1 V
  localparam int  TRIM_RESET = 32;

  task automatic fire(string name, string detail);
    failures++;
    if (failures <= SHOWN) $display("ASSERT %s: %s", name, detail);
  endtask

  function automatic real overlap(int code);
    real low_a, high_a, low_b, high_b, shared;
    low_a = band_hz(code, 0);
    high_a = band_hz(code, 2);
    low_b = band_hz(code + 1, 0);
    high_b = band_hz(code + 1, 2);
    shared = (high_a < high_b ? high_a : high_b) - (low_a > low_b ? low_a : low_b);
    return shared / ((high_a - low_a) < (high_b - low_b) ? (high_a - low_a) : (high_b - low_b));
  endfunction

  function automatic bit matched(real a, real b);
    return a > 0.0 && b > 0.0 && (a > b ? a - b : b - a) <= CURRENT_MATCH * (a > b ? b : a);
  endfunction

  function automatic real untrimmed(int code);
    return D_REF - D_RING - strobe(code) + FLIP;
  endfunction

  // PARAMETERS
  initial begin
    if (VDD < VDD_LOW || VDD > VDD_HIGH) fire("supply", $sformatf("vdd %.3f V outside %.3f to %.3f V", VDD, VDD_LOW, VDD_HIGH));
    if (!(vctrl_point(0) < vctrl_point(1) && vctrl_point(1) < vctrl_point(2)))
      fire("vctrl_points", "the band table's VCTRL points do not rise");
    if (vctrl_point(1) != VMID) fire("vctrl_points", $sformatf("middle point %.4f V is not vmid %.4f V", vctrl_point(1), VMID));
    if (!(RING_GAIN > 0.0)) fire("ring_gain", $sformatf("ring gain %.3f /V at VMID does not rise with VCTRL", RING_GAIN));
    if (!(VC_LOW < VMID && VMID < VC_HIGH))
      fire("monitor", $sformatf("vmid %.3f V not between vc_low %.3f and vc_high %.3f V", VMID, VC_LOW, VC_HIGH));

    for (int code = 0; code < 32; code++) begin
      for (int point = 0; point < 3; point++)
        if (!(band_hz(code, point) > 0.0)) fire("band_positive", $sformatf("band %0d point %0d is not a frequency", code, point));
      if (!(band_hz(code, 0) < band_hz(code, 1) && band_hz(code, 1) < band_hz(code, 2)))
        fire("band_vctrl", $sformatf("band %0d does not rise with VCTRL", code));
      if (code < 31) begin
        for (int point = 0; point < 3; point++)
          if (!(band_hz(code + 1, point) < band_hz(code, point)))
            fire("band_code", $sformatf("band %0d is not slower than band %0d at point %0d", code + 1, code, point));
        if (!(overlap(code) >= OVERLAP))
          fire("band_overlap", $sformatf("bands %0d and %0d overlap %.1f%%, under %.0f%%", code, code + 1,
                                         100.0 * overlap(code), 100.0 * OVERLAP));
      end
    end
    if (band_hz(0, 2) < F_HIGH || band_hz(31, 0) > F_LOW)
      fire("band_range", $sformatf("the bank spans %.3f to %.3f GHz, short of %.1f to %.1f GHz",
                                   band_hz(31, 0) / 1e9, band_hz(0, 2) / 1e9, F_LOW / 1e9, F_HIGH / 1e9));

    if (!matched(ICP_ACQUIRE_UP, ICP_ACQUIRE_DOWN))
      fire("current", $sformatf("acquisition currents %.2f and %.2f uA", ICP_ACQUIRE_UP * 1e6, ICP_ACQUIRE_DOWN * 1e6));
    if (!matched(ICP_TRACK_HIGH_PUSH, ICP_TRACK_HIGH_PULL))
      fire("current", $sformatf("high tracking currents %.2f and %.2f uA", ICP_TRACK_HIGH_PUSH * 1e6, ICP_TRACK_HIGH_PULL * 1e6));
    if (!matched(ICP_TRACK_LOW_PUSH, ICP_TRACK_LOW_PULL))
      fire("current", $sformatf("low tracking currents %.2f and %.2f uA", ICP_TRACK_LOW_PUSH * 1e6, ICP_TRACK_LOW_PULL * 1e6));
    if (!(ICP_TRACK_LOW_PUSH < ICP_TRACK_HIGH_PUSH && ICP_TRACK_LOW_PULL < ICP_TRACK_HIGH_PULL))
      fire("current", "low tracking gain not below the high gain");

    if (strobe(63) - strobe(0) < TRIM_RANGE)
      fire("trim", $sformatf("trim range %.2f ps, under %.0f ps", PS * (strobe(63) - strobe(0)), PS * TRIM_RANGE));
    for (int code = 0; code < 63; code++) begin
      if (!(strobe(code + 1) > strobe(code)))
        fire("trim", $sformatf("strobe not monotonic from code %0d to %0d (%.3f to %.3f ps)", code, code + 1,
                               PS * strobe(code), PS * strobe(code + 1)));
      else if (strobe(code + 1) - strobe(code) < LSB_LOW || strobe(code + 1) - strobe(code) > LSB_HIGH)
        fire("trim", $sformatf("trim step %0d to %0d is %.3f ps, outside %.1f to %.1f ps", code, code + 1,
                               PS * (strobe(code + 1) - strobe(code)), PS * LSB_LOW, PS * LSB_HIGH));
    end
    if (untrimmed(TRIM_RESET) > UNTRIMMED_ERROR || untrimmed(TRIM_RESET) < -UNTRIMMED_ERROR)
      fire("untrimmed_error", $sformatf("injected-cycle error %.2f ps at the reset code", PS * untrimmed(TRIM_RESET)));
    if (!(untrimmed(0) > 0.0 && untrimmed(63) < 0.0))
      fire("trim_balance", $sformatf("the error runs %.2f to %.2f ps over the codes and does not cross zero",
                                     PS * untrimmed(0), PS * untrimmed(63)));

    if (INJECTION_GAIN < GAIN_LOW || INJECTION_GAIN > GAIN_HIGH)
      fire("injection_gain", $sformatf("%.3f outside %.1f to %.1f", INJECTION_GAIN, GAIN_LOW, GAIN_HIGH));
    if (FIRST_CYCLE > FIRST_CYCLE_LIMIT || FIRST_CYCLE < -FIRST_CYCLE_LIMIT)
      fire("first_cycle", $sformatf("%.3f ps beyond %.1f ps", PS * FIRST_CYCLE, PS * FIRST_CYCLE_LIMIT));
    if (!(D_REF > 0.0 && D_RING > 0.0 && FLIP > 0.0 && DECISION_DELAY > 0.0))
      fire("delays", "a delay of stage 1 or the sampler is not positive");
    if (PB_DELAY < DECISION_DELAY + PB_AFTER_EARLY)
      fire("pb_start", $sformatf("PB starts %.1f ps after STB, EARLY settles at %.1f ps", PS * PB_DELAY, PS * DECISION_DELAY));
    if (!(PB_WIDTH > 0.0)) fire("pb_width", "PB has no width");
    if (!(SEL_WIDTH > SEL_LEAD && SEL_LEAD > D_RING))
      fire("window", $sformatf("SEL opens %.1f ps ahead for %.1f ps", PS * SEL_LEAD, PS * SEL_WIDTH));
    if (!(R > 0.0 && C1 > 0.0 && C2 > 0.0 && PRESET_TAU > 0.0 && BIAS_START >= 0.0))
      fire("filter", "a filter or bias figure is not positive");
  end

  // INVARIANTS
  int  openings = 0;                  // SEL openings since REF last fell
  int  cycles = 0;                    // stage-1 edges since the last injection
  bit  counting = 1'b0;
  bit  skipped = 1'b0;                // a skipped REF edge since the last injection
  bit  outside = 1'b0;
  int  late_seen = 0;

  always @(negedge ref_clk) openings = 0;

  always @(posedge sel) begin
    openings++;
    if (openings > 1) fire("sel_once", $sformatf("SEL opened %0d times in the reference cycle at %.3f ns", openings, $realtime / 1e3));
  end

  always @(posedge ref_clk) if (inj_en && skip) skipped = 1'b1;

  always @(negedge inj_en) counting = 1'b0;

  always @(posedge clk_out) begin
    cycles++;
    if (injected) begin
      if (counting && inj_en && cycles != int'(ndiv) * (skipped ? 2 : 1))
        fire("injection_count", $sformatf("injection %0d ring cycles after the one before at %.3f ns", cycles, $realtime / 1e3));
      counting = inj_en;
      cycles = 0;
      skipped = 1'b0;
    end
  end

  always @(vctrl) begin
    if ((vctrl < 0.0 || vctrl > vdd) && !outside)
      fire("vctrl_rails", $sformatf("VCTRL %.4f V outside the rails at %.3f ns", vctrl, $realtime / 1e3));
    outside = vctrl < 0.0 || vctrl > vdd;
  end

  always @(posedge pb) if (!inj_en) fire("pb_without_injection", $sformatf("PB at %.3f ns with injection off", $realtime / 1e3));

  always @(late_edges) if (late_edges > late_seen) begin
    fire("edge_order", $sformatf("a stage-1 edge was placed before the time it was known, at %.3f ns", $realtime / 1e3));
    late_seen = late_edges;
  end

  always @(charge_gap) if ((charge_gap > 0.0 ? charge_gap : -charge_gap) > CHARGE_TOLERANCE * (C1 + C2))
    fire("charge", $sformatf("filter charge off by %.3g C at %.3f ns", charge_gap, $realtime / 1e3));

endmodule
