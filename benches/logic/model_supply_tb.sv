// A 1% supply step in lock on the model's real supply input, at the corner's decision gain and at the weakest crossing's.

`timescale 1ps/1fs

module model_supply_tb;

  localparam string NAME = "model_supply_tb";
  localparam real STEP = 0.01;              // share of the supply
  // The weakest crossing moves the span 0.38 ps a high-gain decision (second review of
  // the loop), and the pump is scaled from the corner's own step to that.
  localparam real WEAKEST_PS = 0.38;
  localparam int  QUIET_CYCLES = 64;
  localparam int  RUN_CYCLES = 400;

  `include "model_env.svh"

  // REF after SEL's opening in the last window that REF found open (ps)
  real sel_rise = 0.0;
  real ref_into = 0.0;

  always @(posedge model.sel) sel_rise = $realtime;

  always @(posedge ref_clk) if (model.sel === 1'b1) ref_into = $realtime - sel_rise;

  // Change of the span of N ring cycles from one supply to another at the present band and VCTRL (ps)
  function automatic real slip(real from, real to);
    real f;
    f = model.ring.band_frequency(band, vctrl);
    return DIVIDE * PS / (f * (1.0 + biome_params::SUPPLY_PER_VOLT * (to - biome_params::VDD)))
         - DIVIDE * PS / (f * (1.0 + biome_params::SUPPLY_PER_VOLT * (from - biome_params::VDD)));
  endfunction

  // The pump's tracking currents are scaled once the trim has settled, so acquisition
  // and the handover run at the corner's own currents.
  // Span moved by one high-gain decision at the present band and VCTRL, in ps: the charge
  // on C1 and C2 moves VCTRL, and N ring periods move by the frequency's share of it.
  function automatic real decision_step();
    real f, slope, volts;
    f = model.ring.band_frequency(band, vctrl);
    slope = (model.ring.band_frequency(band, vctrl + 0.005) - model.ring.band_frequency(band, vctrl - 0.005)) / 0.01;
    volts = biome_params::ICP_TRACK_HIGH_PUSH * biome_params::PB_WIDTH / (biome_params::C1 + biome_params::C2);
    return 2.0 * HALF_PERIOD * slope * volts / f;
  endfunction

  // step_ps 0 keeps the corner's own pump; otherwise the pump is scaled so that one
  // high-gain decision moves the span step_ps.
  task automatic supply_step(string what, real step, real step_ps, int given_band);
    real nominal, gain, lead, span_slip;
    int waited;
    restart(given_band);
    locked(what);
    gain = step_ps > 0.0 ? step_ps / decision_step() : 1.0;
    $display("%s: %.3f ps a high-gain decision at the corner, pump scaled by %.3f", what, decision_step(), gain);
    model.pump.push_scale = gain;
    model.pump.pull_scale = gain;
    cycles(QUIET_CYCLES);
    longest_slew = 0;
    nominal = vdd;
    lead = ref_into;
    span_slip = slip(nominal, nominal * (1.0 + step));

    vdd = nominal * (1.0 + step);
    waited = 0;
    while (waited < RUN_CYCLES && losses == 0) begin
      @(negedge ref_clk);
      waited++;
    end
    #(BUS_DELAY);
    check(losses == 0 && lock_falls == 0 && lock === 1'b1 && (state === TRACK || state === SLEW),
          $sformatf("%s: supply %.3f to %.3f V followed in tracking without loss of lock, lost in %s after %0d cycles (the ring's span slips %.1f ps a reference period, REF was %.1f ps into the window before the step)",
                    what, nominal, vdd, causes, waited, span_slip, lead));
    no_model_asserts(what);
    $display("%s: supply %.3f to %.3f V, longest SLEW %0d cycles, %0d losses", what, nominal, vdd, longest_slew, losses);
  endtask


  initial begin
    int found;

    restart();
    wait_state(START, PRESET_CYCLES + SEARCH_CYCLES + 20, "band search");
    found = band;
    supply_step("corner gain, supply up", STEP, 0.0, found);
    supply_step("corner gain, supply down", -STEP, 0.0, found);
    supply_step("weakest gain, supply up", STEP, WEAKEST_PS, found);
    supply_step("weakest gain, supply down", -STEP, WEAKEST_PS, found);
    finish(NAME);
  end

endmodule
