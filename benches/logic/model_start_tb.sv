// The VCTRL that band search leaves the loop to acquire, against the range monitor's window, at one corner's model.

`timescale 1ps/1fs

module model_start_tb;

  `include "model_env.svh"

  function automatic bit in_window(real volts);
    return volts > biome_params::VC_LOW && volts < biome_params::VC_HIGH;
  endfunction

  // VCTRL is taken at START, where PRESET lets go, over acquisition and the handover,
  // and at LOCK, where it sits at the chosen band's own voltage for the target.
  task automatic start_from_search(int divide);
    string what;
    real at_start;
    what = $sformatf("N = %0d", divide);
    restart(-1, divide);
    wait_state(START, PRESET_CYCLES + SEARCH_CYCLES + 20, what);
    at_start = vctrl;
    watch_vctrl();
    check(in_window(at_start), $sformatf("%s: VCTRL %.4f V at START inside %.3f to %.3f V", what, at_start,
                                      biome_params::VC_LOW, biome_params::VC_HIGH));
    wait_lock(ACQUIRE_LIMIT, 1'b0);
    check(lock_held() && losses == 0, $sformatf("%s: LOCK without a loss (%s)", what, history));
    check(in_window(vctrl_low) && in_window(vctrl_high) && in_window(lock_vctrl),
          $sformatf("%s: VCTRL %.4f to %.4f V from START to LOCK, %.4f V at LOCK, inside %.3f to %.3f V", what,
                    vctrl_low, vctrl_high, lock_vctrl, biome_params::VC_LOW, biome_params::VC_HIGH));
    no_model_asserts(what);
    $display("%s: band %0d, VCTRL %.4f V at START, %.4f to %.4f V to LOCK, %.4f V at LOCK (%.0f mV above VC_LO, %.0f mV below VC_HI)",
             what, band, at_start, vctrl_low, vctrl_high, lock_vctrl, 1e3 * (lock_vctrl - biome_params::VC_LOW),
             1e3 * (biome_params::VC_HIGH - lock_vctrl));
  endtask

  initial begin
    $display("corner %s", biome_params::CORNER);
    start_from_search(10);
    start_from_search(16);
    start_from_search(18);
    finish($sformatf("model_start_tb_%s", biome_params::CORNER));
  end

endmodule
