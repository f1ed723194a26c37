biome-pulse PFD, charge pump, loop filter and bias at tt

.param vdd=0.7 cwire=0.15f rscale=1.0 cscale=1.0
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/spice/pfd.spice
.include ../build/spice/charge_pump.spice
.include ../build/spice/loop_filter.spice
.include ../build/spice/bias.spice
* kit buffer, its schematic netlist with the devices renamed to N
.include ../build/spice/kit_cells.spice
.option method=trap

* SUPPLY
* The runs at fixed output voltages start from the operating point. The start-up run
* ramps the supply from 0 over 100 ns.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd})

* BLOCKS
* Nodesets on the reference let the operating point converge, since the beta multiplier also has a zero-current solution.
.nodeset v(xbias.ref_n)=0.28 v(xbias.ref_p)=0.42 v(ibn)=0.34 v(xpump.vbn)=0.30
xbias ibn_b vmid vth_hi vth_lo vdd 0 bias
vibn ibn_b ibn 0
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb early pb mode g0 g1 preset ibn vmid vth_hi vth_lo vctrl_p vc1_p vc_hi vc_lo vdd 0
+ charge_pump
vqctrl vctrl_p vctrl 0
vqc1 vc1_p vc1 0
xfilter vctrl vc1 0 loop_filter
xhiload vc_hi vdd 0 hi_load BUFx2_ASAP7_75t_R
xloload vc_lo vdd 0 lo_load BUFx2_ASAP7_75t_R

* OUTPUT HOLD
* 10 Ohm holds VCTRL and VC1 at the source voltage; the start-up run opens it.
vholdc holdc 0 dc 0.325
rholdc holdc vctrl 10
vhold1 hold1 0 dc 0.325
rhold1 hold1 vc1 10

* INPUTS THROUGH KIT BUFFERS
* Reference edges at 21n + 4n*k. FB offsets by cycle: 0 0 2p 2p 5p 5p -5p 500p -500p, then 0.
* Tracking from k = 9 (CP_MODE rises at a falling reference edge), gain and EARLY by cycle:
* 10 push, 10 pull, 01 push, 01 pull, 11 push, 00 push. PB is 200 ps from 150 ps after REF.
xbref refs vdd 0 ref BUFx2_ASAP7_75t_R
xbfb fbs vdd 0 fb BUFx2_ASAP7_75t_R
xbearly earlys vdd 0 early BUFx2_ASAP7_75t_R
xbpb pbs vdd 0 pb BUFx2_ASAP7_75t_R
xbmode modes vdd 0 mode BUFx2_ASAP7_75t_R
xbg0 g0s vdd 0 g0 BUFx2_ASAP7_75t_R
xbg1 g1s vdd 0 g1 BUFx2_ASAP7_75t_R
xbpre pres vdd 0 preset BUFx2_ASAP7_75t_R
vref refs 0 dc 0 pulse(0 {vdd} 21n 20p 20p 1.98n 4n)
vfb fbs 0 dc 0 pwl(0n 0 21n 0 21.02n {vdd} 23n {vdd} 23.02n 0 25n 0 25.02n {vdd} 27n {vdd}
+ 27.02n 0 29.002n 0 29.022n {vdd} 31.002n {vdd} 31.022n 0 33.002n 0 33.022n {vdd}
+ 35.002n {vdd} 35.022n 0 37.005n 0 37.025n {vdd} 39.005n {vdd} 39.025n 0 41.005n 0
+ 41.025n {vdd} 43.005n {vdd} 43.025n 0 44.995n 0 45.015n {vdd} 46.995n {vdd} 47.015n 0
+ 49.5n 0 49.52n {vdd} 51.5n {vdd} 51.52n 0 52.5n 0 52.52n {vdd} 54.5n {vdd} 54.52n 0
+ 57n 0 57.02n {vdd} 59n {vdd} 59.02n 0 61n 0 61.02n {vdd} 63n {vdd} 63.02n 0 65n 0
+ 65.02n {vdd} 67n {vdd} 67.02n 0 69n 0 69.02n {vdd} 71n {vdd} 71.02n 0 73n 0 73.02n {vdd}
+ 75n {vdd} 75.02n 0 77n 0 77.02n {vdd} 79n {vdd} 79.02n 0 81n 0 81.02n {vdd} 83n {vdd}
+ 83.02n 0)
vmode modes 0 dc 0 pwl(0n 0 55n 0 55.02n {vdd})
vg1 g1s 0 dc 0 pwl(0n 0 55n 0 55.02n {vdd} 63n {vdd} 63.02n 0 71n 0 71.02n {vdd} 75n {vdd}
+ 75.02n 0)
vg0 g0s 0 dc 0 pwl(0n 0 63n 0 63.02n {vdd} 75n {vdd} 75.02n 0)
vearly earlys 0 dc 0 pwl(0n 0 61.05n 0 61.07n {vdd} 65.05n {vdd} 65.07n 0 69.05n 0
+ 69.07n {vdd} 73.05n {vdd} 73.07n 0)
vpb pbs 0 dc 0 pwl(0n 0 57.15n 0 57.17n {vdd} 57.35n {vdd} 57.37n 0 61.15n 0 61.17n {vdd}
+ 61.35n {vdd} 61.37n 0 65.15n 0 65.17n {vdd} 65.35n {vdd} 65.37n 0 69.15n 0 69.17n {vdd}
+ 69.35n {vdd} 69.37n 0 73.15n 0 73.17n {vdd} 73.35n {vdd} 73.37n 0 77.15n 0 77.17n {vdd}
+ 77.35n {vdd} 77.37n 0)
vpre pres 0 dc 0 pulse(0 0 0 20p 20p 300n 1u)

.control
let fails = 0

* MONITOR THRESHOLDS AND REFERENCE VOLTAGES
op
let vmid_v = v(vmid)
let ibn_ua = i(vibn)*1e6
echo "op: VMID $&vmid_v V, VTH_HI $&v(vth_hi) V, VTH_LO $&v(vth_lo) V, IBN $&ibn_ua uA"
* Each sweep starts at the operating point, where the solver is sure to converge.
let vc_hi_at = 1e9
dc vholdc 0.325 0.56 0.5m
meas dc vc_hi_at when v(vc_hi)=0.35 rise=1
echo "monitor: VC_HI rises at VCTRL $&vc_hi_at V"
let vc_lo_at = 1e9
dc vholdc 0.325 0.10 -0.5m
meas dc vc_lo_at when v(vc_lo)=0.35 rise=1
echo "monitor: VC_LO rises at VCTRL $&vc_lo_at V"

* CHARGE PER CYCLE AT THREE OUTPUT VOLTAGES
foreach vout 0.15 0.325 0.50
  alter vholdc dc=$vout
  alter vhold1 dc=$vout
  tran 1p 82n 0 2p
  if time[length(time)-1] < 81.9n
    echo "FAIL: transient at $vout V stopped early"
    let fails = fails + 1
  end
  let k = 0
  let qc = vector(15)
  while k < 15
    let t1 = 20n + 4n*k
    let t2 = t1 + 4n
    let q = 1e9
    if k < 9
      meas tran q integ i(vqctrl) from=$&t1 to=$&t2
    else
      meas tran q integ i(vqc1) from=$&t1 to=$&t2
    end
    if q > 1
      echo "FAIL: charge of cycle $&k not measured"
      let fails = fails + 1
    end
    let qc[k] = q*1e18
    let k = k + 1
  end
  echo "out $vout V, charge per cycle in aC (cycles 0 to 14):"
  print qc
  let dz2 = (qc[2] + qc[3] - qc[0] - qc[1])/2
  let dz5 = (qc[4] + qc[5] - qc[0] - qc[1])/2
  let dzm5 = qc[6] - (qc[0] + qc[1])/2
  let iup = (qc[7] - qc[4])/495
  let idn = (qc[5] - qc[8])/505
  echo "out $vout V: dQ(+2 ps) $&dz2 aC, dQ(+5 ps) $&dz5 aC, dQ(-5 ps) $&dzm5 aC"
  echo "out $vout V: acquisition up $&iup uA, down $&idn uA"
  echo "out $vout V: tracking 10 push $&qc[9] pull $&qc[10], 01 push $&qc[11] pull $&qc[12], 11 push $&qc[13], 00 push $&qc[14] aC"
  if $vout = 0.325
    let upw = 1
    let dnw = 1
    meas tran upw trig v(up) val=0.35 rise=1 targ v(up) val=0.35 fall=1
    meas tran dnw trig v(dn) val=0.35 rise=1 targ v(dn) val=0.35 fall=1
    echo "PFD pulse width at zero offset: UP $&upw s, DN $&dnw s"
  end
end

* START-UP FROM A SUPPLY RAMP WITH PRESET AND THE LOOP FILTER
alter rholdc resistance=1e15
alter rhold1 resistance=1e15
alter vdd dc=0
alter @vdd[pwl] = [ 0 0 100n 0.7 ]
alter @vpre[pulse] = [ 0 0.7 0 20p 20p 300n 1u ]
tran 10p 320n 0 5p
if time[length(time)-1] < 319n
  echo "FAIL: start-up transient stopped early"
  let fails = fails + 1
end
let tstart = 1
meas tran tstart when i(vibn)=4.5e-6 rise=1
let vmid_end = 0
let vctrl_end = 0
let vc1_end = 0
meas tran vmid_end find v(vmid) at=299n
meas tran vctrl_end find v(vctrl) at=299n
meas tran vc1_end find v(vc1) at=299n
echo "start-up: IBN reaches 4.5 uA at $&tstart s (supply 0 to 0.7 V in 100 ns)"
echo "preset: VMID $&vmid_end V, VCTRL $&vctrl_end V, VC1 $&vc1_end V at 299 ns"
if tstart > 0.9
  echo "FAIL: bias did not start"
  let fails = fails + 1
end
echo "failures: $&fails"
.endc
.end
