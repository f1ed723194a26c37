// Ring cycle counter giving FB and the terminal count that times the select window.

`timescale 1ps/1fs

module mdll_divider (
  input  logic       clk_out,
  input  logic       ring_hold,
  input  logic [4:0] ndiv,
  output logic       fb = 1'b0,
  output logic       tc = 1'b0,       // high over the cycle before FB's rise
  output int         count = -1       // cycles since FB's rise
);

  int modulus = 16;

  // The first edge after the ring's release raises FB.
  always @(posedge ring_hold) begin
    count = -1;
    fb = 1'b0;
    tc = 1'b0;
  end

  always @(posedge clk_out) begin
    if (count < 0 || count >= modulus - 1) begin
      count = 0;
      modulus = ndiv > 2 ? int'(ndiv) : 2;
    end else begin
      count++;
    end
    fb = count < modulus / 2;
    tc = count == modulus - 1;
  end

endmodule
