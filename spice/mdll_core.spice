* biome-pulse MDLL around its ring and divider: window, detectors, pump, filter, bias, output

.subckt mdll_core REF SEL TC TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 VCTRL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PRESET INJ_EN CP_MODE SKIP G0 G1
+ CLK_P CLK_N FB EARLY IN_WIN VC_HI VC_LO VDD VSS

* WINDOW
xwin TC TN1 TP2 TN2 REF INJ_EN SKIP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DONE SEL IN_WIN STB PB VDD VSS window_gen

* DETECTORS
xpfd REF FB UP UPB DN DNB VDD VSS pfd
xsamp STB TP4 TN4 EARLY DONE VDD VSS sampler

* PUMP, FILTER, BIAS
xcp UP UPB DN DNB EARLY PB CP_MODE G0 G1 PRESET IBN VMID VTH_HI VTH_LO VCTRL VC1 VC_HI VC_LO VDD VSS charge_pump
xlf VCTRL VC1 VSS loop_filter
xbias IBN VMID VTH_HI VTH_LO VDD VSS bias

* OUTPUT
xbuf TP2 TN2 CLK_P CLK_N VDD VSS out_buffer

* WIRE LOAD OF THE NETS BETWEEN BLOCKS
cw_sel SEL VSS {cwire}
cw_tc TC VSS {cwire}
cw_stb STB VSS {cwire}
cw_pb PB VSS {cwire}
cw_done DONE VSS {cwire}
cw_up UP VSS {cwire}
cw_upb UPB VSS {cwire}
cw_dn DN VSS {cwire}
cw_dnb DNB VSS {cwire}
cw_ibn IBN VSS {cwire}
cw_vmid VMID VSS {cwire}
cw_vth_hi VTH_HI VSS {cwire}
cw_vth_lo VTH_LO VSS {cwire}
cw_vctrl VCTRL VSS {cwire}
cw_vc1 VC1 VSS {cwire}
cw_tp1 TP1 VSS {cwire}
cw_tn1 TN1 VSS {cwire}
cw_tp2 TP2 VSS {cwire}
cw_tn2 TN2 VSS {cwire}
cw_tp3 TP3 VSS {cwire}
cw_tn3 TN3 VSS {cwire}
cw_tp4 TP4 VSS {cwire}
cw_tn4 TN4 VSS {cwire}
.ends mdll_core
