* biome-pulse divider, behavioural, for the settling run

* FITTED PARAMETERS
* The loop bench writes its own .param lines of these names after this file, and the
* last definition of a .param is the one that holds. These are the tt fit.
.param divider_vdd=0.7
.param divider_tc_rise_clock=0 divider_tc_rise_cycle=-1 divider_tc_rise_delay=24.02p divider_tc_rise_time=4.37p
.param divider_tc_fall_clock=0 divider_tc_fall_cycle=0 divider_tc_fall_delay=32.47p divider_tc_fall_time=4.05p
.param divider_fb_rise_clock=1 divider_fb_rise_cycle=0 divider_fb_rise_delay=30.03p divider_fb_rise_time=3.66p
.param divider_fb_fall_clock=1 divider_fb_fall_cycle=1 divider_fb_fall_delay=23.53p divider_fb_fall_time=3.07p

* An edge follows the rising (clock 1) or falling (clock 0) CLK crossing at vdd/2 of its
* cycle, counted from the cycle whose rising crossing FB's rise follows. Its delay runs
* to the output's vdd/2 crossing, and its time is the output's 30 to 70% edge.
.subckt divider_model CLK NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB TC VDD VSS
+ vdd={divider_vdd}
+ tc_rise_clock={divider_tc_rise_clock} tc_rise_cycle={divider_tc_rise_cycle}
+ tc_rise_delay={divider_tc_rise_delay} tc_rise_time={divider_tc_rise_time}
+ tc_fall_clock={divider_tc_fall_clock} tc_fall_cycle={divider_tc_fall_cycle}
+ tc_fall_delay={divider_tc_fall_delay} tc_fall_time={divider_tc_fall_time}
+ fb_rise_clock={divider_fb_rise_clock} fb_rise_cycle={divider_fb_rise_cycle}
+ fb_rise_delay={divider_fb_rise_delay} fb_rise_time={divider_fb_rise_time}
+ fb_fall_clock={divider_fb_fall_clock} fb_fall_cycle={divider_fb_fall_cycle}
+ fb_fall_delay={divider_fb_fall_delay} fb_fall_time={divider_fb_fall_time}

* CONSTANTS
* Internal nodes hold numbers on ground: the count in units, the phase timers in ns.
* ngspice pastes a brace expression into a B source without parentheses, so each is put
* in parentheses.
* The node capacitors hold less than ngspice's charge tolerance (10 fC), as a transistor
* node does, so that they leave the time step to the step limit.
.param node_cap=0.1f
.param leak=1e12
.param clock_width={0.1*vdd}
.param deep_width={0.02*vdd}
.param code_width={0.05*vdd}
.param count_step=0.05
.param count_width=0.15
.param settle=3p
.param latch=1p
.param timer_reset=3p
.param nanosecond=1n
* The timers saturate at timer_limit so that a resting clock has an operating point.
* Each edge compares its timer with its delay as the saturating timer reads it.
.param timer_limit=2n
* Power-up leaves the count at 0, which is cycle -start, so that FB and TC rest low
* until the clock has run a few cycles. Edges may lie in cycles 1 - start to start - 2.
.param start=5
.param shape={2*atanh(0.4)}

* COST
* ngspice evaluates a B source's expression and one derivative tree for each node it
* reads, at every Newton iteration, so the B sources here read few nodes each and the
* thresholds and weighted sums are G sources into 1 ohm.

* CLOCK PHASES
* The timing gates are centred on vdd/2 and a few ps wide on the clock's edges, so that
* trapezoidal steps of 2 ps move no edge by more than 0.02 ps.
Gclock 0 clock CLK VSS {1/clock_width}
Iclock clock 0 {0.5*vdd/clock_width}
Rclock clock 0 1
Bhigh 0 high I=0.5 + 0.5*tanh(v(clock))
Rhigh high 0 1
Glow 0 low high 0 -1
Ilow 0 low 1
Rlow low 0 1

* The counter and the timer resets open only a quarter of vdd past the crossing, so
* that master and slave never conduct together and no reset cuts into a timer's start.
Gdeep_clock_high 0 deep_clock_high CLK VSS {1/deep_width}
Ideep_clock_high deep_clock_high 0 {0.75*vdd/deep_width}
Rdeep_clock_high deep_clock_high 0 1
Bdeep_high 0 deep_high I=0.5 + 0.5*tanh(v(deep_clock_high))
Rdeep_high deep_high 0 1
Gdeep_clock_low 0 deep_clock_low VSS CLK {1/deep_width}
Ideep_clock_low 0 deep_clock_low {0.25*vdd/deep_width}
Rdeep_clock_low deep_clock_low 0 1
Bdeep_low 0 deep_low I=0.5 + 0.5*tanh(v(deep_clock_low))
Rdeep_low deep_low 0 1

* RATIO
* Bit k weighs 2^k*(1 + tanh)/2, so the code is 15.5 plus the weighted tanh terms.
Gcode0 0 code0 NDIV0 VSS {1/code_width}
Icode0 code0 0 {0.5*vdd/code_width}
Rcode0 code0 0 1
Gcode1 0 code1 NDIV1 VSS {1/code_width}
Icode1 code1 0 {0.5*vdd/code_width}
Rcode1 code1 0 1
Gcode2 0 code2 NDIV2 VSS {1/code_width}
Icode2 code2 0 {0.5*vdd/code_width}
Rcode2 code2 0 1
Gcode3 0 code3 NDIV3 VSS {1/code_width}
Icode3 code3 0 {0.5*vdd/code_width}
Rcode3 code3 0 1
Gcode4 0 code4 NDIV4 VSS {1/code_width}
Icode4 code4 0 {0.5*vdd/code_width}
Rcode4 code4 0 1
Bratio 0 ratio I=15.5 + 0.5*tanh(v(code0)) + tanh(v(code1)) + 2*tanh(v(code2)) + 4*tanh(v(code3))
+ + 8*tanh(v(code4))
Rratio ratio 0 1

* COUNTER
* The next count after N - 1, and after any count at or above N, is 0.
Gwrap 0 wrap ratio slave {1/count_step}
Iwrap wrap 0 {1.5/count_step}
Rwrap wrap 0 1
Bnext 0 next I=(v(slave) + 1)*(0.5 + 0.5*tanh(v(wrap)))
Rnext next 0 1
Bmaster 0 master I=({node_cap/settle})*v(deep_high)*(v(next) - v(master))
Cmaster master 0 {node_cap}
Rmaster master 0 {leak}
Bslave 0 slave I=({node_cap/settle})*v(deep_low)*(v(master) - v(slave))
Cslave slave 0 {node_cap}
Rslave slave 0 {leak}

* PHASE TIMERS
* The integral of a gate that is odd about the crossing is the time since the crossing,
* whatever the clock's slope, so each timer reads exactly that within its phase.
Btimer_high 0 timer_high I=({node_cap/nanosecond})*(v(high) - v(timer_high)*(v(high)*({nanosecond/timer_limit})
+ + v(deep_low)*({nanosecond/timer_reset})))
Ctimer_high timer_high 0 {node_cap}
Btimer_low 0 timer_low I=({node_cap/nanosecond})*(v(low) - v(timer_low)*(v(low)*({nanosecond/timer_limit})
+ + v(deep_high)*({nanosecond/timer_reset})))
Ctimer_low timer_low 0 {node_cap}

* EDGES
* An edge is on in its phase while the count is at its cycle, and drives its output
* through a tanh of its timer. The slave holds the count through the high phase and the
* master through the low one. The output's latch takes the new level only from four
* widths past the crossing, so the crossing is the timer's alone. clock picks the phase,
* timer and count register by weights of 0 and 1.
.subckt divider_model_edge HIGH LOW SLAVE MASTER TIMER_HIGH TIMER_LOW EDGE OVER clock=1 cycle=0 delay=20p
+ time=4p start=5 count_width=0.15 timer_limit=2n nanosecond=1n shape=0.85
.param count={cycle + start + 1 - clock}
.param edge_level={timer_limit/nanosecond*(1 - exp(-delay/timer_limit))}
.param edge_width={time/shape/nanosecond*exp(-delay/timer_limit)}
.param over_level={timer_limit/nanosecond*(1 - exp(-(delay + 4*time/shape)/timer_limit))}
.param over_width={0.5*time/shape/nanosecond}
Gphase_high 0 phase HIGH 0 {clock}
Gphase_low 0 phase LOW 0 {1 - clock}
Rphase phase 0 1
Gcount_slave 0 miss SLAVE 0 {clock/count_width}
Gcount_master 0 miss MASTER 0 {(1 - clock)/count_width}
Icount miss 0 {count/count_width}
Rmiss miss 0 1
Bon 0 on I=v(phase)*exp(-v(miss)*v(miss))
Ron on 0 1
Gedge_high 0 edge_timer TIMER_HIGH 0 {clock/edge_width}
Gedge_low 0 edge_timer TIMER_LOW 0 {(1 - clock)/edge_width}
Iedge edge_timer 0 {edge_level/edge_width}
Redge_timer edge_timer 0 1
Bedge 0 EDGE I=v(on)*(0.5 + 0.5*tanh(v(edge_timer)))
Redge EDGE 0 1
Gover_high 0 over_timer TIMER_HIGH 0 {clock/over_width}
Gover_low 0 over_timer TIMER_LOW 0 {(1 - clock)/over_width}
Iover over_timer 0 {over_level/over_width}
Rover_timer over_timer 0 1
Bover 0 OVER I=v(on)*(0.5 + 0.5*tanh(v(over_timer)))
Rover OVER 0 1
.ends divider_model_edge

xtc_rise high low slave master timer_high timer_low tc_rise tc_rise_over divider_model_edge clock={tc_rise_clock}
+ cycle={tc_rise_cycle} delay={tc_rise_delay} time={tc_rise_time} start={start} count_width={count_width}
+ timer_limit={timer_limit} nanosecond={nanosecond} shape={shape}
xtc_fall high low slave master timer_high timer_low tc_fall tc_fall_over divider_model_edge clock={tc_fall_clock}
+ cycle={tc_fall_cycle} delay={tc_fall_delay} time={tc_fall_time} start={start} count_width={count_width}
+ timer_limit={timer_limit} nanosecond={nanosecond} shape={shape}
xfb_rise high low slave master timer_high timer_low fb_rise fb_rise_over divider_model_edge clock={fb_rise_clock}
+ cycle={fb_rise_cycle} delay={fb_rise_delay} time={fb_rise_time} start={start} count_width={count_width}
+ timer_limit={timer_limit} nanosecond={nanosecond} shape={shape}
xfb_fall high low slave master timer_high timer_low fb_fall fb_fall_over divider_model_edge clock={fb_fall_clock}
+ cycle={fb_fall_cycle} delay={fb_fall_delay} time={fb_fall_time} start={start} count_width={count_width}
+ timer_limit={timer_limit} nanosecond={nanosecond} shape={shape}

* OUTPUTS
Gtop 0 top VDD VSS 1
Rtop top 0 1
Btc_latch 0 tc_latch I=({node_cap/latch})*(v(tc_rise_over)*(1 - v(tc_latch)) - v(tc_fall_over)*v(tc_latch))
Ctc_latch tc_latch 0 {node_cap}
Rtc_latch tc_latch 0 {leak}
Btc TC VSS V=v(top)*(v(tc_latch) + v(tc_rise)*(1 - v(tc_latch)) - v(tc_fall)*v(tc_latch))

Bfb_latch 0 fb_latch I=({node_cap/latch})*(v(fb_rise_over)*(1 - v(fb_latch)) - v(fb_fall_over)*v(fb_latch))
Cfb_latch fb_latch 0 {node_cap}
Rfb_latch fb_latch 0 {leak}
Bfb FB VSS V=v(top)*(v(fb_latch) + v(fb_rise)*(1 - v(fb_latch)) - v(fb_fall)*v(fb_latch))
.ends divider_model
