* biome-pulse ring: inject stage and three ring stages

.subckt ring REF SEL HOLD TC VCTRL B0 B1 B2 B3 B4 TP1 TN1 TP2 TN2 TP3 TN3 TP4 TN4 VDD VSS
* feedback crossed at stage 1 (n4 -> INP1, p4 -> INN1)
x1 n4 p4 REF SEL HOLD TC p1 n1 TP1 TN1 VCTRL B0 B1 B2 B3 B4 VDD VSS inject_stage
x2 p1 n1 p2 n2 TP2 TN2 VCTRL B0 B1 B2 B3 B4 VDD VSS ring_stage
x3 p2 n2 p3 n3 TP3 TN3 VCTRL B0 B1 B2 B3 B4 VDD VSS ring_stage
x4 p3 n3 p4 n4 TP4 TN4 VCTRL B0 B1 B2 B3 B4 VDD VSS ring_stage
.ends ring
