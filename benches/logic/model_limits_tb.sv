// ACQUIRE and PULL_IN closed around the model: a band off after its search, and a pump half that never moves C1.

`timescale 1ps/1fs

module model_limits_tb;

  localparam string NAME = "model_limits_tb";
  localparam real OFF = 0.11;               // band off after its search
  localparam real BEYOND = 0.05;            // target past the band's reach at the monitor's thresholds
  localparam int  SYNC_CYCLES = 4;          // the range monitor's two flops and the loss
  localparam real PULL_SHIFT = 10.0e-12;    // sampler balance moved at PULL_IN's start

  `include "model_env.svh"

  function automatic bit reachable(int code);
    return model.ring.band_scale * band_hz_at(code, biome_params::VC_LOW) < target_hz() &&
           target_hz() < model.ring.band_scale * band_hz_at(code, biome_params::VC_HIGH);
  endfunction

  // ACQUIRE must end within its limit. A target that the band reaches inside the range
  // monitor's thresholds may lock; one past them must end in a loss of lock.
  task automatic acquire_ends(string what, real scale, int given_band, output int found);
    int waited;
    bit reach;
    restart(given_band);
    wait_state(START, PRESET_CYCLES + SEARCH_CYCLES + 20, what);
    found = band;
    model.ring.band_scale = scale;
    reach = reachable(band);
    watch_vctrl();
    wait_state(ACQUIRE, 4, what);
    waited = 0;
    while (state === ACQUIRE && waited < ACQUIRE_LIMIT + SYNC_CYCLES) begin
      @(negedge ref_clk);
      #(BUS_DELAY);
      waited++;
    end
    check(state !== ACQUIRE, $sformatf("%s: ACQUIRE ended within %0d cycles", what, ACQUIRE_LIMIT + SYNC_CYCLES));
    if (!reach)
      check(losses == 1 && state === HOLD && entered(ENGAGE) == 0,
            $sformatf("%s: the band cannot reach the target, so ACQUIRE ends in a loss of lock (%s)", what, history));
    $display("%s: band %0d runs %.2f to %.2f GHz over the monitor's thresholds, ACQUIRE %0d cycles, then %s, VCTRL %.4f to %.4f V",
             what, band, scale * band_hz_at(band, biome_params::VC_LOW) / 1e9, scale * band_hz_at(band, biome_params::VC_HIGH) / 1e9,
             longest_acquire, state_name(state), vctrl_low, vctrl_high);
  endtask

  // With the band given, every retry meets the same band, so the fourth loss in a row
  // ends in FAIL with LOCK_FAIL.
  task automatic retries(string what);
    logic [15:0] status;
    wait_state(FAIL, RETRY_LIMIT * (PRESET_CYCLES + ACQUIRE_LIMIT + 20), what);
    check(losses == RETRY_LIMIT && entered(ACQUIRE) == RETRY_LIMIT && entered(ENGAGE) == 0 && lock_rises == 0,
          $sformatf("%s: %0d losses in ACQUIRE before FAIL, saw %0d (%s)", what, RETRY_LIMIT, losses, history));
    read(STATUS, status);
    check(status[3:0] === FAIL && status[7] === 1'b1 && status[15:8] === 8'(RETRY_LIMIT),
          $sformatf("%s: STATUS %h shows FAIL, LOCK_FAIL and %0d losses", what, status, RETRY_LIMIT));
  endtask

  // The half of the pump that the first counted decision asks for is cut as that
  // decision settles, before its pulse, so the decisions never reverse.
  task automatic dead_half(string what, int given_band);
    bit pull;
    restart(given_band);
    wait_state(PULL_IN, PRESET_CYCLES + ACQUIRE_LIMIT, what);

    // A handover that lands near the balance leaves PULL_IN nothing to pull, so the balance
    // is moved and the half that the decisions then call for is cut.
    model.sampler.flip_shift = PULL_SHIFT;
    @(posedge ref_clk);
    #(PS * (biome_params::strobe(trim) + biome_params::DECISION_DELAY) + 0.5 * PS *
      (biome_params::PB_DELAY - biome_params::DECISION_DELAY));
    pull = early;
    if (pull) model.pump.pull_scale = 0.0;
    else model.pump.push_scale = 0.0;
    wait_state(HOLD, 2 * PULL_LIMIT, what);
    check(losses == 1 && lock_rises == 0 && entered(TRACK) == 0,
          $sformatf("%s: a loss of lock from PULL_IN without LOCK (%s)", what, history));
    check(pull_decisions >= PULL_LIMIT - 1 && pull_decisions <= PULL_LIMIT,
          $sformatf("%s: %0d equal decisions in PULL_IN before the loss, the limit is %0d", what, pull_decisions, PULL_LIMIT));
    no_model_asserts(what);
    $display("%s: %s half cut, loss after %0d decisions in PULL_IN", what, pull ? "pull" : "push", pull_decisions);
  endtask

  initial begin
    int found, given;

    acquire_ends("band 11% slow", 1.0 - OFF, -1, found);
    acquire_ends("band 11% fast", 1.0 + OFF, found, given);

    acquire_ends("band slow past VC_HI", (1.0 - BEYOND) * target_hz() / band_hz_at(found, biome_params::VC_HIGH),
                 found, given);
    retries("band slow past VC_HI");
    acquire_ends("band fast past VC_LO", (1.0 + BEYOND) * target_hz() / band_hz_at(found, biome_params::VC_LOW),
                 found, given);

    dead_half("dead pump half in PULL_IN", found);
    finish(NAME);
  end

endmodule
