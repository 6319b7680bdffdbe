v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: TSPC flop divide-by-2, toggle fed back to its input} -200 -400 0 0 0.4 0.4 {}
T {stage 1: p latch, clock, pull-down} -60 -280 0 0 0.2 0.2 {}
T {2 fins each} -60 -260 0 0 0.2 0.2 {}
T {stage 2: precharge, 2 fins} 200 -280 0 0 0.2 0.2 {}
T {evaluate pair 3 fins, ahead of stage 3} 200 -260 0 0 0.2 0.2 {}
T {stage 3: pull-up, clock, pull-down} 460 -280 0 0 0.2 0.2 {}
T {2 fins each} 460 -260 0 0 0.2 0.2 {}
T {2 fins, light load on toggle} 740 -150 0 0 0.2 0.2 {}
T {5 fins, drives div678 clocks} 1020 -150 0 0 0.2 0.2 {}
N -100 -200 680 -200 {lab=toggle}
N -100 -200 -100 -120 {lab=toggle}
N -100 -120 -20 -120 {lab=toggle}
N -100 -120 -100 120 {lab=toggle}
N -100 120 -20 120 {lab=toggle}
N 20 -90 20 -60 {lab=F_a}
N 20 -60 20 -30 {lab=F_a}
N 20 30 20 60 {lab=F_x}
N 20 60 20 90 {lab=F_x}
N 20 60 180 60 {lab=F_x}
N 180 0 180 60 {lab=F_x}
N 180 0 240 0 {lab=F_x}
N 280 -90 280 -60 {lab=F_y}
N 280 -60 280 -30 {lab=F_y}
N 280 30 280 60 {lab=F_b}
N 280 60 280 90 {lab=F_b}
N 280 -60 440 -60 {lab=F_y}
N 440 -120 440 -60 {lab=F_y}
N 440 -60 440 120 {lab=F_y}
N 440 -120 500 -120 {lab=F_y}
N 440 120 500 120 {lab=F_y}
N 540 -90 540 -60 {lab=toggle}
N 540 -60 540 -30 {lab=toggle}
N 540 30 540 60 {lab=F_c}
N 540 60 540 90 {lab=F_c}
N 540 -60 680 -60 {lab=toggle}
N 680 -200 680 -60 {lab=toggle}
N 680 -60 780 -60 {lab=toggle}
N 780 -60 780 60 {lab=toggle}
N 820 -30 820 0 {lab=qb}
N 820 0 820 30 {lab=qb}
N 820 0 960 0 {lab=qb}
N 960 0 1040 0 {lab=qb}
N 1040 -60 1040 0 {lab=qb}
N 1040 0 1040 60 {lab=qb}
N 960 0 960 200 {lab=qb}
N 960 200 1220 200 {lab=qb}
N 1080 -30 1080 0 {lab=q}
N 1080 0 1080 30 {lab=q}
N 1080 0 1220 0 {lab=q}
C {devices/iopin.sym} -200 -320 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -290 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -260 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 1220 0 0 0 {name=p4 lab=q}
C {devices/opin.sym} 1220 200 0 0 {name=p5 lab=qb}
C {pfet.sym} 0 -120 2 1 {name=MFa model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 0 0 2 1 {name=MFb model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 120 0 0 {name=MFc model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 260 -120 2 1 {name=MFd model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 260 0 0 0 {name=MFe model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 260 120 0 0 {name=MFf model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 520 -120 2 1 {name=MFg model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 520 0 0 0 {name=MFh model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 520 120 0 0 {name=MFi model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 800 -60 2 1 {name=M1p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 800 60 0 0 {name=M1n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1060 -60 2 1 {name=M2p model=pmos_lvt l=20n nfin=5}
C {nfet.sym} 1060 60 0 0 {name=M2n model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 20 0 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 120 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 150 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l7 lab=clk}
C {devices/lab_pin.sym} 280 -150 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 280 -120 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 240 120 0 0 {name=l11 lab=clk}
C {devices/lab_pin.sym} 280 120 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 280 150 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 540 -150 2 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 540 -120 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 500 0 0 0 {name=l16 lab=clk}
C {devices/lab_pin.sym} 540 0 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 540 120 2 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 540 150 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -90 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 820 -60 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 820 60 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 820 90 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1080 -90 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1080 -60 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1080 60 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1080 90 2 0 {name=l27 lab=vss}
C {devices/lab_wire.sym} 300 -200 0 0 {name=l28 lab=toggle}
C {devices/lab_wire.sym} 100 60 0 0 {name=l29 lab=F_x}
C {devices/lab_wire.sym} 360 -60 0 0 {name=l30 lab=F_y}
C {devices/lab_wire.sym} 900 0 0 0 {name=l31 lab=qb}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l32 lab=F_a}
C {devices/lab_pin.sym} 280 60 2 0 {name=l33 lab=F_b}
C {devices/lab_pin.sym} 540 60 2 0 {name=l34 lab=F_c}
C {devices/code_shown.sym} -200 260 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_clk clk vss \{0.15f*wire_scale\}
Cw_toggle toggle vss \{0.15f*wire_scale\}
Cw_F_a F_a vss \{0.15f*wire_scale\}
Cw_F_x F_x vss \{0.15f*wire_scale\}
Cw_F_y F_y vss \{0.15f*wire_scale\}
Cw_F_b F_b vss \{0.15f*wire_scale\}
Cw_F_c F_c vss \{0.15f*wire_scale\}
Cw_qb qb vss \{0.15f*wire_scale\}
Cw_q q vss \{0.15f*wire_scale\}
"}
