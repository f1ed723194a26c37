Sampler and output buffer testbench, tt

* CORNER
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15e-15 rscale=1.0 cscale=1.0
.csparam supply={vdd}

* CELLS
* The kit buffers are their schematic netlists, as the command benches use them: M devices
* renamed to N and W dropped.
.include ../build/spice/kit_cells.spice
.include ../build/spice/sampler.spice
.include ../build/spice/out_buffer.spice

.param lead=0 prior=0 freq=4e9
.param period={1/freq}

* SUPPLIES
* Both supplies ramp from zero, because the DC operating point with the kit buffers fails to
* converge at some temperatures. VBUF feeds the output buffer alone, for its power.
VDD vdd 0 PWL(0 0 50p {vdd})
VBUF vdd_buffer 0 PWL(0 0 50p {vdd})

* SAMPLER
* The first strobe (230 ps) sets EARLY from the prior state, the second (780 ps) samples the
* test edge, which leads the strobe source by lead.
VSTB stb_source 0 PULSE(0 {vdd} 230p 20p 20p 100p 550p)
VP4 p_source 0 PWL(0 {vdd*(1-prior)} 400p {vdd*(1-prior)} 420p {vdd} {780p-lead} {vdd} {800p-lead} 0)
VN4 n_source 0 PWL(0 {vdd*prior} 400p {vdd*prior} 420p 0 {780p-lead} 0 {800p-lead} {vdd})
XBS stb_source vdd 0 stb BUFx2_ASAP7_75t_R
XBP p_source vdd 0 p4 BUFx2_ASAP7_75t_R
XBN n_source vdd 0 n4 BUFx2_ASAP7_75t_R

* stage 4 taps
NTP1 tp4 p4 vdd vdd pmos_lvt l=20n nfin=2
NTP2 tp4 p4 0 0 nmos_lvt l=20n nfin=2
NTN1 tn4 n4 vdd vdd pmos_lvt l=20n nfin=2
NTN2 tn4 n4 0 0 nmos_lvt l=20n nfin=2

XS stb tp4 tn4 early done vdd 0 sampler

* logic input on EARLY, the window generator's PB start on DONE
NL1 early_load early vdd vdd pmos_lvt l=20n nfin=1
NL2 early_load early 0 0 nmos_lvt l=20n nfin=1
NL3 done_load done vdd vdd pmos_lvt l=40n nfin=1
NL4 done_load done 0 0 nmos_lvt l=40n nfin=1

* OUTPUT BUFFER
VCP cp_source 0 PULSE(0 {vdd} 0 20p 20p {period/2-20p} {period})
VCN cn_source 0 PULSE({vdd} 0 0 20p 20p {period/2-20p} {period})
XBCP cp_source vdd 0 pk BUFx2_ASAP7_75t_R
XBCN cn_source vdd 0 nk BUFx2_ASAP7_75t_R

* ring tap pair
NTK1 tpk pk vdd vdd pmos_lvt l=20n nfin=2
NTK2 tpk pk 0 0 nmos_lvt l=20n nfin=2
NTK3 tnk nk vdd vdd pmos_lvt l=20n nfin=2
NTK4 tnk nk 0 0 nmos_lvt l=20n nfin=2

XO tpk tnk clk_p clk_n vdd_buffer 0 out_buffer
CLP clk_p 0 50f
CLN clk_n 0 50f

.options method=trap

.control
let half = supply/2
set half = "$&half"

* SAMPLER COARSE SWEEP
* lead: how far the data source leads the strobe source. delta: how far the tap crossing
* (TP4 = TN4) leads STB at the sampler, as measured.
echo
echo "SAMPLER: lead_ps delta_ps early delay_ps"
set prior = 0
foreach value 0 20 25 30 35 45 60
  set lead = $value
  alterparam lead = {$lead*1e-12}
  alterparam prior = $prior
  reset
  tran 0.5p 1n 0 0.5p
  let tend = time[length(time)-1]
  if tend lt 0.999n
    echo "ERROR: run stopped at $&tend"
  end
  meas tran tstb when v(stb)=$half rise=2
  meas tran tcross when v(tp4)=v(tn4) rise=last
  meas tran vearly find v(early) at=980p
  let tdecide = 0
  meas tran tdecide when v(early)=$half cross=last
  let delta = (tstb - tcross)*1e12
  let early = vearly gt $half
  let delay = (tdecide - tstb)*1e12
  echo "sweep $lead $&delta $&early $&delay"
  destroy all
end

* FLIP POINT
* The flip point is found from both previous decisions, and the gap between the two is the
* hysteresis. The search window is placed around the 20 to 40 ps that the input delay chains
* add, and a flip point at either end of it means the window missed.
echo
echo "SAMPLER: prior flip_lead_ps flip_delta_ps"
set flips = ( )
foreach prior 0 1
  set low = -10
  set high = 70
  alterparam prior = $prior
  repeat 10
    let middle = ($low + $high)/2
    set lead = "$&middle"
    alterparam lead = {$lead*1e-12}
    reset
    tran 0.5p 1n 0 0.5p
    meas tran vearly find v(early) at=980p
    if vearly gt $half
      set high = $lead
    else
      set low = $lead
    end
    meas tran tstb when v(stb)=$half rise=2
    meas tran tcross when v(tp4)=v(tn4) rise=last
    let skew = (tstb - tcross)*1e12 - $lead
    set skew = "$&skew"
    destroy all
  end
  let flip = ($low + $high)/2
  let flip_delta = flip + $skew
  if flip lt -9 or flip gt 69
    echo "ERROR: flip point outside the search window"
  end
  echo "flip $prior $&flip $&flip_delta"
  set flips = ( $flips $&flip )
end
let flip = ($flips[1] + $flips[2])/2
let hysteresis = $flips[2] - $flips[1]
set flip = "$&flip"
echo "flip_mean $flip hysteresis $&hysteresis"

* RESOLUTION AND DECISION DELAY
* Each case starts from the opposite decision, so EARLY must switch to be right.
echo
echo "SAMPLER: offset_ps lead_ps delta_ps early expected delay_ps"
foreach offset -5 -2 -1 1 2 5
  let lead = $flip + $offset
  set lead = "$&lead"
  if $offset gt 0
    set prior = 0
    set expected = 1
  else
    set prior = 1
    set expected = 0
  end
  alterparam lead = {$lead*1e-12}
  alterparam prior = $prior
  reset
  tran 0.5p 1n 0 0.5p
  let tend = time[length(time)-1]
  if tend lt 0.999n
    echo "ERROR: run stopped at $&tend"
  end
  meas tran tstb when v(stb)=$half rise=2
  meas tran tcross when v(tp4)=v(tn4) rise=last
  meas tran vearly find v(early) at=980p
  let tdecide = 0
  meas tran tdecide when v(early)=$half cross=last
  let delta = (tstb - tcross)*1e12
  let early = vearly gt $half
  let delay = (tdecide - tstb)*1e12
  echo "resolve $offset $lead $&delta $&early $expected $&delay"
  if early ne $expected
    echo "ERROR: wrong decision at $offset ps from the flip point"
  end
  if delay lt 0 or delay gt 100
    echo "ERROR: EARLY did not switch within 100 ps at $offset ps from the flip point"
  end
  destroy all
end

* OUTPUT BUFFER
echo
echo "BUFFER: freq_ghz duty_in duty_p duty_n power_uw rise_20_80_ps"
alterparam lead = 0
foreach frequency 2.5 4 4.5
  alterparam freq = {$frequency*1e9}
  reset
  let stop = 12/($frequency*1e9)
  tran 1p $&stop 0 1p
  let tend = time[length(time)-1]
  if tend lt 0.999*stop
    echo "ERROR: run stopped at $&tend"
  end
  foreach node tpk clk_p clk_n
    meas tran rise1 when v($node)=$half rise=8
    meas tran rise2 when v($node)=$half rise=9
    meas tran fall1 when v($node)=$half fall=8
    if fall1 lt rise1
      meas tran fall1 when v($node)=$half fall=9
    end
    let duty_{$node} = 100*(fall1 - rise1)/(rise2 - rise1)
  end
  meas tran rise_time trig v(clk_p) val={0.2*$half*2} rise=8 targ v(clk_p) val={0.8*$half*2} rise=8
  meas tran start when v(tpk)=$half rise=6
  meas tran finish when v(tpk)=$half rise=10
  meas tran supply_current avg i(vbuf) from=start to=finish
  let power = -supply_current*supply*1e6
  let rise_time = rise_time*1e12
  echo "buffer $frequency $&duty_tpk $&duty_clk_p $&duty_clk_n $&power $&rise_time"
  if abs(duty_clk_p - 50) gt 2 or abs(duty_clk_n - 50) gt 2
    echo "ERROR: duty cycle outside 50 +- 2 % at $frequency GHz"
  end
  destroy all
end
.endc
.end
