ring, divider and window generator with one reference edge early at SEL's opening, tt

* CORNER
* Band and VCTRL give 4 GHz as the loop bench's ring runs found them (datasheet, Ring).
* For ff_cold the lines read 7nm_FF.pm, -20 C, vdd 0.735 V, rscale and cscale 0.8,
* band 16 and VCTRL 0.3333 V.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 cwire=0.15e-15 rscale=1.0 cscale=1.0
.param vctrl=0.3305 b0=0 b1=0 b2=0 b3=1 b4=0

.include ../build/spice/kit_cells.spice
.include ../build/spice/ring_stage.spice
.include ../build/spice/inject_stage.spice
.include ../build/spice/divider.spice
.include ../build/spice/window_gen.spice
.include ../build/spice/sampler.spice
.include ../spice/ring.spice
.options method=trap abstol=1e-10

* TIMING
* Edge k of the reference rises at tfirst + k tref. Edge 4 comes early by shift,
* which the control section sets from the run on time so that REF leads SEL's
* opening by lead.
.param tref=4n tfirst=2n shift=0 lead=60p ramp=0.5n release=0.8n
.csparam supply={vdd}
.csparam period_ref={tref}
.csparam first_edge={tfirst}
.csparam lead_wanted={lead}

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vhold hold 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+20p} 0)
vctrl vctrl 0 pwl(0 0 {ramp} {vctrl})
vinj inj_en 0 pwl(0 0 {ramp} {vdd})
vskip skip 0 0
vn4 ndiv4 0 pwl(0 0 {ramp} {vdd})
vb0 band0 0 pwl(0 0 {ramp} {vdd*b0})
vb1 band1 0 pwl(0 0 {ramp} {vdd*b1})
vb2 band2 0 pwl(0 0 {ramp} {vdd*b2})
vb3 band3 0 pwl(0 0 {ramp} {vdd*b3})
vb4 band4 0 pwl(0 0 {ramp} {vdd*b4})

* REFERENCE THROUGH A KIT BUFFER
vsrc ref_src 0 pwl(0 0
+ {tfirst} 0 {tfirst+20p} {vdd} {tfirst+tref/2} {vdd} {tfirst+tref/2+20p} 0
+ {tfirst+tref} 0 {tfirst+tref+20p} {vdd} {tfirst+1.5*tref} {vdd} {tfirst+1.5*tref+20p} 0
+ {tfirst+2*tref} 0 {tfirst+2*tref+20p} {vdd} {tfirst+2.5*tref} {vdd} {tfirst+2.5*tref+20p} 0
+ {tfirst+3*tref} 0 {tfirst+3*tref+20p} {vdd} {tfirst+3.5*tref} {vdd} {tfirst+3.5*tref+20p} 0
+ {tfirst+4*tref-shift} 0 {tfirst+4*tref-shift+20p} {vdd} {tfirst+4.5*tref} {vdd} {tfirst+4.5*tref+20p} 0
+ {tfirst+5*tref} 0 {tfirst+5*tref+20p} {vdd})
xbuf ref_src vdd 0 ref BUFx2_ASAP7_75t_R

* RING, DIVIDER AND WINDOW AT N = 16
xring ref sel hold vctrl band0 band1 band2 band3 band4 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd 0 ring
xdiv tn3 0 0 0 0 ndiv4 fb tc vdd 0 divider
xwin tc tn1 ref inj_en skip 0 0 0 0 0 0 done sel in_win stb pb vdd 0 window_gen
xsamp stb tp4 tn4 early done vdd 0 sampler

* LOADS
NPfa pfa fb vdd vdd pmos_lvt l=20n nfin=2
NNfa pfa fb 0 0 nmos_lvt l=20n nfin=2
NPfb pfb fb vdd vdd pmos_lvt l=20n nfin=2
NNfb pfb fb 0 0 nmos_lvt l=20n nfin=2
NPe eal early vdd vdd pmos_lvt l=20n nfin=1
NNe eal early 0 0 nmos_lvt l=20n nfin=1
NPp pbl pb vdd vdd pmos_lvt l=20n nfin=2
NNp pbl pb 0 0 nmos_lvt l=20n nfin=2
NPw iwl in_win vdd vdd pmos_lvt l=20n nfin=1
NNw iwl in_win 0 0 nmos_lvt l=20n nfin=1
cw_sel sel 0 {cwire}
cw_tc tc 0 {cwire}
cw_fb fb 0 {cwire}
cw_stb stb 0 {cwire}
cw_pb pb 0 {cwire}
cw_done done 0 {cwire}
cw_early early 0 {cwire}
cw_tp1 tp1 0 {cwire}
cw_tn1 tn1 0 {cwire}
cw_tp2 tp2 0 {cwire}
cw_tn2 tn2 0 {cwire}
cw_tp3 tp3 0 {cwire}
cw_tn3 tn3 0 {cwire}
cw_tp4 tp4 0 {cwire}
cw_tn4 tn4 0 {cwire}

.save v(ref) v(sel) v(in_win) v(xring.n1) v(xring.p2) v(xring.n2) v(xring.p4)

.control
let fails = 0
let half = supply/2
set half = "$&half"
let edges_wanted = 2*16
set edges_wanted = "$&edges_wanted"

* RUN ON TIME
* The divider's first count ends near edge 2, and that window stalls the ring
* until REF rises, which aligns it. Edges 3 and 4 are ordinary injections.
let stop = first_edge + 4*period_ref + 0.3n
foreach step 1.7p 1.4p 1.2p
  tran 1p $&stop 0 $step uic
  let reached = time[length(time)-1]
  echo "run on time, $step step limit: reached $&reached s of $&stop s"
  if reached ge stop - 1p
    break
  end
end
if reached < stop - 1p
  echo "FAIL: the run on time stopped early at every step limit"
  let fails = fails + 1
end

let edge = first_edge + 4*period_ref
let search = edge - 1n
let period = -1
meas tran period trig v(xring.n1) val=$half rise=1 td=$&search targ v(xring.n1) val=$half rise=2 td=$&search
let t_open = -1
let t_ref = -1
let t_open_before = -1
meas tran t_open when v(sel)=$half rise=1 from=$&search
meas tran t_ref when v(ref)=$half rise=1 from=$&search
let search_before = search - period_ref
meas tran t_open_before when v(sel)=$half rise=1 from=$&search_before
if period < 0 or t_open < 0 or t_ref < 0 or t_open_before < 0
  echo "FAIL: no ring period, SEL opening or REF edge found in the run on time"
  let fails = fails + 1
end

* window around the injected edge of edge 4
let t_stage1_fall = -1
let t_stage4_fall = -1
let t_injected = -1
let t_stage2 = -1
let t_close = -1
let t_stage4_rise = -1
meas tran t_stage1_fall when v(xring.n1)=$half fall=last from=$&search to=$&t_open
meas tran t_stage4_fall when v(xring.p4)=$half fall=1 from=$&t_open
meas tran t_injected when v(xring.n1)=$half rise=1 from=$&t_open
meas tran t_stage2 when v(xring.n2)=$half fall=1 from=$&t_injected
meas tran t_close when v(sel)=$half fall=1 from=$&t_open
meas tran t_stage4_rise when v(xring.p4)=$half rise=1 from=$&t_injected
let open_lead = (t_injected - t_open)*1e12
let close_lag = (t_close - t_injected)*1e12
let after_stage1 = (t_open - t_stage1_fall)*1e12
let before_stage4 = (t_stage4_fall - t_open)*1e12
let after_stage2 = (t_close - t_stage2)*1e12
let before_stage4_next = (t_stage4_rise - t_close)*1e12
let eighth = period/8*1e12
let period_ps = period*1e12
echo
echo "ON TIME: ring period $&period_ps ps, T/8 $&eighth ps"
echo "window: opens $&open_lead ps before the injected edge at stage 1, closes $&close_lag ps after it"
echo "opening: $&after_stage1 ps after stage 1's edge, $&before_stage4 ps before stage 4's own edge"
echo "closing: $&after_stage2 ps after stage 2's edge, $&before_stage4_next ps before stage 4's next edge"
let sample = t_ref + 200p
let in_window = -1
meas tran in_window find v(in_win) at=$&sample
echo "IN_WIN after the edge: $&in_window V"
if in_window < 0.9*supply
  echo "FAIL: IN_WIN is not high after an edge on time"
  let fails = fails + 1
end
if t_stage2 < 0 or t_close < t_stage2
  echo "FAIL: SEL closes before the injected edge has passed stage 2"
  let fails = fails + 1
end

* stage 2 over the cycle before
* The cycle runs from a quarter period before one opening to a quarter period
* before the next, where stage 2 rests. N clean cycles cross each rail 2N times
* at every level, and a runt shows as a count that differs between levels.
let quarter = period/4
set quarter = "$&quarter"
let from_cycle = t_open_before - quarter
let to_cycle = t_open - quarter
echo "cycle before edge 4, stage 2 crossings at 10, 50 and 90% of VDD (want $edges_wanted each):"
foreach node xring.p2 xring.n2
  set counts = ""
  foreach level 0.1 0.5 0.9
    let high = v($node) gt $level*supply
    let n = length(high)
    let inside = (time[1,n-1] ge from_cycle) * (time[1,n-1] lt to_cycle)
    let count = floor(mean(abs(high[1,n-1] - high[0,n-2])*inside)*(n-1) + 0.5)
    set counts = "$counts $&count"
    if count ne $edges_wanted
      echo "FAIL: $node crosses $level of VDD $&count times in the cycle before edge 4"
      let fails = fails + 1
    end
  end
  echo "$node:$counts"
end

* place the early edge
let move = t_ref - t_open + lead_wanted
set move = "$&move"

* RUN WITH THE EARLY EDGE
alterparam shift = $move
reset
let stop = first_edge + 5*period_ref + 0.5n
foreach step 1.7p 1.4p 1.2p
  tran 1p $&stop 0 $step uic
  let reached = time[length(time)-1]
  echo "run with the early edge, $step step limit: reached $&reached s of $&stop s"
  if reached ge stop - 1p
    break
  end
end
if reached < stop - 1p
  echo "FAIL: the run with the early edge stopped early at every step limit"
  let fails = fails + 1
end

let edge = first_edge + 4*period_ref
let search = edge - 1n
let t_open = -1
let t_ref = -1
let t_close = -1
let t_injected = -1
let t_stage2 = -1
let t_open_next = -1
meas tran t_open when v(sel)=$half rise=1 from=$&search
meas tran t_ref when v(ref)=$half rise=1 from=$&search
meas tran t_injected when v(xring.n1)=$half rise=1 from=$&t_open
meas tran t_stage2 when v(xring.n2)=$half fall=1 from=$&t_injected
meas tran t_close when v(sel)=$half fall=1 from=$&t_open
let search_next = edge + period_ref/2
meas tran t_open_next when v(sel)=$half rise=1 from=$&search_next
let lead_ps = (t_open - t_ref)*1e12
let close_lag = (t_close - t_injected)*1e12
let after_stage2 = (t_close - t_stage2)*1e12
echo
echo "EARLY EDGE: REF leads SEL's opening by $&lead_ps ps"
echo "window closes $&close_lag ps after the injected edge at stage 1, $&after_stage2 ps after stage 2's edge"
if t_stage2 < 0 or t_close < t_stage2
  echo "FAIL: SEL closes before the early edge has passed stage 2"
  let fails = fails + 1
end
let sample = t_ref + 200p
let in_window = -1
meas tran in_window find v(in_win) at=$&sample
echo "IN_WIN after the early edge: $&in_window V"
if in_window < -0.5 or in_window > 0.1*supply
  echo "FAIL: IN_WIN does not report the early edge as a miss"
  let fails = fails + 1
end
if t_open < 0 or t_ref < 0 or t_open_next < 0 or t_close < 0
  echo "FAIL: SEL's opening, its closing, the next opening or the early REF edge is missing"
  let fails = fails + 1
end
if abs(lead_ps - lead_wanted*1e12) > 5
  echo "FAIL: the early edge missed its place by more than 5 ps"
  let fails = fails + 1
end

* stage 2 over the early cycle
let from_cycle = t_open - $quarter
let to_cycle = t_open_next - $quarter
echo "cycle of edge 4, stage 2 crossings at 10, 50 and 90% of VDD (want $edges_wanted each):"
foreach node xring.p2 xring.n2
  set counts = ""
  foreach level 0.1 0.5 0.9
    let high = v($node) gt $level*supply
    let n = length(high)
    let inside = (time[1,n-1] ge from_cycle) * (time[1,n-1] lt to_cycle)
    let count = floor(mean(abs(high[1,n-1] - high[0,n-2])*inside)*(n-1) + 0.5)
    set counts = "$counts $&count"
    if count ne $edges_wanted
      echo "FAIL: $node crosses $level of VDD $&count times in the cycle of edge 4"
      let fails = fails + 1
    end
  end
  echo "$node:$counts"
end

* SEL openings in each reference cycle
* A cycle runs from the falling reference edge before edge k to the one after it.
set openings = ""
foreach cycle 2 3 4 5
  let from_cycle = first_edge + ($cycle - 0.5)*period_ref
  let to_cycle = from_cycle + period_ref
  let high = v(sel) gt 0.5*supply
  let n = length(high)
  let inside = (time[1,n-1] ge from_cycle) * (time[1,n-1] lt to_cycle)
  let count = floor(mean(high[1,n-1]*(1 - high[0,n-2])*inside)*(n-1) + 0.5)
  set openings = "$openings $&count"
  if count ne 1
    echo "FAIL: SEL opens $&count times in the cycle of edge $cycle"
    let fails = fails + 1
  end
end
echo "SEL openings in the cycles of edges 2 to 5:$openings"

echo
echo "failures: $&fails"
.endc
.end
