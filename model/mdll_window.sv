// Select window, IN_WIN, strobe and pump pulse, timed from the terminal count and REF.

`timescale 1ps/1fs

module mdll_window
  import biome_params::*;
(
  input  logic       ref_clk,
  input  logic       tc,
  input  logic       inj_en,
  input  logic       skip,
  input  logic       cp_mode,
  input  logic [1:0] cp_gain,
  input  logic [5:0] trim,
  input  real        expected,        // own stage-1 edge that the ring heads for (ps)
  output logic       window = 1'b0,   // SEL before the injection and skip gate
  output logic       sel,
  output logic       in_win = 1'b0,
  output logic       stb = 1'b0,
  output logic       pb = 1'b0
);

  localparam real PS = 1.0e12;
  localparam real STROBE_WIDTH = 50.0;
  localparam real SETTLE = 0.001;     // the ring's schedule is read once its own update has run

  assign sel = window && inj_en && !skip;

  // SEL
  always @(posedge tc) begin : opening
    real open;
    #(SETTLE);
    open = expected - PS * SEL_LEAD;
    if (open > $realtime) #(open - $realtime);
    window = 1'b1;
    #(PS * SEL_WIDTH);
    window = 1'b0;
  end

  // IN_WIN, STB AND PB
  // The controls change only at REF's fall, so their values at the rise hold for the pulses.
  always @(posedge ref_clk) begin
    real delay;
    bit  pulse;
    in_win = window;
    delay = PS * strobe(trim);
    pulse = inj_en && cp_mode && cp_gain != 2'b00;
    fork
      begin #(delay) stb = 1'b1; #(STROBE_WIDTH) stb = 1'b0; end
      if (pulse) begin #(delay + PS * PB_DELAY) pb = 1'b1; #(PS * PB_WIDTH) pb = 1'b0; end
    join_none
  end

endmodule
