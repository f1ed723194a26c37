v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=IBN}
C {opin.sym} 150 -200 0 0 {name=p2 lab=VMID}
C {opin.sym} 300 -200 0 0 {name=p3 lab=VTH_HI}
C {opin.sym} 450 -200 0 0 {name=p4 lab=VTH_LO}
C {iopin.sym} 600 -200 0 0 {name=p5 lab=VDD}
C {iopin.sym} 750 -200 0 0 {name=p6 lab=VSS}
C {nfet.sym} 0 400 0 0 {name=M1 model=nmos_lvt l=80n nfin=4}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=ref_n}
C {lab_pin.sym} 20 430 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ref_n}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=VSS}
T {diode, 4x lmin for matching} 60 440 0 0 0.2 0.2 {}
C {nfet.sym} 300 400 0 0 {name=M2 model=nmos_lvt l=80n nfin=32}
C {lab_pin.sym} 320 370 0 1 {name=l5 lab=ref_p}
C {lab_pin.sym} 320 430 0 1 {name=l6 lab=ref_s}
C {lab_pin.sym} 280 400 0 0 {name=l7 lab=ref_n}
C {lab_pin.sym} 320 400 0 1 {name=l8 lab=VSS}
T {8x M1 sets delta Vgs} 360 440 0 0 0.2 0.2 {}
C {res.sym} 600 400 0 0 {name=R1 value="\{16.5k*rscale\}"}
C {lab_pin.sym} 600 370 0 1 {name=l9 lab=ref_s}
C {lab_pin.sym} 600 430 0 1 {name=l10 lab=VSS}
T {current is delta Vgs over R} 660 440 0 0 0.2 0.2 {}
C {pfet.sym} 900 400 0 0 {name=M3 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 920 370 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 920 430 0 1 {name=l12 lab=ref_p}
C {lab_pin.sym} 880 400 0 0 {name=l13 lab=ref_p}
C {lab_pin.sym} 920 400 0 1 {name=l14 lab=VDD}
T {mirror, 4x lmin} 960 440 0 0 0.2 0.2 {}
C {pfet.sym} 1200 400 0 0 {name=M4 model=pmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1220 370 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l16 lab=ref_n}
C {lab_pin.sym} 1180 400 0 0 {name=l17 lab=ref_p}
C {lab_pin.sym} 1220 400 0 1 {name=l18 lab=VDD}
T {mirror, 4x lmin} 1260 440 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=M5 model=nmos_lvt l=80n nfin=4}
C {lab_pin.sym} 1520 370 0 1 {name=l19 lab=IBN}
C {lab_pin.sym} 1520 430 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1480 400 0 0 {name=l21 lab=ref_n}
C {lab_pin.sym} 1520 400 0 1 {name=l22 lab=VSS}
T {5 uA to the pump} 1560 440 0 0 0.2 0.2 {}
C {cap.sym} 1800 400 0 0 {name=C1 value="\{0.2p*cscale\}"}
C {lab_pin.sym} 1800 370 0 1 {name=l23 lab=ref_p}
C {lab_pin.sym} 1800 430 0 1 {name=l24 lab=VDD}
T {steadies the reference loop} 1860 440 0 0 0.2 0.2 {}
C {pfet.sym} 2100 400 0 0 {name=M6 model=pmos_rvt l=200n nfin=1}
C {lab_pin.sym} 2120 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 2120 430 0 1 {name=l26 lab=start}
C {lab_pin.sym} 2080 400 0 0 {name=l27 lab=ref_n}
C {lab_pin.sym} 2120 400 0 1 {name=l28 lab=VDD}
T {weak, 10x lmin} 2160 440 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=M7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 1 {name=l29 lab=start}
C {lab_pin.sym} 20 690 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} -20 660 0 0 {name=l31 lab=ref_n}
C {lab_pin.sym} 20 660 0 1 {name=l32 lab=VSS}
T {turns start-up off} 60 700 0 0 0.2 0.2 {}
C {nfet.sym} 300 660 0 0 {name=M8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 320 630 0 1 {name=l33 lab=ref_p}
C {lab_pin.sym} 320 690 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 280 660 0 0 {name=l35 lab=start}
C {lab_pin.sym} 320 660 0 1 {name=l36 lab=VSS}
T {kicks the mirror on} 360 700 0 0 0.2 0.2 {}
C {res.sym} 600 660 0 0 {name=R2 value="\{2.75k*rscale\}"}
C {lab_pin.sym} 600 630 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 600 690 0 1 {name=l38 lab=VTH_HI}
T {0.48 V at 0.7 V} 660 700 0 0 0.2 0.2 {}
C {res.sym} 900 660 0 0 {name=R3 value="\{1.9375k*rscale\}"}
C {lab_pin.sym} 900 630 0 1 {name=l39 lab=VTH_HI}
C {lab_pin.sym} 900 690 0 1 {name=l40 lab=VMID}
T {0.325 V at 0.7 V} 960 700 0 0 0.2 0.2 {}
C {res.sym} 1200 660 0 0 {name=R4 value="\{1.9375k*rscale\}"}
C {lab_pin.sym} 1200 630 0 1 {name=l41 lab=VMID}
C {lab_pin.sym} 1200 690 0 1 {name=l42 lab=VTH_LO}
T {0.17 V at 0.7 V} 1260 700 0 0 0.2 0.2 {}
C {res.sym} 1500 660 0 0 {name=R5 value="\{2.125k*rscale\}"}
C {lab_pin.sym} 1500 630 0 1 {name=l43 lab=VTH_LO}
C {lab_pin.sym} 1500 690 0 1 {name=l44 lab=VSS}
T {80 uA, preset settles fast} 1560 700 0 0 0.2 0.2 {}
C {cap.sym} 1800 660 0 0 {name=Cw1 value="\{cwire\}"}
C {lab_pin.sym} 1800 630 0 1 {name=l45 lab=IBN}
C {lab_pin.sym} 1800 690 0 1 {name=l46 lab=VSS}
C {cap.sym} 2100 660 0 0 {name=Cw2 value="\{cwire\}"}
C {lab_pin.sym} 2100 630 0 1 {name=l47 lab=VMID}
C {lab_pin.sym} 2100 690 0 1 {name=l48 lab=VSS}
C {cap.sym} 0 920 0 0 {name=Cw3 value="\{cwire\}"}
C {lab_pin.sym} 0 890 0 1 {name=l49 lab=VTH_HI}
C {lab_pin.sym} 0 950 0 1 {name=l50 lab=VSS}
C {cap.sym} 300 920 0 0 {name=Cw4 value="\{cwire\}"}
C {lab_pin.sym} 300 890 0 1 {name=l51 lab=VTH_LO}
C {lab_pin.sym} 300 950 0 1 {name=l52 lab=VSS}
C {cap.sym} 600 920 0 0 {name=Cw5 value="\{cwire\}"}
C {lab_pin.sym} 600 890 0 1 {name=l53 lab=ref_n}
C {lab_pin.sym} 600 950 0 1 {name=l54 lab=VSS}
C {cap.sym} 900 920 0 0 {name=Cw6 value="\{cwire\}"}
C {lab_pin.sym} 900 890 0 1 {name=l55 lab=ref_p}
C {lab_pin.sym} 900 950 0 1 {name=l56 lab=VSS}
C {cap.sym} 1200 920 0 0 {name=Cw7 value="\{cwire\}"}
C {lab_pin.sym} 1200 890 0 1 {name=l57 lab=ref_s}
C {lab_pin.sym} 1200 950 0 1 {name=l58 lab=VSS}
C {cap.sym} 1500 920 0 0 {name=Cw8 value="\{cwire\}"}
C {lab_pin.sym} 1500 890 0 1 {name=l59 lab=start}
C {lab_pin.sym} 1500 950 0 1 {name=l60 lab=VSS}
