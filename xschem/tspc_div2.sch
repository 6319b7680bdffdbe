v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=qb}
C {pfet.sym} 0 0 0 0 {name=MFa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=F_a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1 p latch, 2 fins} 90 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=MFb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=F_x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=F_a}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {stage 1 clock, 2 fins} 90 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=MFc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=F_x}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=toggle}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {stage 1 pull-down, 2 fins} 90 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=MFd model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=F_y}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {stage 2 precharge, 2 fins} 90 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=MFe model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=F_y}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=F_x}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=F_b}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {3 fins, evaluates ahead of stage 3} 90 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=MFf model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=F_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=clk}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {3 fins, evaluates ahead of stage 3} 90 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=MFg model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l25 lab=toggle}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=F_y}
C {devices/lab_pin.sym} 20 990 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vdd}
T {stage 3 pull-up, 2 fins} 90 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=MFh model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l29 lab=toggle}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l31 lab=F_c}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vss}
T {stage 3 clock, 2 fins} 90 1110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=MFi model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 lab=F_c}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 lab=F_y}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l36 lab=vss}
T {stage 3 pull-down, 2 fins} 490 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=M1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 380 160 0 0 {name=l38 lab=toggle}
C {devices/lab_pin.sym} 420 190 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l40 lab=vdd}
T {2 fins, light load on toggle} 490 150 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=M1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 290 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 380 320 0 0 {name=l42 lab=toggle}
C {devices/lab_pin.sym} 420 350 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l44 lab=vss}
T {2 fins, light load on toggle} 490 310 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=M2p model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 420 450 0 0 {name=l45 lab=q}
C {devices/lab_pin.sym} 380 480 0 0 {name=l46 lab=qb}
C {devices/lab_pin.sym} 420 510 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l48 lab=vdd}
T {5 fins, drives div678 clocks} 490 470 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=M2n model=nmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 420 610 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 380 640 0 0 {name=l50 lab=qb}
C {devices/lab_pin.sym} 420 670 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l52 lab=vss}
T {5 fins, drives div678 clocks} 490 630 0 0 0.2 0.2 {}
C {cap.sym} 400 800 0 0 {name=Cw_F_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 770 0 0 {name=l53 lab=F_a}
C {devices/lab_pin.sym} 400 830 0 0 {name=l54 lab=vss}
C {cap.sym} 400 960 0 0 {name=Cw_toggle value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 930 0 0 {name=l55 lab=toggle}
C {devices/lab_pin.sym} 400 990 0 0 {name=l56 lab=vss}
C {cap.sym} 400 1120 0 0 {name=Cw_F_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 1090 0 0 {name=l57 lab=F_x}
C {devices/lab_pin.sym} 400 1150 0 0 {name=l58 lab=vss}
C {cap.sym} 800 0 0 0 {name=Cw_clk value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l59 lab=clk}
C {devices/lab_pin.sym} 800 30 0 0 {name=l60 lab=vss}
C {cap.sym} 800 160 0 0 {name=Cw_F_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 130 0 0 {name=l61 lab=F_y}
C {devices/lab_pin.sym} 800 190 0 0 {name=l62 lab=vss}
C {cap.sym} 800 320 0 0 {name=Cw_F_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 290 0 0 {name=l63 lab=F_b}
C {devices/lab_pin.sym} 800 350 0 0 {name=l64 lab=vss}
C {cap.sym} 800 480 0 0 {name=Cw_F_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 450 0 0 {name=l65 lab=F_c}
C {devices/lab_pin.sym} 800 510 0 0 {name=l66 lab=vss}
C {cap.sym} 800 640 0 0 {name=Cw_qb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 610 0 0 {name=l67 lab=qb}
C {devices/lab_pin.sym} 800 670 0 0 {name=l68 lab=vss}
C {cap.sym} 800 800 0 0 {name=Cw_q value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 770 0 0 {name=l69 lab=q}
C {devices/lab_pin.sym} 800 830 0 0 {name=l70 lab=vss}
