* CELLS
.include ../build/spice/kit_cells.spice
.include ../build/spice/ring_stage.spice
.include ../build/spice/window_gen.spice
.include ../build/spice/sampler.spice

* skew: how far the stage-3 source edge of the judged cycle lags the reference source edge.
* prior: the decision that the first strobe leaves in the latch.
* The corner sets second (the judged reference edge), first_fall, turn (the taps' return to
* the prior's opposite) and span (judged edge to the end of a case).
.param skew=0 prior=0 cwire=0.15e-15
.param t0={code-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)-2*floor(code/8)}
.param t3={floor(code/8)-2*floor(code/16)} t4={floor(code/16)-2*floor(code/32)} t5={floor(code/32)}
.csparam supply={vdd}
.csparam second_edge={second}
.csparam judged_span={span}

* SUPPLY AND STATIC CONTROLS
* The window's select part is held idle (TC, PH, PH2, CLOSE, INJ_EN and SKIP low). The strobe and
* pump pulse paths do not depend on it.
vdd vdd 0 pwl(0 0 50p {vdd})
vb vb 0 pwl(0 0 50p {vdd})
vtc tc 0 0
vph ph 0 0
vph2 ph2 0 0
vclose close 0 0
vinj inj_en 0 0
vskip skip 0 0
vt0 trim0 0 pwl(0 0 50p {vdd*t0})
vt1 trim1 0 pwl(0 0 50p {vdd*t1})
vt2 trim2 0 pwl(0 0 50p {vdd*t2})
vt3 trim3 0 pwl(0 0 50p {vdd*t3})
vt4 trim4 0 pwl(0 0 50p {vdd*t4})
vt5 trim5 0 pwl(0 0 50p {vdd*t5})
vctrl vctrl 0 pwl(0 0 50p 0.33)
vband3 band3 0 pwl(0 0 50p {vdd})

* REFERENCE THROUGH A KIT BUFFER
* The first pulse (150 ps) strobes the prior state, the second the test edge.
vref ref_source 0 pwl(0 0 150p 0 170p {vdd} {first_fall} {vdd} {first_fall+20p} 0 {second} 0 {second+20p} {vdd})
xbref ref_source vb 0 ref BUFx2_ASAP7_75t_R

* STAGE-4 TAPS
* A ring stage driven by buffered sources gives the taps a ring stage's own edge and tap
* buffer, and a second stage loads its outputs as stage 1 does in the ring.
vp3 p_source 0 pwl(0 {vdd*prior} {turn} {vdd*prior} {turn+20p} 0 {second+skew} 0 {second+20p+skew} {vdd})
vn3 n_source 0 pwl(0 {vdd*(1-prior)} {turn} {vdd*(1-prior)} {turn+20p} {vdd} {second+skew} {vdd} {second+20p+skew} 0)
xbp p_source vb 0 p3 BUFx2_ASAP7_75t_R
xbn n_source vb 0 n3 BUFx2_ASAP7_75t_R
xstage4 p3 n3 p4 n4 tp4 tn4 vctrl 0 0 0 band3 0 vdd 0 ring_stage
xstage1 p4 n4 p1 n1 tp1 tn1 vctrl 0 0 0 band3 0 vdd 0 ring_stage

* WINDOW GENERATOR AND SAMPLER
xwin tc ph ph2 close ref inj_en skip trim0 trim1 trim2 trim3 trim4 trim5 done sel in_win stb pb vdd 0 window_gen
xsamp stb tp4 tn4 early done vdd 0 sampler

* LOADS
* EARLY and PB drive the charge pump's input gates (a 1-fin inverter and a 2-fin NAND with
* CP_MODE high), and the logic takes EARLY through a kit inverter.
Nearly_p earlyb early vdd vdd pmos_lvt l=20n nfin=1
Nearly_n earlyb early 0 0 nmos_lvt l=20n nfin=1
Npb_pa trkb pb vdd vdd pmos_lvt l=20n nfin=2
Npb_pb trkb vdd vdd vdd pmos_lvt l=20n nfin=2
Npb_na trkb pb trk_x 0 nmos_lvt l=20n nfin=2
Npb_nb trk_x vdd 0 0 nmos_lvt l=20n nfin=2
xlogic early vb 0 early_logic INVx1_ASAP7_75t_R
Nsel_p sel_load sel vdd vdd pmos_lvt l=20n nfin=1
Nsel_n sel_load sel 0 0 nmos_lvt l=20n nfin=1

* WIRE LOAD OF THE NETS BETWEEN BLOCKS
cw_stb stb 0 {cwire}
cw_done done 0 {cwire}
cw_pb pb 0 {cwire}
cw_early early 0 {cwire}
cw_tp4 tp4 0 {cwire}
cw_tn4 tn4 0 {cwire}
cw_earlyb earlyb 0 {cwire}
cw_trkb trkb 0 {cwire}
cw_trk_x trk_x 0 {cwire}
cw_sel_load sel_load 0 {cwire}

.options method=trap abstol=1e-10

.control
let half = supply/2
set half = "$&half"

let read_at = second_edge + 340p
let bisect_stop = second_edge + 350p
let case_stop = second_edge + judged_span
let case_read = case_stop - 10p
set td = "$&second_edge"

foreach load 0.15 0.30
  alterparam cwire = {$load*1e-15}

* FLIP POINT
* Bisection on the skew from each prior decision. The search window holds the flip at every
* corner and wire load, which lies where the data source leads the reference source by 20 to 70 ps.
  echo
  echo "FLIP: cwire_ff prior skew_ps early"
  set flips = ( )
  foreach prior 0 1
    set low = -120
    set high = 100
    alterparam prior = $prior
    repeat 14
      let middle = ($low + $high)/2
      set skew = "$&middle"
      alterparam skew = {$skew*1e-12}
      reset
      tran 0.5p $&bisect_stop 0 0.5p
      let tend = time[length(time)-1]
      if tend lt bisect_stop - 1p
        echo "ERROR: run stopped at $&tend"
      end
      meas tran vearly find v(early) at=$&read_at
      let decision = vearly gt $half
      echo "bisect $load $prior $skew $&decision"
      if vearly gt $half
        set low = $skew
      else
        set high = $skew
      end
      destroy all
    end
    let flip = ($low + $high)/2
    if flip lt -119 or flip gt 99
      echo "ERROR: flip point outside the search window"
    end
    echo "flip $load $prior $&flip"
    set flips = ( $flips $&flip )
  end

* PUMP PULSE AGAINST EARLY
* Each case starts from the opposite decision, so EARLY must switch to be right. EARLY has
* settled once it stays within 10% of the supply of its final level, and PB starts at
* its half-supply rise.
  echo
  echo "PULSE: cwire_ff offset_ps skew_ps early expected stb_to_early_ps stb_to_done_ps stb_to_pb_ps margin_ps pb_width_ps"
  foreach offset -5 -2 -1 -0.1 0.1 1 2 5
    if $offset gt 0
      set prior = 0
      set expected = 1
      set flip = $flips[1]
    else
      set prior = 1
      set expected = 0
      set flip = $flips[2]
    end
    let skew = $flip - $offset
    set skew = "$&skew"
    alterparam skew = {$skew*1e-12}
    alterparam prior = $prior
    reset
    tran 0.5p $&case_stop 0 0.5p
    let tend = time[length(time)-1]
    if tend lt case_stop - 1p
      echo "ERROR: run stopped at $&tend"
    end
    let tstb = 0
    let tdone = 0
    let tpb = 0
    let tpb_end = 0
    let tsettle = 0
    meas tran tstb when v(stb)=$half rise=1 td=$td
    meas tran tdone when v(done)=$half rise=1 td=$td
    meas tran tpb when v(pb)=$half rise=1 td=$td
    meas tran tpb_end when v(pb)=$half fall=1 td=$td
    meas tran vearly find v(early) at=$&case_read
    let decision = vearly gt $half
    let final = v(early)[length(time)-1]
    let outside = (abs(v(early) - final) gt $half/5) * (time gt tstb)
    let last = vecmax(outside * vector(length(time)))
    if last gt 0 and last lt length(time) - 1
      let above = abs(v(early)[last] - final) - $half/5
      let below = $half/5 - abs(v(early)[last+1] - final)
      let tsettle = time[last] + (time[last+1] - time[last])*above/(above + below)
    end
    let stb_to_early = (tsettle - tstb)*1e12
    let stb_to_done = (tdone - tstb)*1e12
    let stb_to_pb = (tpb - tstb)*1e12
    let margin = (tpb - tsettle)*1e12
    let width = (tpb_end - tpb)*1e12
    echo "pulse $load $offset $skew $&decision $expected $&stb_to_early $&stb_to_done $&stb_to_pb $&margin $&width"
    if tstb le 0 or tdone le tstb or tpb le tstb or tpb_end le tpb or tsettle le tstb
      echo "ERROR: an edge of the judged strobe is missing at $offset ps from the flip point"
    end
    if decision ne $expected
      echo "ERROR: wrong decision at $offset ps from the flip point"
    end
    if margin lt 20
      echo "ERROR: PB starts less than 20 ps after EARLY settles at $offset ps from the flip point"
    end
    destroy all
  end
end
.endc
