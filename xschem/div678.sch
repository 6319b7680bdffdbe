v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=ndiv0}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=ndiv1}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=fb}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=slip}
T {Johnson counter of TSPC flops. D2 = Q1 and (Q0 or Q2) makes it self-correcting.} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Map model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=sel_a}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=ndiv1}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {1 fin, static mode decode} 90 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Man model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 290 0 0 {name=l5 lab=sel_a}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=ndiv1}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {1 fin, static mode decode} 90 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Mbp1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l9 lab=nor_m}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=ndiv0}
C {devices/lab_pin.sym} 20 510 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12 lab=vdd}
T {1 fin, static mode decode} 90 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Mbp2 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 610 0 0 {name=l13 lab=nsel_b}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=ndiv1}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=nor_m}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16 lab=vdd}
T {1 fin, static mode decode} 90 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Mbn1 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=nsel_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=ndiv0}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
T {1 fin, static mode decode} 90 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Mbn2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 930 0 0 {name=l21 lab=nsel_b}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=ndiv1}
C {devices/lab_pin.sym} 20 990 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24 lab=vss}
T {1 fin, static mode decode} 90 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Mbp model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l25 lab=sel_b}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l26 lab=nsel_b}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28 lab=vdd}
T {1 fin, static mode decode} 90 1110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=Mbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l29 lab=sel_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=nsel_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=vss}
T {1 fin, static mode decode} 490 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=M0p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 lab=m0p}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 lab=q2}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 lab=vdd}
T {AOI22 feedback, 2 fins} 490 150 0 0 0.2 0.2 {}
C {pfet.sym} 400 320 0 0 {name=M0p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 290 0 0 {name=l37 lab=m0p}
C {devices/lab_pin.sym} 380 320 0 0 {name=l38 lab=sel_a}
C {devices/lab_pin.sym} 420 350 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 320 0 0 {name=l40 lab=vdd}
T {AOI22 feedback, 2 fins} 490 310 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=M0p3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l41 lab=d0}
C {devices/lab_pin.sym} 380 480 0 0 {name=l42 lab=q3}
C {devices/lab_pin.sym} 420 510 0 0 {name=l43 lab=m0p}
C {devices/lab_pin.sym} 420 480 0 0 {name=l44 lab=vdd}
T {AOI22 feedback, 2 fins} 490 470 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=M0p4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 610 0 0 {name=l45 lab=d0}
C {devices/lab_pin.sym} 380 640 0 0 {name=l46 lab=sel_b}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 lab=m0p}
C {devices/lab_pin.sym} 420 640 0 0 {name=l48 lab=vdd}
T {AOI22 feedback, 2 fins} 490 630 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=M0n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=d0}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=q2}
C {devices/lab_pin.sym} 420 830 0 0 {name=l51 lab=m0a}
C {devices/lab_pin.sym} 420 800 0 0 {name=l52 lab=vss}
T {AOI22 feedback, 2 fins} 490 790 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=M0n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l53 lab=m0a}
C {devices/lab_pin.sym} 380 960 0 0 {name=l54 lab=sel_a}
C {devices/lab_pin.sym} 420 990 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l56 lab=vss}
T {AOI22 feedback, 2 fins} 490 950 0 0 0.2 0.2 {}
C {nfet.sym} 400 1120 0 0 {name=M0n3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l57 lab=d0}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l58 lab=q3}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l59 lab=m0b}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l60 lab=vss}
T {AOI22 feedback, 2 fins} 490 1110 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=M0n4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l61 lab=m0b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l62 lab=sel_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 lab=vss}
T {AOI22 feedback, 2 fins} 890 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=M2p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 130 0 0 {name=l65 lab=m2p}
C {devices/lab_pin.sym} 780 160 0 0 {name=l66 lab=nq1}
C {devices/lab_pin.sym} 820 190 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l68 lab=vdd}
T {AOI21 correction, 2 fins} 890 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=M2p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 290 0 0 {name=l69 lab=d2}
C {devices/lab_pin.sym} 780 320 0 0 {name=l70 lab=nq0}
C {devices/lab_pin.sym} 820 350 0 0 {name=l71 lab=m2p}
C {devices/lab_pin.sym} 820 320 0 0 {name=l72 lab=vdd}
T {AOI21 correction, 2 fins} 890 310 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=M2p3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 450 0 0 {name=l73 lab=d2}
C {devices/lab_pin.sym} 780 480 0 0 {name=l74 lab=nq2}
C {devices/lab_pin.sym} 820 510 0 0 {name=l75 lab=m2p}
C {devices/lab_pin.sym} 820 480 0 0 {name=l76 lab=vdd}
T {AOI21 correction, 2 fins} 890 470 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=M2n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 610 0 0 {name=l77 lab=d2}
C {devices/lab_pin.sym} 780 640 0 0 {name=l78 lab=nq1}
C {devices/lab_pin.sym} 820 670 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l80 lab=vss}
T {AOI21 correction, 2 fins} 890 630 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=M2n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 770 0 0 {name=l81 lab=d2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=nq0}
C {devices/lab_pin.sym} 820 830 0 0 {name=l83 lab=m2n}
C {devices/lab_pin.sym} 820 800 0 0 {name=l84 lab=vss}
T {AOI21 correction, 2 fins} 890 790 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=M2n3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l85 lab=m2n}
C {devices/lab_pin.sym} 780 960 0 0 {name=l86 lab=nq2}
C {devices/lab_pin.sym} 820 990 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l88 lab=vss}
T {AOI21 correction, 2 fins} 890 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=MF0a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l89 lab=F0_a}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l90 lab=d0}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l92 lab=vdd}
T {stage 1 p latch, 2 fins} 890 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=MF0b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l93 lab=F0_x}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 lab=F0_a}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 lab=vdd}
T {stage 1 clock, 2 fins} 1290 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=MF0c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l97 lab=F0_x}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l98 lab=d0}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l100 lab=vss}
T {stage 1 pull-down, 2 fins} 1290 150 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=MF0d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l101 lab=F0_y}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l104 lab=vdd}
T {stage 2 precharge, 2 fins} 1290 310 0 0 0.2 0.2 {}
C {nfet.sym} 1200 480 0 0 {name=MF0e model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l105 lab=F0_y}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l106 lab=F0_x}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l107 lab=F0_b}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l108 lab=vss}
T {3 fins, evaluates ahead of stage 3} 1290 470 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=MF0f model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l109 lab=F0_b}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l110 lab=clk}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l112 lab=vss}
T {3 fins, evaluates ahead of stage 3} 1290 630 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=MF0g model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=nq0}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=F0_y}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=vdd}
T {stage 3 pull-up, 2 fins} 1290 790 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=MF0h model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l117 lab=nq0}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l118 lab=clk}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l119 lab=F0_c}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l120 lab=vss}
T {stage 3 clock, 2 fins} 1290 950 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1120 0 0 {name=MF0i model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l121 lab=F0_c}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l122 lab=F0_y}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l124 lab=vss}
T {stage 3 pull-down, 2 fins} 1290 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=MF1a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l125 lab=F1_a}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l126 lab=q0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l128 lab=vdd}
T {stage 1 p latch, 2 fins} 1690 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=MF1b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l129 lab=F1_x}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l130 lab=clk}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l131 lab=F1_a}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l132 lab=vdd}
T {stage 1 clock, 2 fins} 1690 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=MF1c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l133 lab=F1_x}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l134 lab=q0}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l136 lab=vss}
T {stage 1 pull-down, 2 fins} 1690 310 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=MF1d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l137 lab=F1_y}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l138 lab=clk}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l140 lab=vdd}
T {stage 2 precharge, 2 fins} 1690 470 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=MF1e model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l141 lab=F1_y}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l142 lab=F1_x}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l143 lab=F1_b}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l144 lab=vss}
T {3 fins, evaluates ahead of stage 3} 1690 630 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=MF1f model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l145 lab=F1_b}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l146 lab=clk}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l148 lab=vss}
T {3 fins, evaluates ahead of stage 3} 1690 790 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=MF1g model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l149 lab=nq1}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l150 lab=F1_y}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l152 lab=vdd}
T {stage 3 pull-up, 2 fins} 1690 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1120 0 0 {name=MF1h model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 1090 0 0 {name=l153 lab=nq1}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l154 lab=clk}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l155 lab=F1_c}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l156 lab=vss}
T {stage 3 clock, 2 fins} 1690 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=MF1i model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l157 lab=F1_c}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l158 lab=F1_y}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l160 lab=vss}
T {stage 3 pull-down, 2 fins} 2090 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2000 160 0 0 {name=MF2a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l161 lab=F2_a}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l162 lab=d2}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l164 lab=vdd}
T {stage 1 p latch, 2 fins} 2090 150 0 0 0.2 0.2 {}
C {pfet.sym} 2000 320 0 0 {name=MF2b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l165 lab=F2_x}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l166 lab=clk}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l167 lab=F2_a}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l168 lab=vdd}
T {stage 1 clock, 2 fins} 2090 310 0 0 0.2 0.2 {}
C {nfet.sym} 2000 480 0 0 {name=MF2c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l169 lab=F2_x}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l170 lab=d2}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l172 lab=vss}
T {stage 1 pull-down, 2 fins} 2090 470 0 0 0.2 0.2 {}
C {pfet.sym} 2000 640 0 0 {name=MF2d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l173 lab=F2_y}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l174 lab=clk}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l176 lab=vdd}
T {stage 2 precharge, 2 fins} 2090 630 0 0 0.2 0.2 {}
C {nfet.sym} 2000 800 0 0 {name=MF2e model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l177 lab=F2_y}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l178 lab=F2_x}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l179 lab=F2_b}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l180 lab=vss}
T {3 fins, evaluates ahead of stage 3} 2090 790 0 0 0.2 0.2 {}
C {nfet.sym} 2000 960 0 0 {name=MF2f model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l181 lab=F2_b}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l182 lab=clk}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l184 lab=vss}
T {3 fins, evaluates ahead of stage 3} 2090 950 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1120 0 0 {name=MF2g model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l185 lab=nq2}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l186 lab=F2_y}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l188 lab=vdd}
T {stage 3 pull-up, 2 fins} 2090 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=MF2h model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l189 lab=nq2}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l190 lab=clk}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l191 lab=F2_c}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l192 lab=vss}
T {stage 3 clock, 2 fins} 2490 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 160 0 0 {name=MF2i model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l193 lab=F2_c}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l194 lab=F2_y}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l196 lab=vss}
T {stage 3 pull-down, 2 fins} 2490 150 0 0 0.2 0.2 {}
C {pfet.sym} 2400 320 0 0 {name=MF3a model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 290 0 0 {name=l197 lab=F3_a}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l198 lab=q2}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l200 lab=vdd}
T {stage 1 p latch, 2 fins} 2490 310 0 0 0.2 0.2 {}
C {pfet.sym} 2400 480 0 0 {name=MF3b model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l201 lab=F3_x}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l202 lab=clk}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l203 lab=F3_a}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l204 lab=vdd}
T {stage 1 clock, 2 fins} 2490 470 0 0 0.2 0.2 {}
C {nfet.sym} 2400 640 0 0 {name=MF3c model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l205 lab=F3_x}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l206 lab=q2}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l208 lab=vss}
T {stage 1 pull-down, 2 fins} 2490 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 800 0 0 {name=MF3d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l209 lab=F3_y}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l210 lab=clk}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l212 lab=vdd}
T {stage 2 precharge, 2 fins} 2490 790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 960 0 0 {name=MF3e model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l213 lab=F3_y}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l214 lab=F3_x}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l215 lab=F3_b}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l216 lab=vss}
T {3 fins, evaluates ahead of stage 3} 2490 950 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1120 0 0 {name=MF3f model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l217 lab=F3_b}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l218 lab=clk}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l220 lab=vss}
T {3 fins, evaluates ahead of stage 3} 2490 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2800 0 0 0 {name=MF3g model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l221 lab=nq3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l222 lab=F3_y}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l224 lab=vdd}
T {stage 3 pull-up, 2 fins} 2890 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2800 160 0 0 {name=MF3h model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l225 lab=nq3}
C {devices/lab_pin.sym} 2780 160 0 0 {name=l226 lab=clk}
C {devices/lab_pin.sym} 2820 190 0 0 {name=l227 lab=F3_c}
C {devices/lab_pin.sym} 2820 160 0 0 {name=l228 lab=vss}
T {stage 3 clock, 2 fins} 2890 150 0 0 0.2 0.2 {}
C {nfet.sym} 2800 320 0 0 {name=MF3i model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l229 lab=F3_c}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l230 lab=F3_y}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l232 lab=vss}
T {stage 3 pull-down, 2 fins} 2890 310 0 0 0.2 0.2 {}
C {pfet.sym} 2800 480 0 0 {name=Mq0p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l233 lab=q0}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l234 lab=nq0}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l236 lab=vdd}
T {static counter state, 2 fins} 2890 470 0 0 0.2 0.2 {}
C {nfet.sym} 2800 640 0 0 {name=Mq0n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l237 lab=q0}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l238 lab=nq0}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l240 lab=vss}
T {static counter state, 2 fins} 2890 630 0 0 0.2 0.2 {}
C {pfet.sym} 2800 800 0 0 {name=Mq1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l241 lab=q1}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l242 lab=nq1}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l244 lab=vdd}
T {static counter state, 2 fins} 2890 790 0 0 0.2 0.2 {}
C {nfet.sym} 2800 960 0 0 {name=Mq1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l245 lab=q1}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l246 lab=nq1}
C {devices/lab_pin.sym} 2820 990 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l248 lab=vss}
T {static counter state, 2 fins} 2890 950 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1120 0 0 {name=Mq2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 1090 0 0 {name=l249 lab=q2}
C {devices/lab_pin.sym} 2780 1120 0 0 {name=l250 lab=nq2}
C {devices/lab_pin.sym} 2820 1150 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 2820 1120 0 0 {name=l252 lab=vdd}
T {static counter state, 2 fins} 2890 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=Mq2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l253 lab=q2}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l254 lab=nq2}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l256 lab=vss}
T {static counter state, 2 fins} 3290 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3200 160 0 0 {name=Mq3p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l257 lab=q3}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l258 lab=nq3}
C {devices/lab_pin.sym} 3220 190 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 3220 160 0 0 {name=l260 lab=vdd}
T {static counter state, 2 fins} 3290 150 0 0 0.2 0.2 {}
C {nfet.sym} 3200 320 0 0 {name=Mq3n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l261 lab=q3}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l262 lab=nq3}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l264 lab=vss}
T {static counter state, 2 fins} 3290 310 0 0 0.2 0.2 {}
T {slip is Q0. fb retimes Q1 on the falling clock, so slip rises 1.5 clocks before fb and falls 1.5 (N = 12, 14) or 2.5 (N = 16) clocks after it.} 3200 480 0 0 0.2 0.2 {}
C {pfet.sym} 3200 640 0 0 {name=Mckp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 610 0 0 {name=l265 lab=clkb}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l266 lab=clk}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 3220 640 0 0 {name=l268 lab=vdd}
T {falling-edge clock, one flop} 3290 630 0 0 0.2 0.2 {}
C {nfet.sym} 3200 800 0 0 {name=Mckn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l269 lab=clkb}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l270 lab=clk}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l272 lab=vss}
T {falling-edge clock, one flop} 3290 790 0 0 0.2 0.2 {}
C {pfet.sym} 3200 960 0 0 {name=MFfa model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l273 lab=Ff_a}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l274 lab=q1}
C {devices/lab_pin.sym} 3220 990 0 0 {name=l275 lab=vdd}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l276 lab=vdd}
T {stage 1 p latch, 2 fins} 3290 950 0 0 0.2 0.2 {}
C {pfet.sym} 3200 1120 0 0 {name=MFfb model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 1090 0 0 {name=l277 lab=Ff_x}
C {devices/lab_pin.sym} 3180 1120 0 0 {name=l278 lab=clkb}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l279 lab=Ff_a}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l280 lab=vdd}
T {stage 1 clock, 2 fins} 3290 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3600 0 0 0 {name=MFfc model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l281 lab=Ff_x}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l282 lab=q1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l283 lab=vss}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l284 lab=vss}
T {stage 1 pull-down, 2 fins} 3690 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3600 160 0 0 {name=MFfd model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l285 lab=Ff_y}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l286 lab=clkb}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l288 lab=vdd}
T {stage 2 precharge, 2 fins} 3690 150 0 0 0.2 0.2 {}
C {nfet.sym} 3600 320 0 0 {name=MFfe model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l289 lab=Ff_y}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l290 lab=Ff_x}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l291 lab=Ff_b}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l292 lab=vss}
T {3 fins, evaluates ahead of stage 3} 3690 310 0 0 0.2 0.2 {}
C {nfet.sym} 3600 480 0 0 {name=MFff model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l293 lab=Ff_b}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l294 lab=clkb}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l296 lab=vss}
T {3 fins, evaluates ahead of stage 3} 3690 470 0 0 0.2 0.2 {}
C {pfet.sym} 3600 640 0 0 {name=MFfg model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l297 lab=nfb}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l298 lab=Ff_y}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l299 lab=vdd}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l300 lab=vdd}
T {stage 3 pull-up, 2 fins} 3690 630 0 0 0.2 0.2 {}
C {nfet.sym} 3600 800 0 0 {name=MFfh model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l301 lab=nfb}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l302 lab=clkb}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l303 lab=Ff_c}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l304 lab=vss}
T {stage 3 clock, 2 fins} 3690 790 0 0 0.2 0.2 {}
C {nfet.sym} 3600 960 0 0 {name=MFfi model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l305 lab=Ff_c}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l306 lab=Ff_y}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 3620 960 0 0 {name=l308 lab=vss}
T {stage 3 pull-down, 2 fins} 3690 950 0 0 0.2 0.2 {}
C {pfet.sym} 3600 1120 0 0 {name=Mfbp model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3620 1090 0 0 {name=l309 lab=fb}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l310 lab=nfb}
C {devices/lab_pin.sym} 3620 1150 0 0 {name=l311 lab=vdd}
C {devices/lab_pin.sym} 3620 1120 0 0 {name=l312 lab=vdd}
T {3 fins, drives pfd and logic} 3690 1110 0 0 0.2 0.2 {}
C {nfet.sym} 4000 0 0 0 {name=Mfbn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l313 lab=fb}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l314 lab=nfb}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l316 lab=vss}
T {3 fins, drives pfd and logic} 4090 -10 0 0 0.2 0.2 {}
C {pfet.sym} 4000 160 0 0 {name=Mslp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l317 lab=slip}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l318 lab=nq0}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 4020 160 0 0 {name=l320 lab=vdd}
T {own driver, keeps Q0 light} 4090 150 0 0 0.2 0.2 {}
C {nfet.sym} 4000 320 0 0 {name=Msln model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 4020 290 0 0 {name=l321 lab=slip}
C {devices/lab_pin.sym} 3980 320 0 0 {name=l322 lab=nq0}
C {devices/lab_pin.sym} 4020 350 0 0 {name=l323 lab=vss}
C {devices/lab_pin.sym} 4020 320 0 0 {name=l324 lab=vss}
T {own driver, keeps Q0 light} 4090 310 0 0 0.2 0.2 {}
C {cap.sym} 4000 480 0 0 {name=Cw_sel_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 450 0 0 {name=l325 lab=sel_a}
C {devices/lab_pin.sym} 4000 510 0 0 {name=l326 lab=vss}
C {cap.sym} 4000 640 0 0 {name=Cw_ndiv1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 610 0 0 {name=l327 lab=ndiv1}
C {devices/lab_pin.sym} 4000 670 0 0 {name=l328 lab=vss}
C {cap.sym} 4000 800 0 0 {name=Cw_nor_m value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 770 0 0 {name=l329 lab=nor_m}
C {devices/lab_pin.sym} 4000 830 0 0 {name=l330 lab=vss}
C {cap.sym} 4000 960 0 0 {name=Cw_ndiv0 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 930 0 0 {name=l331 lab=ndiv0}
C {devices/lab_pin.sym} 4000 990 0 0 {name=l332 lab=vss}
C {cap.sym} 4000 1120 0 0 {name=Cw_nsel_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 1090 0 0 {name=l333 lab=nsel_b}
C {devices/lab_pin.sym} 4000 1150 0 0 {name=l334 lab=vss}
C {cap.sym} 4400 0 0 0 {name=Cw_sel_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l335 lab=sel_b}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l336 lab=vss}
C {cap.sym} 4400 160 0 0 {name=Cw_m0p value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l337 lab=m0p}
C {devices/lab_pin.sym} 4400 190 0 0 {name=l338 lab=vss}
C {cap.sym} 4400 320 0 0 {name=Cw_q2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 290 0 0 {name=l339 lab=q2}
C {devices/lab_pin.sym} 4400 350 0 0 {name=l340 lab=vss}
C {cap.sym} 4400 480 0 0 {name=Cw_d0 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 450 0 0 {name=l341 lab=d0}
C {devices/lab_pin.sym} 4400 510 0 0 {name=l342 lab=vss}
C {cap.sym} 4400 640 0 0 {name=Cw_q3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 610 0 0 {name=l343 lab=q3}
C {devices/lab_pin.sym} 4400 670 0 0 {name=l344 lab=vss}
C {cap.sym} 4400 800 0 0 {name=Cw_m0a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 770 0 0 {name=l345 lab=m0a}
C {devices/lab_pin.sym} 4400 830 0 0 {name=l346 lab=vss}
C {cap.sym} 4400 960 0 0 {name=Cw_m0b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 930 0 0 {name=l347 lab=m0b}
C {devices/lab_pin.sym} 4400 990 0 0 {name=l348 lab=vss}
C {cap.sym} 4400 1120 0 0 {name=Cw_m2p value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 1090 0 0 {name=l349 lab=m2p}
C {devices/lab_pin.sym} 4400 1150 0 0 {name=l350 lab=vss}
C {cap.sym} 4800 0 0 0 {name=Cw_nq1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l351 lab=nq1}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l352 lab=vss}
C {cap.sym} 4800 160 0 0 {name=Cw_d2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 130 0 0 {name=l353 lab=d2}
C {devices/lab_pin.sym} 4800 190 0 0 {name=l354 lab=vss}
C {cap.sym} 4800 320 0 0 {name=Cw_nq0 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 290 0 0 {name=l355 lab=nq0}
C {devices/lab_pin.sym} 4800 350 0 0 {name=l356 lab=vss}
C {cap.sym} 4800 480 0 0 {name=Cw_nq2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 450 0 0 {name=l357 lab=nq2}
C {devices/lab_pin.sym} 4800 510 0 0 {name=l358 lab=vss}
C {cap.sym} 4800 640 0 0 {name=Cw_m2n value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 610 0 0 {name=l359 lab=m2n}
C {devices/lab_pin.sym} 4800 670 0 0 {name=l360 lab=vss}
C {cap.sym} 4800 800 0 0 {name=Cw_F0_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 770 0 0 {name=l361 lab=F0_a}
C {devices/lab_pin.sym} 4800 830 0 0 {name=l362 lab=vss}
C {cap.sym} 4800 960 0 0 {name=Cw_F0_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 930 0 0 {name=l363 lab=F0_x}
C {devices/lab_pin.sym} 4800 990 0 0 {name=l364 lab=vss}
C {cap.sym} 4800 1120 0 0 {name=Cw_clk value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 1090 0 0 {name=l365 lab=clk}
C {devices/lab_pin.sym} 4800 1150 0 0 {name=l366 lab=vss}
C {cap.sym} 5200 0 0 0 {name=Cw_F0_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l367 lab=F0_y}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l368 lab=vss}
C {cap.sym} 5200 160 0 0 {name=Cw_F0_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 130 0 0 {name=l369 lab=F0_b}
C {devices/lab_pin.sym} 5200 190 0 0 {name=l370 lab=vss}
C {cap.sym} 5200 320 0 0 {name=Cw_F0_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 290 0 0 {name=l371 lab=F0_c}
C {devices/lab_pin.sym} 5200 350 0 0 {name=l372 lab=vss}
C {cap.sym} 5200 480 0 0 {name=Cw_F1_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 450 0 0 {name=l373 lab=F1_a}
C {devices/lab_pin.sym} 5200 510 0 0 {name=l374 lab=vss}
C {cap.sym} 5200 640 0 0 {name=Cw_q0 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 610 0 0 {name=l375 lab=q0}
C {devices/lab_pin.sym} 5200 670 0 0 {name=l376 lab=vss}
C {cap.sym} 5200 800 0 0 {name=Cw_F1_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 770 0 0 {name=l377 lab=F1_x}
C {devices/lab_pin.sym} 5200 830 0 0 {name=l378 lab=vss}
C {cap.sym} 5200 960 0 0 {name=Cw_F1_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 930 0 0 {name=l379 lab=F1_y}
C {devices/lab_pin.sym} 5200 990 0 0 {name=l380 lab=vss}
C {cap.sym} 5200 1120 0 0 {name=Cw_F1_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 1090 0 0 {name=l381 lab=F1_b}
C {devices/lab_pin.sym} 5200 1150 0 0 {name=l382 lab=vss}
C {cap.sym} 5600 0 0 0 {name=Cw_F1_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l383 lab=F1_c}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l384 lab=vss}
C {cap.sym} 5600 160 0 0 {name=Cw_F2_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 130 0 0 {name=l385 lab=F2_a}
C {devices/lab_pin.sym} 5600 190 0 0 {name=l386 lab=vss}
C {cap.sym} 5600 320 0 0 {name=Cw_F2_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 290 0 0 {name=l387 lab=F2_x}
C {devices/lab_pin.sym} 5600 350 0 0 {name=l388 lab=vss}
C {cap.sym} 5600 480 0 0 {name=Cw_F2_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 450 0 0 {name=l389 lab=F2_y}
C {devices/lab_pin.sym} 5600 510 0 0 {name=l390 lab=vss}
C {cap.sym} 5600 640 0 0 {name=Cw_F2_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 610 0 0 {name=l391 lab=F2_b}
C {devices/lab_pin.sym} 5600 670 0 0 {name=l392 lab=vss}
C {cap.sym} 5600 800 0 0 {name=Cw_F2_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 770 0 0 {name=l393 lab=F2_c}
C {devices/lab_pin.sym} 5600 830 0 0 {name=l394 lab=vss}
C {cap.sym} 5600 960 0 0 {name=Cw_F3_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 930 0 0 {name=l395 lab=F3_a}
C {devices/lab_pin.sym} 5600 990 0 0 {name=l396 lab=vss}
C {cap.sym} 5600 1120 0 0 {name=Cw_F3_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 1090 0 0 {name=l397 lab=F3_x}
C {devices/lab_pin.sym} 5600 1150 0 0 {name=l398 lab=vss}
C {cap.sym} 6000 0 0 0 {name=Cw_F3_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l399 lab=F3_y}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l400 lab=vss}
C {cap.sym} 6000 160 0 0 {name=Cw_F3_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 130 0 0 {name=l401 lab=F3_b}
C {devices/lab_pin.sym} 6000 190 0 0 {name=l402 lab=vss}
C {cap.sym} 6000 320 0 0 {name=Cw_nq3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 290 0 0 {name=l403 lab=nq3}
C {devices/lab_pin.sym} 6000 350 0 0 {name=l404 lab=vss}
C {cap.sym} 6000 480 0 0 {name=Cw_F3_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 450 0 0 {name=l405 lab=F3_c}
C {devices/lab_pin.sym} 6000 510 0 0 {name=l406 lab=vss}
C {cap.sym} 6000 640 0 0 {name=Cw_q1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 610 0 0 {name=l407 lab=q1}
C {devices/lab_pin.sym} 6000 670 0 0 {name=l408 lab=vss}
C {cap.sym} 6000 800 0 0 {name=Cw_clkb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 770 0 0 {name=l409 lab=clkb}
C {devices/lab_pin.sym} 6000 830 0 0 {name=l410 lab=vss}
C {cap.sym} 6000 960 0 0 {name=Cw_Ff_a value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 930 0 0 {name=l411 lab=Ff_a}
C {devices/lab_pin.sym} 6000 990 0 0 {name=l412 lab=vss}
C {cap.sym} 6000 1120 0 0 {name=Cw_Ff_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 1090 0 0 {name=l413 lab=Ff_x}
C {devices/lab_pin.sym} 6000 1150 0 0 {name=l414 lab=vss}
C {cap.sym} 6400 0 0 0 {name=Cw_Ff_y value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 -30 0 0 {name=l415 lab=Ff_y}
C {devices/lab_pin.sym} 6400 30 0 0 {name=l416 lab=vss}
C {cap.sym} 6400 160 0 0 {name=Cw_Ff_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 130 0 0 {name=l417 lab=Ff_b}
C {devices/lab_pin.sym} 6400 190 0 0 {name=l418 lab=vss}
C {cap.sym} 6400 320 0 0 {name=Cw_nfb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 290 0 0 {name=l419 lab=nfb}
C {devices/lab_pin.sym} 6400 350 0 0 {name=l420 lab=vss}
C {cap.sym} 6400 480 0 0 {name=Cw_Ff_c value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 450 0 0 {name=l421 lab=Ff_c}
C {devices/lab_pin.sym} 6400 510 0 0 {name=l422 lab=vss}
C {cap.sym} 6400 640 0 0 {name=Cw_fb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 610 0 0 {name=l423 lab=fb}
C {devices/lab_pin.sym} 6400 670 0 0 {name=l424 lab=vss}
C {cap.sym} 6400 800 0 0 {name=Cw_slip value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6400 770 0 0 {name=l425 lab=slip}
C {devices/lab_pin.sym} 6400 830 0 0 {name=l426 lab=vss}
