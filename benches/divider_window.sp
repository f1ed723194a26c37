divider and window generator with the ring, tt

.param vdd=0.7 cwire=0.15e-15 rscale=1.0 cscale=1.0
.param tref=3.8192n tfirst=8.0494n ramp=0.5n release=0.8n inject=5n
.param n0=0 n1=0 n2=0 n3=0 n4=1
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=1

.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../build/spice/kit_cells.spice
.include ../build/spice/ring_stage.spice
.include ../build/spice/inject_stage.spice
.include ../build/spice/divider.spice
.include ../build/spice/window_gen.spice
.include ../build/spice/sampler.spice
.include ../spice/ring.spice
.temp 25
.options method=trap

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vhold hold 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+20p} 0)
vctrl vctrl 0 pwl(0 0 {ramp} 0.325)
vinj inj_en 0 pwl(0 0 {inject} 0 {inject+20p} {vdd})
vskip skip 0 0
vn0 ndiv0 0 pwl(0 0 {ramp} {vdd*n0})
vn1 ndiv1 0 pwl(0 0 {ramp} {vdd*n1})
vn2 ndiv2 0 pwl(0 0 {ramp} {vdd*n2})
vn3 ndiv3 0 pwl(0 0 {ramp} {vdd*n3})
vn4 ndiv4 0 pwl(0 0 {ramp} {vdd*n4})
vt0 trim0 0 pwl(0 0 {ramp} {vdd*t0})
vt1 trim1 0 pwl(0 0 {ramp} {vdd*t1})
vt2 trim2 0 pwl(0 0 {ramp} {vdd*t2})
vt3 trim3 0 pwl(0 0 {ramp} {vdd*t3})
vt4 trim4 0 pwl(0 0 {ramp} {vdd*t4})
vt5 trim5 0 pwl(0 0 {ramp} {vdd*t5})

* REFERENCE THROUGH A KIT BUFFER
vsrc ref_src 0 pulse(0 {vdd} {tfirst} 20p 20p {tref/2-20p} {tref})
xbuf ref_src vdd VSS ref BUFx2_ASAP7_75t_R
vss VSS 0 0

* RING, DIVIDER, WINDOW
xring ref sel hold tc vctrl 0 0 0 0 0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 vdd VSS ring
xdiv tn3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb tc vdd VSS divider
xwin tc tn1 tp2 tn2 ref inj_en skip trim0 trim1 trim2 trim3 trim4 trim5 done sel in_win stb pb vdd VSS window_gen
xsamp stb tp4 tn4 early done vdd VSS sampler

* LOADS: PFD INPUTS ON FB, PUMP SWITCHES ON PB AND EARLY, LOGIC ON IN_WIN
NPfa pfa fb vdd vdd pmos_lvt l=20n nfin=2
NNfa pfa fb VSS VSS nmos_lvt l=20n nfin=2
NPfb pfb fb vdd vdd pmos_lvt l=20n nfin=2
NNfb pfb fb VSS VSS nmos_lvt l=20n nfin=2
NPe eal early vdd vdd pmos_lvt l=20n nfin=1
NNe eal early VSS VSS nmos_lvt l=20n nfin=1
NPp pbl pb vdd vdd pmos_lvt l=20n nfin=2
NNp pbl pb VSS VSS nmos_lvt l=20n nfin=2
NPw iwl in_win vdd vdd pmos_lvt l=20n nfin=1
NNw iwl in_win VSS VSS nmos_lvt l=20n nfin=1
cw_sel sel VSS {cwire}
cw_tc tc VSS {cwire}
cw_fb fb VSS {cwire}
cw_stb stb VSS {cwire}
cw_pb pb VSS {cwire}
cw_done done VSS {cwire}
cw_early early VSS {cwire}
cw_tp4 tp4 VSS {cwire}
cw_tn4 tn4 VSS {cwire}

.tran 1p 21n uic

* FIGURES (second and third reference edges)
.meas tran fb_period trig v(fb) val='vdd/2' rise=3 targ v(fb) val='vdd/2' rise=4
.meas tran ref_to_stb trig v(ref) val='vdd/2' rise=3 targ v(stb) val='vdd/2' rise=3
.meas tran stb_to_pb trig v(stb) val='vdd/2' rise=3 targ v(pb) val='vdd/2' rise=3
.meas tran pb_width trig v(pb) val='vdd/2' rise=3 targ v(pb) val='vdd/2' fall=3
.meas tran sel_width trig v(sel) val='vdd/2' rise=2 targ v(sel) val='vdd/2' fall=2
.meas tran in_win_end find v(in_win) at=20.9n

.control
run
set wr_singlescale
set wr_vecnames
wrdata divider_window.txt v(ref) v(tn3) v(tp2) v(fb) v(tc) v(sel) v(in_win) v(stb) v(pb) v(xring.n4) v(xring.p4)
.endc
.end
