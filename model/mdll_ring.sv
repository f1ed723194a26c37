// Ring oscillator as a phase integrator from stage 1's edge to stage 4's.

`timescale 1ps/1fs

module mdll_ring
  import biome_params::*;
(
  input  logic       clk_out,         // stage 1, each rise starts a cycle
  input  logic       injected,        // the last stage-1 edge was REF's
  input  logic       ring_hold,
  input  logic [4:0] band,
  input  real        vdd,
  input  real        phase_noise,     // s added to each cycle
  input  logic       kick,            // toggles at each REF rise with SEL low
  input  real        vctrl_base,      // VCTRL trajectory from the filter
  input  real        vctrl_slope,     // V/ps
  input  real        vctrl_decay,
  input  real        vctrl_tau,       // ps, 0 for no decaying term
  input  real        vctrl_start,     // ps
  output logic       stage4 = 1'b0,   // pulse at the own stage-4 rise
  output real        own4 = -1.0e9,   // time of the last own stage-4 rise (ps)
  output real        expected = 0.0,  // own stage-1 edge that the present cycle heads for (ps)
  output real        period = 250.0   // free period at the present VCTRL (ps)
);

  localparam real PS = 1.0e12;
  localparam real PULSE = 5.0;
  localparam real SETTLED = 1.0e-9;   // V of VCTRL's decaying term left out

  bit  stalled = 1'b0;
  real band_scale = 1.0;

  real phase;                         // share of the stage-1 to stage-4 span behind us
  real segment_start;
  real extra;                         // ps added to this cycle

  // VCTRL AND FREQUENCY
  function automatic real vctrl_at(real time_ps);
    real elapsed;
    elapsed = time_ps - vctrl_start;
    vctrl_at = vctrl_base + vctrl_slope * elapsed;
    if (vctrl_tau > 0.0) vctrl_at += vctrl_decay * $exp(-elapsed / vctrl_tau);
  endfunction

  // Each side of VMID is a quadratic that leaves the middle point with the measured gain
  // and meets the table's end point, and the curve runs straight on with the end slope
  // outside the ends. Where the gain would make a side turn back before its end, that side
  // leaves with the steepest slope that keeps it rising.
  function automatic real side_slope(real f1, real f_end, real h, real k);
    real most;
    most = 2.0 * (f_end - f1) / h;
    return k < most ? k : most;
  endfunction

  function automatic real band_frequency(int code, real v);
    real x1, f1, x_end, f_end, h, k, bend;
    x1 = vctrl_point(1);
    f1 = band_hz(code, 1);
    x_end = v < x1 ? vctrl_point(0) : vctrl_point(2);
    f_end = v < x1 ? band_hz(code, 0) : band_hz(code, 2);
    h = x_end - x1;
    k = side_slope(f1, f_end, h, RING_GAIN * f1);
    bend = (f_end - f1 - k * h) / (h * h);
    if ((v - x1) / h > 1.0) return f_end + (k + 2.0 * bend * h) * (v - x_end);
    return f1 + k * (v - x1) + bend * (v - x1) * (v - x1);
  endfunction

  function automatic real frequency(real time_ps);
    real f;
    f = band_frequency(band, vctrl_at(time_ps)) * (1.0 + SUPPLY_PER_VOLT * (vdd - VDD)) * band_scale;
    return f > 1.0e8 ? f : 1.0e8;
  endfunction

  // PHASE
  // Stage 4's edge ends the span, which is the period less stage 1's own delay.
  function automatic real rate(real time_ps);
    rate = 1.0 / (PS / frequency(time_ps) - PS * D_RING);
  endfunction

  function automatic real advanced(real from, real to);
    advanced = (to - from) / 6.0 * (rate(from) + 4.0 * rate(0.5 * (from + to)) + rate(to));
  endfunction

  // With VCTRL settled the rate is constant and the span's end follows at once.
  function automatic bit steady(real time_ps);
    real left;
    left = vctrl_tau > 0.0 ? vctrl_decay * $exp(-(time_ps - vctrl_start) / vctrl_tau) : 0.0;
    return vctrl_slope == 0.0 && left < SETTLED && left > -SETTLED;
  endfunction

  function automatic real span_end(real done, real from);
    real left;
    left = (1.0 - done) / rate(from);
    if (left <= 0.0) return from;
    if (steady(from)) return from + left;
    repeat (2) left += (1.0 - done - advanced(from, from + left)) / rate(from + left);
    return from + left;
  endfunction

  // SCHEDULE
  // Each schedule of stage 4's edge carries a new number, so one that a later schedule
  // replaced lands on a stale number and does nothing.
  int  generation = 0;
  int  due = 0;
  bit  running = 1'b0;
  real finish;

  task automatic arm();
    if (finish < $realtime) finish = $realtime;
    expected = finish + PS * D_RING;
    generation++;
    due <= #(finish - $realtime) generation;
  endtask

  // Once the phase has run out only the cycle's added time is left, which no change of
  // frequency moves.
  task automatic advance_to_now(real added);
    if ($realtime < finish - extra) begin
      phase += advanced(segment_start, $realtime);
      segment_start = $realtime;
      extra += added;
      finish = span_end(phase, segment_start) + extra;
    end else begin
      extra += added;
      finish += added;
    end
    arm();
  endtask

  always @(vctrl_base or vctrl_slope or vctrl_decay or vctrl_tau or vctrl_start or vdd or band or band_scale)
    if (running) advance_to_now(0.0);

  always @(kick) if (running) advance_to_now(PS * KICK);

  always @(posedge ring_hold or posedge stalled) begin
    running = 1'b0;
    generation++;
  end

  // CYCLE
  // An injected edge ahead of stage 4's own rise starts the next cycle, while that rise
  // is already on its way through stages 2 to 4 and still reaches stage 4.
  task automatic in_flight(real at);
    fork
      begin
        #(at - $realtime);
        if (ring_hold !== 1'b1 && !stalled) begin
          own4 = $realtime;
          stage4 = 1'b1;
          stage4 <= #(PULSE) 1'b0;
        end
      end
    join_none
  endtask

  always @(posedge clk_out) if (ring_hold !== 1'b1 && !stalled) begin
    if (running && finish > $realtime) in_flight(finish);
    phase = 0.0;
    segment_start = $realtime;
    period = PS / frequency($realtime);
    extra = PS * phase_noise + (injected ? PS * FIRST_CYCLE : 0.0);
    finish = span_end(phase, segment_start) + extra;
    running = 1'b1;
    arm();
  end

  always @(due) if (running && due == generation) begin
    running = 1'b0;
    own4 = $realtime;
    stage4 = 1'b1;
    stage4 <= #(PULSE) 1'b0;
  end

endmodule
