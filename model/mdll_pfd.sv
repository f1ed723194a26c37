// Tri-state phase-frequency detector with a delayed reset.

`timescale 1ps/1fs

module mdll_pfd (
  input  logic ref_clk,
  input  logic fb,
  output logic up = 1'b0,
  output logic dn = 1'b0
);

  // Longer than the pump's switch turn-on, so the detector has no dead zone
  localparam real RESET_DELAY = 30.0;

  always @(posedge ref_clk) up = 1'b1;
  always @(posedge fb) dn = 1'b1;

  always @(posedge up or posedge dn) if (up && dn) begin
    #(RESET_DELAY);
    up = 1'b0;
    dn = 1'b0;
  end

endmodule
