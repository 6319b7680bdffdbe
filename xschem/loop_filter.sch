v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter: R in series with C1, C2 across} -160 -230 0 0 0.4 0.4 {}
T {R small for its noise, Icp 4x to match} -150 -100 0 0 0.2 0.2 {}
T {zero near fc/3.5 for a short settling tail} -150 20 0 0 0.2 0.2 {}
T {C1/C2 = 100 for phase margin} 230 20 0 0 0.2 0.2 {}
N -160 -150 0 -150 {lab=vctrl}
N 0 -150 200 -150 {lab=vctrl}
N 0 -150 0 -120 {lab=vctrl}
N 200 -150 200 -30 {lab=vctrl}
N 0 -60 0 0 {lab=zero}
N 0 60 0 120 {lab=vss}
N 0 120 200 120 {lab=vss}
N 200 30 200 120 {lab=vss}
N -160 120 0 120 {lab=vss}
C {devices/iopin.sym} -160 -150 0 1 {name=p1 lab=vctrl}
C {devices/iopin.sym} -160 120 0 1 {name=p2 lab=vss}
C {res.sym} 0 -90 0 0 {name=R1 value=\{2.95k*res_scale\}}
C {cap.sym} 0 30 0 0 {name=C1 value=\{24p*cap_scale\}}
C {cap.sym} 200 0 0 0 {name=C2 value=\{0.24p*cap_scale\}}
C {devices/lab_wire.sym} 0 -30 0 0 {name=l1 lab=zero}
C {devices/code_shown.sym} -160 200 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
CW1 vctrl vss \{0.15f*wire_scale\}
CW2 zero vss \{0.15f*wire_scale\}
"}
