* biome-pulse closed loop: the MDLL with its logic in Icarus, supplies, codes and loads.
* The bench adds the reference and reset sources, the parameters ndiv, band and trim,
* the initial conditions, the logic's model line (biome) and one of the two views of the MDLL.

* SUPPLIES
* Only the MDLL's own supply is measured. The bench's buffers have their own.
* The run starts at full supply with no operating point, from initial conditions that
* put the bias at its own, because the deck's has no DC solution (varactor nodes in the
* strobe delay, the behavioural divider's timers).
vvdd vdd 0 {vdd}
vvb vb 0 {vdd}

* STATIC CODES
vndiv0 ndiv0 0 {vdd*(ndiv - 2*floor(ndiv/2))}
vndiv1 ndiv1 0 {vdd*(floor(ndiv/2) - 2*floor(ndiv/4))}
vndiv2 ndiv2 0 {vdd*(floor(ndiv/4) - 2*floor(ndiv/8))}
vndiv3 ndiv3 0 {vdd*(floor(ndiv/8) - 2*floor(ndiv/16))}
vndiv4 ndiv4 0 {vdd*(floor(ndiv/16) - 2*floor(ndiv/32))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vtrim0 trim0 0 {vdd*(trim - 2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
vtrim4 trim4 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
vtrim5 trim5 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}

* REFERENCE THROUGH A KIT BUFFER
xrefbuf refsrc vb 0 ref BUFx2_ASAP7_75t_R

* LOGIC IN ICARUS
* d_cosim opens the .vvp in the folder that ngspice runs in. Equal bridge
* thresholds keep x off the clock, which Verilog would count as an edge.
aadc [ref rst_n fb vb in_win early vc_hi vc_lo] [d_ref d_rst d_fb d_locked d_win d_early d_hi d_lo] adc
acodes [band4 band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_pb4 d_pb3 d_pb2 d_pb1 d_pb0 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0] adc
.model adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [d_ref d_rst d_fb d_locked d_win d_early d_hi d_lo d_pb4 d_pb3 d_pb2 d_pb1 d_pb0 d_pt5 d_pt4 d_pt3 d_pt2 d_pt1 d_pt0]
+ [d_preset d_hold d_inj d_mode d_skip d_g1 d_g0 d_lock d_b4 d_b3 d_b2 d_b1 d_b0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ d_s3 d_s2 d_s1 d_s0] biome
adac [d_preset d_hold d_inj d_mode d_skip d_g1 d_g0 d_lock]
+ [preset_logic ring_hold_logic inj_en_logic cp_mode_logic skip_logic g1_logic g0_logic lock] dac
.model dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p
xbuf_preset preset_logic vb 0 preset BUFx2_ASAP7_75t_R
xbuf_ring_hold ring_hold_logic vb 0 ring_hold BUFx2_ASAP7_75t_R
xbuf_inj_en inj_en_logic vb 0 inj_en BUFx2_ASAP7_75t_R
xbuf_cp_mode cp_mode_logic vb 0 cp_mode BUFx2_ASAP7_75t_R
xbuf_skip skip_logic vb 0 skip BUFx2_ASAP7_75t_R
xbuf_g1 g1_logic vb 0 g1 BUFx2_ASAP7_75t_R
xbuf_g0 g0_logic vb 0 g0 BUFx2_ASAP7_75t_R

* MDLL
xdut ref ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 trim4 trim5 preset ring_hold inj_en cp_mode skip g0 g1
+ clk_p clk_n fb early in_win vc_hi vc_lo vdd 0 mdll

* LOADS
* The logic takes FB, EARLY, IN_WIN and the range flags through kit inverters.
cload_p clk_p 0 50f
cload_n clk_n 0 50f
xload_fb fb vb 0 fb_load INVx1_ASAP7_75t_R
xload_early early vb 0 early_load INVx1_ASAP7_75t_R
xload_in_win in_win vb 0 in_win_load INVx1_ASAP7_75t_R
xload_vc_hi vc_hi vb 0 vc_hi_load INVx1_ASAP7_75t_R
xload_vc_lo vc_lo vb 0 vc_lo_load INVx1_ASAP7_75t_R

* The kit's BSIM-CMG has no voltage limiting, so a fast dynamic node can run
* away in Newton. Trapezoidal integration at a 2 ps limit reached the end most often.
.options method=trap abstol=1e-10
