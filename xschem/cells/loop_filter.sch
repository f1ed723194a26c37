v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VCTRL}
C {iopin.sym} 150 -200 0 0 {name=p2 lab=VC1}
C {iopin.sym} 300 -200 0 0 {name=p3 lab=VSS}
C {res.sym} 0 400 0 0 {name=R1 value="\{4.6k*rscale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} 0 430 0 1 {name=l2 lab=VC1}
T {damping 0.9 at KVCO 5 GHz/V} 60 440 0 0 0.2 0.2 {}
C {cap.sym} 300 400 0 0 {name=C1 value="\{25p*cscale\}"}
C {lab_pin.sym} 300 370 0 1 {name=l3 lab=VC1}
C {lab_pin.sym} 300 430 0 1 {name=l4 lab=VSS}
T {5 MHz loop, 0.8 ps a tracking step} 360 440 0 0 0.2 0.2 {}
C {cap.sym} 600 400 0 0 {name=C2 value="\{1.5p*cscale\}"}
C {lab_pin.sym} 600 370 0 1 {name=l5 lab=VCTRL}
C {lab_pin.sym} 600 430 0 1 {name=l6 lab=VSS}
T {ripple pole at 5x the bandwidth} 660 440 0 0 0.2 0.2 {}
