* biome-pulse behavioural ring for the settling run

* FITTED PARAMETERS
* These defaults are the fit at tt (band 8, VCTRL 0.3323 V). The fit's own .param lines
* replace them when they follow this file's .include.
.param ring_fref=4.003587g ring_vc1=0.22 ring_f1=3.618682g ring_vc2=0.26 ring_f2=3.695382g
+ ring_vc3=0.3 ring_f3=3.844956g ring_vc4=0.34 ring_f4=4.041662g ring_vc5=0.38
+ ring_f5=4.230320g ring_vc6=0.42 ring_f6=4.376790g ring_vc7=0.46 ring_f7=4.481831g
.param ring_p1_rise=18.446p ring_p1_fall=26.542p ring_n1_rise=18.672p ring_n1_fall=26.042p
+ ring_p2_rise=22.607p ring_p2_fall=27.886p ring_n2_rise=23.012p ring_n2_fall=27.689p
+ ring_p3_rise=20.350p ring_p3_fall=24.941p ring_n3_rise=20.454p ring_n3_fall=24.810p
+ ring_p4_rise=21.057p ring_p4_fall=25.635p ring_n4_rise=21.090p ring_n4_fall=25.609p
.param ring_ref_p_lag=12.676p ring_ref_n_lag=15.388p ring_mux_lag=26.980p
+ ring_inject_speed=1.0206 ring_ref_kick=10.912m
.param ring_tp1_rise_slew=7.670p ring_tp1_rise_shift=28.112m ring_tp1_fall_slew=6.598p
+ ring_tp1_fall_shift=19.515m ring_tn1_rise_slew=9.548p ring_tn1_rise_shift=39.868m
+ ring_tn1_fall_slew=8.194p ring_tn1_fall_shift=24.915m ring_tp2_rise_slew=12.770p
+ ring_tp2_rise_shift=31.582m ring_tp2_fall_slew=10.035p ring_tp2_fall_shift=29.018m
+ ring_tn2_rise_slew=14.856p ring_tn2_rise_shift=23.645m ring_tn2_fall_slew=11.327p
+ ring_tn2_fall_shift=46.033m ring_tp3_rise_slew=7.216p ring_tp3_rise_shift=27.485m
+ ring_tp3_fall_slew=6.063p ring_tp3_fall_shift=16.341m ring_tn3_rise_slew=13.435p
+ ring_tn3_rise_shift=37.284m ring_tn3_fall_slew=10.700p ring_tn3_fall_shift=30.641m
+ ring_tp4_rise_slew=11.208p ring_tp4_rise_shift=20.457m ring_tp4_fall_slew=8.558p
+ ring_tp4_fall_shift=18.373m ring_tn4_rise_slew=11.214p ring_tn4_rise_shift=20.469m
+ ring_tn4_fall_slew=8.562p ring_tn4_fall_shift=18.222m

* COST
* ngspice evaluates a B source's expression and one derivative tree for each node it
* reads, at every Newton iteration, so each B source here reads at most four nodes and
* the linear parts (votes, thresholds, distances to the rails) are G sources into 1 ohm.
* Internal nodes that hold numbers rather than voltages are referred to ground.

* STEP
* The rail and tap capacitors hold less than ngspice's charge tolerance (10 fC), as a
* transistor node does, so that they leave the time step to the step limit and the model
* takes the transistor ring's steps. Its free period is then 0.022% longer at a 2 ps
* limit than at 1 ps and 0.029% longer than at 0.25 ps. The REF ramps hold up to 100 fC,
* enough for ngspice's step control to resolve their start, which REF's gate switches
* faster than a 2 ps step.

* SLEW
* A rail or tap slews toward VDD or VSS at its rise or fall rate and rounds off within
* rail_width of either. Its share of the rise rate is s/(s*rise + (1 - s)*fall) for
* s = 0.5*(1 + tanh(x)), which is (1 + tanh(x - c))/(2*rise) with c half the log of fall
* over rise, and likewise for the fall. DRIVE is x - c, so the turn still lies where
* s crosses one half, whatever the rise and fall times. GAIN is the speed times VDD/2.
* The leak gives the node a DC path while VDD is still 0. A capacitor that couples into OUT
* from outside is named in coupled and taken out of the node's own, so the slew rates hold.
.subckt ring_model_slew DRIVE GAIN OUT VDD VSS rise=20p fall=20p node_cap=0.1f rail_width=100m leak_time=1u
+ coupled=0
.param rise_rate={0.5n/rise} fall_rate={0.5n/fall}
Ghigh 0 high VDD OUT {1/rail_width}
Rhigh high 0 1
Glow 0 low OUT VSS {1/rail_width}
Rlow low 0 1
Bout VSS OUT I={node_cap/1n}*v(GAIN)*((1 + tanh(v(DRIVE)))*{rise_rate}*tanh(v(high))
+ - (1 - tanh(v(DRIVE)))*{fall_rate}*tanh(v(low)))
Cout OUT VSS {node_cap - coupled}
Rout OUT VSS {leak_time/node_cap}
.ends ring_model_slew

* STAGE
* A rail's own input carries own_share of its vote and the other rail's input the rest,
* which holds the two rails 180 degrees apart as the latch of ring_stage does.
.subckt ring_model_stage MINE OTHER MID GAIN OUT VDD VSS rise=20p fall=20p own_share=0.75 vote_width=240m
+ node_cap=0.1f rail_width=100m leak_time=1u
Gmine 0 drive MID MINE {own_share/vote_width}
Gother 0 drive OTHER MID {(1 - own_share)/vote_width}
Ilag drive 0 {0.5*ln(fall/rise)}
Rdrive drive 0 1
xslew drive GAIN OUT VDD VSS ring_model_slew rise={rise} fall={fall} node_cap={node_cap} rail_width={rail_width}
+ leak_time={leak_time}
.ends ring_model_stage

* TAP
* A tap inverts its rail. It turns once the rail has passed mid-rail by a shift, the
* fall's shift while the tap is high and the rise's while it is low, so a tap with shifts
* summing above 0 is a Schmitt trigger. Its pin follows it through a unity buffer, so the
* gates that load the pin do not move its edges.
.subckt ring_model_tap RAIL MID HALF OUT VDD VSS rise_slew=10p fall_slew=10p rise_shift=0 fall_shift=0
+ control_width=50m node_cap=0.1f rail_width=100m leak_time=1u
Bdrive 0 drive I=(v(MID) - v(RAIL) + {(fall_shift + rise_shift)/2}*tanh((v(level) - v(MID))/control_width))/control_width
+ + {(fall_shift - rise_shift)/2/control_width - 0.5*ln(fall_slew/rise_slew)}
Rdrive drive 0 1
xslew drive HALF level VDD VSS ring_model_slew rise={rise_slew} fall={fall_slew} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
Eout OUT VSS level VSS 1
.ends ring_model_tap

* B0 to B4 are left open: the fit holds the band that the bench chose.
.subckt ring_model REF SEL HOLD TC VCTRL B0 B1 B2 B3 B4 TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 VDD VSS
+ own_share=0.75 vote_width=240m control_width=50m rail_width=100m ramp_end=0.1 hold_time=2p
+ node_cap=0.1f ramp_cap=100f leak_time=1u ref_load=0.56f sel_load=1.17f hold_load=0.63f tc_load=0.18f
+ mux_close=3p ref_clear=10p

* SUPPLY
Gmid 0 mid VDD 0 0.5
Gmid_vss 0 mid VSS 0 0.5
Rmid mid 0 1
Ghalf 0 half VDD VSS 0.5
Rhalf half 0 1

* SPEED AGAINST VCTRL
* Every rail's slew scales with the tuning table, so the period follows it exactly, while
* the taps and REF ramps keep their times. The table extends its end segments linearly
* outside its first and last VCTRL.
Bgain 0 gain I=pwl(v(VCTRL) - v(VSS), {ring_vc1}, {ring_f1}, {ring_vc2}, {ring_f2}, {ring_vc3}, {ring_f3}, {ring_vc4},
+ {ring_f4}, {ring_vc5}, {ring_f5}, {ring_vc6}, {ring_f6}, {ring_vc7}, {ring_f7})*v(half)/{ring_fref}
Rgain gain 0 1

* CONTROLS
* The pins load their drivers as inject_stage's gates do: each capacitor delays a kit
* BUFx2 at tt as much as the pin. TC's is its four gate fins at SEL's load a fin, an
* estimate, since the model's TC comes from a stiff source in every deck.
* REF reaches p1 and n1 through ramps of their own, the gated REF's true and complement
* nodes, which follow REF while SEL is high and hold while it is low. TC high with SEL low
* clears both in ref_clear, as the REF latch's clear does, well before the window opens.
* The REF half takes stage 1 over ring_mux_lag after SEL rises, and the ring half takes it
* back mux_close after SEL falls.
Cref REF VSS {ref_load}
Csel SEL VSS {sel_load}
Chold HOLD VSS {hold_load}
Ctc TC VSS {tc_load}
Bselect 0 select I=0.5*(1 + tanh((v(SEL) - v(mid))/control_width))
Rselect select 0 1
Bheld 0 held I=0.5*(1 + tanh((v(HOLD) - v(mid))/control_width))
Rheld held 0 1
Breference 0 reference I=0.5*(1 + tanh((v(REF) - v(mid))/control_width))
Rreference reference 0 1
Bclear 0 clear I=0.5*(1 + tanh((v(TC) - v(mid))/control_width))*(1 - v(select))
Rclear clear 0 1
Bmux 0 mux I={ramp_cap/2/ring_mux_lag}*v(select)*tanh((1 - v(mux))/ramp_end)
+ - {ramp_cap/2/mux_close}*(1 - v(select))*tanh(v(mux)/ramp_end)
Cmux mux 0 {ramp_cap}
Rmux mux 0 {leak_time/ramp_cap}
Brp 0 rp I={ramp_cap/2/ring_ref_p_lag}*v(select)*(v(reference)*tanh((1 - v(rp))/ramp_end)
+ - (1 - v(reference))*tanh(v(rp)/ramp_end)) - {ramp_cap/2/ref_clear}*v(clear)*tanh(v(rp)/ramp_end)
Crp rp 0 {ramp_cap}
Rrp rp 0 {leak_time/ramp_cap}
Brn 0 rn I={ramp_cap/2/ring_ref_n_lag}*v(select)*(v(reference)*tanh((1 - v(rn))/ramp_end)
+ - (1 - v(reference))*tanh(v(rn)/ramp_end)) - {ramp_cap/2/ref_clear}*v(clear)*tanh(v(rn)/ramp_end)
Crn rn 0 {ramp_cap}
Rrn rn 0 {leak_time/ramp_cap}

* STAGE 1, MUX AND HOLD
* n4 drives the p side and p4 the n side. With SEL high REF takes the vote, its rise
* pulling p1 low. HOLD holds p1 low and n1 high, and the ring starts on its fall.
Bfree 0 free I=(1 - v(held))*v(gain)
Rfree free 0 1

* INJECTED EDGE
* The transistor ring runs the cycle after an injected edge short. Part of that is the skew
* that the injected edges leave between p1 and n1, which the votes take back within the
* cycle. The rest comes on both loops of edges alike, in stage 4 and in stage 1's ring path
* just after SEL closes. The model lumps that common part into the injected edge. The ring
* half lets go of stage 1 as SEL rises, and the REF half's drive grows with mux up to
* inject_speed times the ring rate, so a REF that comes before the REF half is fully on drives
* a slower edge, and the injected edge moves further than REF. The stages after stage 1 answer
* sooner.
Binject 0 inject I=v(free)*((1 - v(select))*(1 - v(mux)) + {ring_inject_speed}*v(mux))
Rinject inject 0 1

* FEEDTHROUGH
* The gated REF's true node couples into p1 and its complement into n1 through the REF
* half's off devices, each ref_kick of the node's capacitance, so a change of the gated REF
* moves a rail that is part way through its own edge and leaves a rail at rest. REF itself
* reaches neither while SEL is low.
Bkick_p1 kick_p1 VSS V=v(rp)*v(VDD, VSS)
Ckick_p1 kick_p1 p1 {node_cap*ring_ref_kick}
Bkick_n1 kick_n1 VSS V=(1 - v(rn))*v(VDD, VSS)
Ckick_n1 kick_n1 n1 {node_cap*ring_ref_kick}

Gvote_p1 0 vote_p1 mid n4 {own_share/vote_width}
Gvote_p1_other 0 vote_p1 p4 mid {(1 - own_share)/vote_width}
Rvote_p1 vote_p1 0 1
Bdrive_p1 0 drive_p1 I=v(vote_p1) + v(mux)*(2*v(half)*(0.5 - v(rp))/vote_width - v(vote_p1))
+ - {0.5*ln(ring_p1_fall/ring_p1_rise)}
Rdrive_p1 drive_p1 0 1
xp1 drive_p1 inject p1 VDD VSS ring_model_slew rise={ring_p1_rise} fall={ring_p1_fall} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time} coupled={node_cap*ring_ref_kick}
Bhold_p1 p1 VSS I={node_cap/hold_time}*v(held)*(v(p1) - v(VSS))

Gvote_n1 0 vote_n1 mid p4 {own_share/vote_width}
Gvote_n1_other 0 vote_n1 n4 mid {(1 - own_share)/vote_width}
Rvote_n1 vote_n1 0 1
Bdrive_n1 0 drive_n1 I=v(vote_n1) + v(mux)*(2*v(half)*(v(rn) - 0.5)/vote_width - v(vote_n1))
+ - {0.5*ln(ring_n1_fall/ring_n1_rise)}
Rdrive_n1 drive_n1 0 1
xn1 drive_n1 inject n1 VDD VSS ring_model_slew rise={ring_n1_rise} fall={ring_n1_fall} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time} coupled={node_cap*ring_ref_kick}
Bhold_n1 VSS n1 I={node_cap/hold_time}*v(held)*(v(VDD) - v(n1))

* STAGES 2 TO 4
xp2 p1 n1 mid gain p2 VDD VSS ring_model_stage rise={ring_p2_rise}
+ fall={ring_p2_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
xn2 n1 p1 mid gain n2 VDD VSS ring_model_stage rise={ring_n2_rise}
+ fall={ring_n2_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
xp3 p2 n2 mid gain p3 VDD VSS ring_model_stage rise={ring_p3_rise}
+ fall={ring_p3_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
xn3 n2 p2 mid gain n3 VDD VSS ring_model_stage rise={ring_n3_rise}
+ fall={ring_n3_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
xp4 p3 n3 mid gain p4 VDD VSS ring_model_stage rise={ring_p4_rise}
+ fall={ring_p4_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}
xn4 n3 p3 mid gain n4 VDD VSS ring_model_stage rise={ring_n4_rise}
+ fall={ring_n4_fall} own_share={own_share} vote_width={vote_width} node_cap={node_cap}
+ rail_width={rail_width} leak_time={leak_time}

* TAPS
xtp1 p1 mid half TP1 VDD VSS ring_model_tap rise_slew={ring_tp1_rise_slew}
+ fall_slew={ring_tp1_fall_slew} rise_shift={ring_tp1_rise_shift} fall_shift={ring_tp1_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtn1 n1 mid half TN1 VDD VSS ring_model_tap rise_slew={ring_tn1_rise_slew}
+ fall_slew={ring_tn1_fall_slew} rise_shift={ring_tn1_rise_shift} fall_shift={ring_tn1_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtp2 p2 mid half TP2 VDD VSS ring_model_tap rise_slew={ring_tp2_rise_slew}
+ fall_slew={ring_tp2_fall_slew} rise_shift={ring_tp2_rise_shift} fall_shift={ring_tp2_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtn2 n2 mid half TN2 VDD VSS ring_model_tap rise_slew={ring_tn2_rise_slew}
+ fall_slew={ring_tn2_fall_slew} rise_shift={ring_tn2_rise_shift} fall_shift={ring_tn2_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtp3 p3 mid half TP3 VDD VSS ring_model_tap rise_slew={ring_tp3_rise_slew}
+ fall_slew={ring_tp3_fall_slew} rise_shift={ring_tp3_rise_shift} fall_shift={ring_tp3_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtn3 n3 mid half TN3 VDD VSS ring_model_tap rise_slew={ring_tn3_rise_slew}
+ fall_slew={ring_tn3_fall_slew} rise_shift={ring_tn3_rise_shift} fall_shift={ring_tn3_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtp4 p4 mid half TP4 VDD VSS ring_model_tap rise_slew={ring_tp4_rise_slew}
+ fall_slew={ring_tp4_fall_slew} rise_shift={ring_tp4_rise_shift} fall_shift={ring_tp4_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
xtn4 n4 mid half TN4 VDD VSS ring_model_tap rise_slew={ring_tn4_rise_slew}
+ fall_slew={ring_tn4_fall_slew} rise_shift={ring_tn4_rise_shift} fall_shift={ring_tn4_fall_shift}
+ control_width={control_width} node_cap={node_cap} rail_width={rail_width} leak_time={leak_time}
.ends ring_model
