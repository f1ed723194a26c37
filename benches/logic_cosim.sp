biome-pulse logic in d_cosim on Icarus, reset to tracking and loss of lock

* The model line names biome_ctrl_bench.vvp relative to the directory ngspice runs
* in, so the run folder must hold it (a link to build/rtl/biome_ctrl_bench.vvp will do).
* The loop bench's wrapper writes CTRL, BAND and TRIM after reset, and start_locked
* keeps PRESET low, as in the loop bench.

.param vdd=0.7

* REFERENCE AND CONTROLS
* Rising reference edges at 4n*k, so the logic acts at 2n + 4n*k. IN_WIN and
* EARLY change 50 ps after a rising edge, as the window generator and sampler do.
vref ref 0 pulse(0 {vdd} 0 20p 20p 1.98n 4n)
* rst_n falls at 20 ps because d_cosim posts nothing before its first input
* change, so the reset values would otherwise wait for the first reference edge.
vrst rst_n 0 pwl(0 {vdd} 10p {vdd} 30p 0 5n 0 5.02n {vdd})
vfb fb 0 pulse(0 {vdd} 1.3n 20p 20p 1.98n 4n)
vlocked start_locked 0 {vdd}
vhi vc_hi 0 0
vlo vc_lo 0 0

* in_win high from 40 ns, low at the edges of 148 and 156 ns
vwin in_win 0 pwl(0 0 40.05n 0 40.07n {vdd}
+ 148.05n {vdd} 148.07n 0 152.05n 0 152.07n {vdd}
+ 156.05n {vdd} 156.07n 0 160.05n 0 160.07n {vdd})

* early: pull-in, first reversal, dither, a run of 9 late decisions, dither
vearly early 0 pwl(0 {vdd} 72.05n {vdd} 72.07n 0 76.05n 0 76.07n {vdd}
+ 80.05n {vdd} 80.07n 0 116.05n 0 116.07n {vdd}
+ 120.05n {vdd} 120.07n 0 124.05n 0 124.07n {vdd} 128.05n {vdd} 128.07n 0
+ 132.05n 0 132.07n {vdd} 136.05n {vdd} 136.07n 0 140.05n 0 140.07n {vdd}
+ 176.05n {vdd} 176.07n 0 180.05n 0 180.07n {vdd} 184.05n {vdd} 184.07n 0
+ 188.05n 0 188.07n {vdd} 192.05n {vdd} 192.07n 0)

* BRIDGES
* Equal thresholds keep the bridge from passing x, which Verilog would take as an
* extra clock edge.
aadc [ref rst_n fb start_locked in_win early vc_hi vc_lo]
+ [d_ref d_rst d_fb d_locked d_win d_early d_hi d_lo] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* band 10000 and trim 100000 as straps
aone one pullup
azero zero pulldown
.model pullup d_pullup
.model pulldown d_pulldown

* LOGIC
* Inputs, then outputs, in the module's port order, each bus MSB first.
actrl [d_ref d_rst d_fb d_locked d_win d_early d_hi d_lo
+      one zero zero zero zero
+      one zero zero zero zero zero]
+     [d_preset d_hold d_inj d_mode d_skip d_gain1 d_gain0 d_lock
+      d_band4 d_band3 d_band2 d_band1 d_band0
+      d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+      d_state3 d_state2 d_state1 d_state0] biome
.model biome d_cosim simulation="ivlng" sim_args=["biome_ctrl_bench.vvp"] delay=1p

adac [d_preset d_hold d_inj d_mode d_skip d_gain1 d_gain0 d_lock d_state3 d_state2 d_state1 d_state0]
+    [preset ring_hold inj_en cp_mode skip cp_gain1 cp_gain0 lock state3 state2 state1 state0] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.control
set num_threads=1
tran 5p 260n

* sequence as the logic reports it
eprint d_state3 d_state2 d_state1 d_state0 d_preset d_hold d_inj d_mode d_gain1 d_gain0 d_lock

* control edges, each after the falling reference edge that made it
meas tran release when v(ring_hold)=0.35 fall=1
meas tran handover when v(inj_en)=0.35 rise=1
meas tran gain_low when v(cp_gain0)=0.35 rise=1
meas tran gain_high when v(cp_gain0)=0.35 fall=1
meas tran lost when v(inj_en)=0.35 fall=1
meas tran rehandover when v(inj_en)=0.35 rise=2
meas tran ref_fall when v(ref)=0.35 fall=14
let lag_ps = (handover - ref_fall) / 1p
print lag_ps
let done = time[length(time) - 1]
print done
.endc

.end
