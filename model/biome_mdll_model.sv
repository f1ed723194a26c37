// Real-number model of the biome-pulse MDLL, one instance a block.

`timescale 1ps/1fs

module biome_mdll_model (
  input  logic       ref_clk,
  input  logic       preset, ring_hold, inj_en, cp_mode, skip,
  input  logic [1:0] cp_gain,
  input  logic [4:0] band,
  input  logic [4:0] ndiv,
  input  logic [5:0] trim,
  input  real        vdd,
  input  real        phase_noise,     // s added to each ring cycle
  output logic       fb, early, in_win, vc_hi, vc_lo,
  output logic       clk_out,         // ring stage 1
  output real        vctrl, vc1
);

  logic stage4, injected, kick, tc, window, sel, stb, pb, up, dn, reading, bias_ready;
  real  own4, expected, period, error, vmid, charge_gap;
  real  into_vctrl, into_c1;
  real  vctrl_base, vctrl_slope, vctrl_decay, vctrl_tau, vctrl_start;
  int   late_edges, count;

  int   assert_failures = 0;

  // RING AND STAGE 1
  mdll_ring ring (
    .clk_out, .injected, .ring_hold, .band, .vdd, .phase_noise, .kick,
    .vctrl_base, .vctrl_slope, .vctrl_decay, .vctrl_tau, .vctrl_start,
    .stage4, .own4, .expected, .period
  );

  mdll_inject inject (
    .ref_clk, .sel, .ring_hold, .stage4, .own4, .period, .expected,
    .clk_out, .injected, .kick, .error, .late_edges
  );

  // DIVIDER AND WINDOW
  mdll_divider divider (.clk_out, .ring_hold, .ndiv, .fb, .tc, .count);

  mdll_window window_gen (
    .ref_clk, .tc, .inj_en, .skip, .cp_mode, .cp_gain, .trim, .expected,
    .window, .sel, .in_win, .stb, .pb
  );

  // DETECTORS
  mdll_pfd pfd (.ref_clk, .fb, .up, .dn);

  mdll_sampler sampler (.ref_clk, .stb, .inj_en, .skip, .own4, .period, .early, .reading);

  // PUMP, FILTER AND BIAS
  mdll_pump pump (.up, .dn, .pb, .early, .cp_mode, .cp_gain, .bias_ready, .into_vctrl, .into_c1);

  mdll_filter filter (
    .into_vctrl, .into_c1, .preset, .vmid, .ref_clk, .vctrl, .vc1,
    .base(vctrl_base), .slope(vctrl_slope), .decay(vctrl_decay), .tau(vctrl_tau), .start(vctrl_start),
    .charge_gap
  );

  mdll_bias bias (.vctrl, .ready(bias_ready), .vmid, .vc_hi, .vc_lo);

  // ASSERTIONS
  int failures;

  mdll_assertions checks (
    .ref_clk, .sel, .clk_out, .injected, .inj_en, .skip, .pb, .ndiv, .vctrl, .vdd, .charge_gap,
    .late_edges, .failures
  );

  always @(failures) assert_failures = failures;

endmodule
