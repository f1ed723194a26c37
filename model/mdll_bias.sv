// Bias start-up, VMID for the preset and the range monitor on VCTRL.

`timescale 1ps/1fs

module mdll_bias
  import biome_params::*;
(
  input  real  vctrl,
  output logic ready = 1'b0,
  output real  vmid = 0.0,            // VMID, 0 until the bias has started
  output logic vc_hi = 1'b0,
  output logic vc_lo = 1'b0
);

  localparam real PS = 1.0e12;

  bit started = 1'b0;                 // bias already at its operating point at time zero

  initial begin
    #(PS * BIAS_START);
    ready = 1'b1;
  end

  always @(started) if (started) ready = 1'b1;

  always @(ready) vmid = ready ? VMID : 0.0;

  // The monitor's thresholds come from the bias, so it flags nothing before it.
  always @(vctrl or ready) begin
    vc_hi = ready && vctrl > VC_HIGH;
    vc_lo = ready && vctrl < VC_LOW;
  end

endmodule
