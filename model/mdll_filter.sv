// Loop filter, R in series with C1 and C2 across, updated exactly between events.

`timescale 1ps/1fs

module mdll_filter
  import biome_params::*;
(
  input  real  into_vctrl,            // A
  input  real  into_c1,               // A
  input  logic preset,
  input  real  vmid,                  // preset target from the bias
  input  logic ref_clk,               // the outputs are refreshed at its edges
  output real  vctrl = 0.0,
  output real  vc1 = 0.0,
  output real  base = 0.0,            // VCTRL = base + slope*t + decay*exp(-t/tau), t from start
  output real  slope = 0.0,           // V/ps
  output real  decay = 0.0,
  output real  tau = 0.0,             // ps
  output real  start = 0.0,           // ps
  output real  charge_gap = 0.0       // charge on C1 and C2 less the charge delivered (C)
);

  localparam real PS = 1.0e12;
  localparam real TOTAL = C1 + C2;

  real c1_base = 0.0;                 // the same for C1's node
  real c1_decay = 0.0;
  real current = 0.0;                 // total into the filter since the last event
  bit  presetting = 1'b0;
  real charge = 0.0;                  // charge that the filter holds by the pump's account

  function automatic real at(real offset, real growth, real fall, real time_ps);
    real elapsed;
    elapsed = time_ps - start;
    at = offset + growth * elapsed;
    if (tau > 0.0) at += fall * $exp(-elapsed / tau);
  endfunction

  function automatic real vctrl_at(real time_ps);
    return at(base, slope, decay, time_ps);
  endfunction

  function automatic real vc1_at(real time_ps);
    return at(c1_base, slope, c1_decay, time_ps);
  endfunction

  // CLOSED FORM
  // With constant currents the total charge rises linearly and the voltage across R
  // relaxes to its final value with R times C1 and C2 in series. Under PRESET both nodes
  // settle to VMID with the preset's own time constant.
  task automatic restart(real v, real w);
    real sum, across, final_across;
    if (!presetting) charge += current * ($realtime - start) / PS;
    start = $realtime;
    presetting = preset === 1'b1;
    current = presetting ? 0.0 : into_vctrl + into_c1;
    if (presetting) begin
      base = vmid;
      c1_base = vmid;
      slope = 0.0;
      decay = v - vmid;
      c1_decay = w - vmid;
      tau = PS * PRESET_TAU;
    end else begin
      sum = C1 * w + C2 * v;
      across = v - w;
      final_across = R * (into_vctrl * C1 - into_c1 * C2) / TOTAL;
      base = (sum + C1 * final_across) / TOTAL;
      c1_base = (sum - C2 * final_across) / TOTAL;
      slope = current / TOTAL / PS;
      decay = C1 * (across - final_across) / TOTAL;
      c1_decay = -C2 * (across - final_across) / TOTAL;
      tau = PS * R * C1 * C2 / TOTAL;
    end
    vctrl = v;
    vc1 = w;
  endtask

  // Sets both nodes, as a bench's initial condition does.
  task automatic start_at(real v);
    charge = C1 * v + C2 * v;
    presetting = 1'b1;
    restart(v, v);
    charge_gap = 0.0;
  endtask

  always @(into_vctrl or into_c1 or preset or vmid) begin : event_update
    real v, w;
    v = vctrl_at($realtime);
    w = vc1_at($realtime);
    if (presetting) charge = C1 * w + C2 * v;
    else charge_gap = C1 * w + C2 * v - (charge + current * ($realtime - start) / PS);
    restart(v, w);
  end

  always @(ref_clk) begin
    vctrl = vctrl_at($realtime);
    vc1 = vc1_at($realtime);
  end

endmodule
