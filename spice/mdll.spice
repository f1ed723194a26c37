* biome-pulse MDLL, every block as transistors

.subckt mdll REF NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 BAND0 BAND1 BAND2 BAND3 BAND4
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PRESET RING_HOLD INJ_EN CP_MODE SKIP G0 G1
+ CLK_P CLK_N FB EARLY IN_WIN VC_HI VC_LO VDD VSS

xring REF SEL RING_HOLD TC VCTRL BAND0 BAND1 BAND2 BAND3 BAND4
+ TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 VDD VSS ring
xdiv TN3 NDIV0 NDIV1 NDIV2 NDIV3 NDIV4 FB TC VDD VSS divider
xcore REF SEL TC TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 VCTRL
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 PRESET INJ_EN CP_MODE SKIP G0 G1
+ CLK_P CLK_N FB EARLY IN_WIN VC_HI VC_LO VDD VSS mdll_core
.ends mdll
