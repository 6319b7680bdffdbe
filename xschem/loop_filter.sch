v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {res.sym} 0 0 0 0 {name=R1 value=\{12.55k*res_scale\}}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=zero}
T {crossover 7.85 MHz at tt} 30 40 0 0 0.2 0.2 {}
C {cap.sym} 260 0 0 0 {name=C1 value=\{9p*cap_scale\}}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=zero}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=vss}
T {zero near fc/5.5} 290 40 0 0 0.2 0.2 {}
C {cap.sym} 520 0 0 0 {name=C2 value=\{0.3p*cap_scale\}}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=vss}
T {C1/C2 = 30 for margin} 550 40 0 0 0.2 0.2 {}
C {cap.sym} 0 440 0 0 {name=CW1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 410 0 0 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 0 470 0 0 {name=l8 lab=vss}
C {cap.sym} 100 440 0 0 {name=CW2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 410 0 0 {name=l9 lab=zero}
C {devices/lab_pin.sym} 100 470 0 0 {name=l10 lab=vss}
T {wire loads} 0 360 0 0 0.3 0.3 {}
