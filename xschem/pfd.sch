v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=up}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=dnb}
T {NAND latches. rd, the delayed reset, is active low.} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=Mrip model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=ra}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {input inverter, 2 fins} 90 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=Mrin model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l5 lab=ra}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {input inverter, 2 fins} 90 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=Mr1p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l9 lab=r1}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=ra}
C {devices/lab_pin.sym} 20 510 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12 lab=vdd}
T {edge capture, 2 fins} 90 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=Mr1p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 610 0 0 {name=l13 lab=r1}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=u}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16 lab=vdd}
T {edge capture, 2 fins} 90 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=Mr1n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=r1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=ra}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=Mr1_s1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vss}
T {edge capture, 2 fins} 90 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=Mr1n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l21 lab=Mr1_s1}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=u}
C {devices/lab_pin.sym} 20 990 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24 lab=vss}
T {edge capture, 2 fins} 90 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=Mr2p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l25 lab=r2}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l26 lab=r1}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28 lab=vdd}
T {arming latch, 2 fins} 90 1110 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=Mr2p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l29 lab=r2}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=r3}
C {devices/lab_pin.sym} 420 30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=vdd}
T {arming latch, 2 fins} 490 -10 0 0 0.2 0.2 {}
C {nfet.sym} 400 160 0 0 {name=Mr2n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 lab=r2}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 lab=r1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 lab=Mr2_s1}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 lab=vss}
T {arming latch, 2 fins} 490 150 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=Mr2n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 290 0 0 {name=l37 lab=Mr2_s1}
C {devices/lab_pin.sym} 380 320 0 0 {name=l38 lab=r3}
C {devices/lab_pin.sym} 420 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l40 lab=vss}
T {arming latch, 2 fins} 490 310 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=Mr3p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l41 lab=r3}
C {devices/lab_pin.sym} 380 480 0 0 {name=l42 lab=r2}
C {devices/lab_pin.sym} 420 510 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l44 lab=vdd}
T {arming latch, 2 fins} 490 470 0 0 0.2 0.2 {}
C {pfet.sym} 400 640 0 0 {name=Mr3p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 610 0 0 {name=l45 lab=r3}
C {devices/lab_pin.sym} 380 640 0 0 {name=l46 lab=rd}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 420 640 0 0 {name=l48 lab=vdd}
T {arming latch, 2 fins} 490 630 0 0 0.2 0.2 {}
C {nfet.sym} 400 800 0 0 {name=Mr3n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=r3}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=r2}
C {devices/lab_pin.sym} 420 830 0 0 {name=l51 lab=Mr3_s1}
C {devices/lab_pin.sym} 420 800 0 0 {name=l52 lab=vss}
T {arming latch, 2 fins} 490 790 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=Mr3n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l53 lab=Mr3_s1}
C {devices/lab_pin.sym} 380 960 0 0 {name=l54 lab=rd}
C {devices/lab_pin.sym} 420 990 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l56 lab=vss}
T {arming latch, 2 fins} 490 950 0 0 0.2 0.2 {}
C {pfet.sym} 400 1120 0 0 {name=Mrsp0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l57 lab=u}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l58 lab=r1}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l60 lab=vdd}
T {output state, 2 fins} 490 1110 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=Mrsp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l61 lab=u}
C {devices/lab_pin.sym} 780 0 0 0 {name=l62 lab=r2}
C {devices/lab_pin.sym} 820 30 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 lab=vdd}
T {output state, 2 fins} 890 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=Mrsp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 130 0 0 {name=l65 lab=u}
C {devices/lab_pin.sym} 780 160 0 0 {name=l66 lab=rd}
C {devices/lab_pin.sym} 820 190 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l68 lab=vdd}
T {output state, 2 fins} 890 150 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=Mrsn0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 290 0 0 {name=l69 lab=u}
C {devices/lab_pin.sym} 780 320 0 0 {name=l70 lab=r1}
C {devices/lab_pin.sym} 820 350 0 0 {name=l71 lab=Mrs_s1}
C {devices/lab_pin.sym} 820 320 0 0 {name=l72 lab=vss}
T {output state, 2 fins} 890 310 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=Mrsn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 450 0 0 {name=l73 lab=Mrs_s1}
C {devices/lab_pin.sym} 780 480 0 0 {name=l74 lab=r2}
C {devices/lab_pin.sym} 820 510 0 0 {name=l75 lab=Mrs_s2}
C {devices/lab_pin.sym} 820 480 0 0 {name=l76 lab=vss}
T {output state, 2 fins} 890 470 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=Mrsn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 610 0 0 {name=l77 lab=Mrs_s2}
C {devices/lab_pin.sym} 780 640 0 0 {name=l78 lab=rd}
C {devices/lab_pin.sym} 820 670 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 820 640 0 0 {name=l80 lab=vss}
T {output state, 2 fins} 890 630 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=Mfip model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 770 0 0 {name=l81 lab=fa}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=fb}
C {devices/lab_pin.sym} 820 830 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 800 0 0 {name=l84 lab=vdd}
T {input inverter, 2 fins} 890 790 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=Mfin model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l85 lab=fa}
C {devices/lab_pin.sym} 780 960 0 0 {name=l86 lab=fb}
C {devices/lab_pin.sym} 820 990 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l88 lab=vss}
T {input inverter, 2 fins} 890 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=Mf1p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l89 lab=f1}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l90 lab=fa}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l92 lab=vdd}
T {edge capture, 2 fins} 890 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=Mf1p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l93 lab=f1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l94 lab=d}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 lab=vdd}
T {edge capture, 2 fins} 1290 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=Mf1n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l97 lab=f1}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l98 lab=fa}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l99 lab=Mf1_s1}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l100 lab=vss}
T {edge capture, 2 fins} 1290 150 0 0 0.2 0.2 {}
C {nfet.sym} 1200 320 0 0 {name=Mf1n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l101 lab=Mf1_s1}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l102 lab=d}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l104 lab=vss}
T {edge capture, 2 fins} 1290 310 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=Mf2p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l105 lab=f2}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l106 lab=f1}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l108 lab=vdd}
T {arming latch, 2 fins} 1290 470 0 0 0.2 0.2 {}
C {pfet.sym} 1200 640 0 0 {name=Mf2p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l109 lab=f2}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l110 lab=f3}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l112 lab=vdd}
T {arming latch, 2 fins} 1290 630 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=Mf2n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=f2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=f1}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l115 lab=Mf2_s1}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=vss}
T {arming latch, 2 fins} 1290 790 0 0 0.2 0.2 {}
C {nfet.sym} 1200 960 0 0 {name=Mf2n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l117 lab=Mf2_s1}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l118 lab=f3}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l120 lab=vss}
T {arming latch, 2 fins} 1290 950 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1120 0 0 {name=Mf3p0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l121 lab=f3}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l122 lab=f2}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l124 lab=vdd}
T {arming latch, 2 fins} 1290 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=Mf3p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l125 lab=f3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l126 lab=rd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l128 lab=vdd}
T {arming latch, 2 fins} 1690 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 160 0 0 {name=Mf3n0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l129 lab=f3}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l130 lab=f2}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l131 lab=Mf3_s1}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l132 lab=vss}
T {arming latch, 2 fins} 1690 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=Mf3n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l133 lab=Mf3_s1}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l134 lab=rd}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l136 lab=vss}
T {arming latch, 2 fins} 1690 310 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=Mfsp0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l137 lab=d}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l138 lab=f1}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l140 lab=vdd}
T {output state, 2 fins} 1690 470 0 0 0.2 0.2 {}
C {pfet.sym} 1600 640 0 0 {name=Mfsp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l141 lab=d}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l142 lab=f2}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l144 lab=vdd}
T {output state, 2 fins} 1690 630 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=Mfsp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l145 lab=d}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l146 lab=rd}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l148 lab=vdd}
T {output state, 2 fins} 1690 790 0 0 0.2 0.2 {}
C {nfet.sym} 1600 960 0 0 {name=Mfsn0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l149 lab=d}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l150 lab=f1}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l151 lab=Mfs_s1}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l152 lab=vss}
T {output state, 2 fins} 1690 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1120 0 0 {name=Mfsn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 1090 0 0 {name=l153 lab=Mfs_s1}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l154 lab=f2}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l155 lab=Mfs_s2}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l156 lab=vss}
T {output state, 2 fins} 1690 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=Mfsn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l157 lab=Mfs_s2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l158 lab=rd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l160 lab=vss}
T {output state, 2 fins} 2090 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2000 160 0 0 {name=Mresetp0 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l161 lab=rst}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l162 lab=r1}
C {devices/lab_pin.sym} 2020 190 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2020 160 0 0 {name=l164 lab=vdd}
T {both states set, 2 fins} 2090 150 0 0 0.2 0.2 {}
C {pfet.sym} 2000 320 0 0 {name=Mresetp1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l165 lab=rst}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l166 lab=r2}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l168 lab=vdd}
T {both states set, 2 fins} 2090 310 0 0 0.2 0.2 {}
C {pfet.sym} 2000 480 0 0 {name=Mresetp2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l169 lab=rst}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l170 lab=f1}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l172 lab=vdd}
T {both states set, 2 fins} 2090 470 0 0 0.2 0.2 {}
C {pfet.sym} 2000 640 0 0 {name=Mresetp3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l173 lab=rst}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l174 lab=f2}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l176 lab=vdd}
T {both states set, 2 fins} 2090 630 0 0 0.2 0.2 {}
C {nfet.sym} 2000 800 0 0 {name=Mresetn0 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l177 lab=rst}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l178 lab=r1}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l179 lab=Mreset_s1}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l180 lab=vss}
T {both states set, 2 fins} 2090 790 0 0 0.2 0.2 {}
C {nfet.sym} 2000 960 0 0 {name=Mresetn1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l181 lab=Mreset_s1}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l182 lab=r2}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l183 lab=Mreset_s2}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l184 lab=vss}
T {both states set, 2 fins} 2090 950 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1120 0 0 {name=Mresetn2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l185 lab=Mreset_s2}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l186 lab=f1}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l187 lab=Mreset_s3}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l188 lab=vss}
T {both states set, 2 fins} 2090 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=Mresetn3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l189 lab=Mreset_s3}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l190 lab=f2}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l192 lab=vss}
T {both states set, 2 fins} 2490 -10 0 0 0.2 0.2 {}
T {The reset delay is mostly R into gate capacitance, so its spread follows res_scale as well as the devices. Gate delay alone spreads 1.9 times over the corners, the width window 1.67 times.} 2400 160 0 0 0.2 0.2 {}
C {res.sym} 2400 320 0 0 {name=Rdelay value=\{33k*res_scale\}}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l193 lab=rst}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l194 lab=rc}
T {sets the pulse width} 2490 310 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=Mcn model=nmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2380 480 0 0 {name=l196 lab=rc}
C {devices/lab_pin.sym} 2420 510 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l198 lab=vss}
T {gate capacitor, low half} 2490 470 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=Mcp model=pmos_lvt l=20n nfin=12}
C {devices/lab_pin.sym} 2420 610 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 2380 640 0 0 {name=l200 lab=rc}
C {devices/lab_pin.sym} 2420 670 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l202 lab=vdd}
T {gate capacitor, high half} 2490 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 800 0 0 {name=Mrd2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l203 lab=rd_b}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l204 lab=rc}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l206 lab=vdd}
T {restores the slow edge, 2 fins} 2490 790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 960 0 0 {name=Mrd2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l207 lab=rd_b}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l208 lab=rc}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l210 lab=vss}
T {restores the slow edge, 2 fins} 2490 950 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1120 0 0 {name=Mrd3p model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2420 1090 0 0 {name=l211 lab=rd}
C {devices/lab_pin.sym} 2380 1120 0 0 {name=l212 lab=rd_b}
C {devices/lab_pin.sym} 2420 1150 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2420 1120 0 0 {name=l214 lab=vdd}
T {3 fins, fans out to four gates} 2490 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2800 0 0 0 {name=Mrd3n model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l215 lab=rd}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l216 lab=rd_b}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l218 lab=vss}
T {3 fins, fans out to four gates} 2890 -10 0 0 0.2 0.2 {}
T {Each output passes three stages. The complement's path has an always-on pass gate in place of its first inverter.} 2800 160 0 0 0.2 0.2 {}
C {pfet.sym} 2800 320 0 0 {name=Muo1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l219 lab=u_i1}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l220 lab=u}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l222 lab=vdd}
T {output path, 2 fins} 2890 310 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=Muo1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 450 0 0 {name=l223 lab=u_i1}
C {devices/lab_pin.sym} 2780 480 0 0 {name=l224 lab=u}
C {devices/lab_pin.sym} 2820 510 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 2820 480 0 0 {name=l226 lab=vss}
T {output path, 2 fins} 2890 470 0 0 0.2 0.2 {}
C {pfet.sym} 2800 640 0 0 {name=Muo2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l227 lab=u_i2}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l228 lab=u_i1}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l230 lab=vdd}
T {output path, 2 fins} 2890 630 0 0 0.2 0.2 {}
C {nfet.sym} 2800 800 0 0 {name=Muo2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2820 770 0 0 {name=l231 lab=u_i2}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l232 lab=u_i1}
C {devices/lab_pin.sym} 2820 830 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2820 800 0 0 {name=l234 lab=vss}
T {output path, 2 fins} 2890 790 0 0 0.2 0.2 {}
C {pfet.sym} 2800 960 0 0 {name=Muo3p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l235 lab=up}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l236 lab=u_i2}
C {devices/lab_pin.sym} 2820 990 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l238 lab=vdd}
T {4 fins, drives pump switch} 2890 950 0 0 0.2 0.2 {}
C {nfet.sym} 2800 1120 0 0 {name=Muo3n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 2820 1090 0 0 {name=l239 lab=up}
C {devices/lab_pin.sym} 2780 1120 0 0 {name=l240 lab=u_i2}
C {devices/lab_pin.sym} 2820 1150 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2820 1120 0 0 {name=l242 lab=vss}
T {4 fins, drives pump switch} 2890 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3200 0 0 0 {name=Mutn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l243 lab=u_t1}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l245 lab=u}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l246 lab=vss}
T {pass gate, matches an inverter} 3290 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3200 160 0 0 {name=Mutp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l247 lab=u_t1}
C {devices/lab_pin.sym} 3180 160 0 0 {name=l248 lab=vss}
C {devices/lab_pin.sym} 3220 190 0 0 {name=l249 lab=u}
C {devices/lab_pin.sym} 3220 160 0 0 {name=l250 lab=vdd}
T {pass gate, matches an inverter} 3290 150 0 0 0.2 0.2 {}
C {pfet.sym} 3200 320 0 0 {name=Muo4p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 290 0 0 {name=l251 lab=u_t2}
C {devices/lab_pin.sym} 3180 320 0 0 {name=l252 lab=u_t1}
C {devices/lab_pin.sym} 3220 350 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 3220 320 0 0 {name=l254 lab=vdd}
T {output path, 2 fins} 3290 310 0 0 0.2 0.2 {}
C {nfet.sym} 3200 480 0 0 {name=Muo4n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 450 0 0 {name=l255 lab=u_t2}
C {devices/lab_pin.sym} 3180 480 0 0 {name=l256 lab=u_t1}
C {devices/lab_pin.sym} 3220 510 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 3220 480 0 0 {name=l258 lab=vss}
T {output path, 2 fins} 3290 470 0 0 0.2 0.2 {}
C {pfet.sym} 3200 640 0 0 {name=Muo5p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3220 610 0 0 {name=l259 lab=upb}
C {devices/lab_pin.sym} 3180 640 0 0 {name=l260 lab=u_t2}
C {devices/lab_pin.sym} 3220 670 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 3220 640 0 0 {name=l262 lab=vdd}
T {4 fins, drives pump switch} 3290 630 0 0 0.2 0.2 {}
C {nfet.sym} 3200 800 0 0 {name=Muo5n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3220 770 0 0 {name=l263 lab=upb}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l264 lab=u_t2}
C {devices/lab_pin.sym} 3220 830 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 3220 800 0 0 {name=l266 lab=vss}
T {4 fins, drives pump switch} 3290 790 0 0 0.2 0.2 {}
C {pfet.sym} 3200 960 0 0 {name=Mdo1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 930 0 0 {name=l267 lab=d_i1}
C {devices/lab_pin.sym} 3180 960 0 0 {name=l268 lab=d}
C {devices/lab_pin.sym} 3220 990 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 3220 960 0 0 {name=l270 lab=vdd}
T {output path, 2 fins} 3290 950 0 0 0.2 0.2 {}
C {nfet.sym} 3200 1120 0 0 {name=Mdo1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3220 1090 0 0 {name=l271 lab=d_i1}
C {devices/lab_pin.sym} 3180 1120 0 0 {name=l272 lab=d}
C {devices/lab_pin.sym} 3220 1150 0 0 {name=l273 lab=vss}
C {devices/lab_pin.sym} 3220 1120 0 0 {name=l274 lab=vss}
T {output path, 2 fins} 3290 1110 0 0 0.2 0.2 {}
C {pfet.sym} 3600 0 0 0 {name=Mdo2p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l275 lab=d_i2}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l276 lab=d_i1}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l278 lab=vdd}
T {output path, 2 fins} 3690 -10 0 0 0.2 0.2 {}
C {nfet.sym} 3600 160 0 0 {name=Mdo2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 130 0 0 {name=l279 lab=d_i2}
C {devices/lab_pin.sym} 3580 160 0 0 {name=l280 lab=d_i1}
C {devices/lab_pin.sym} 3620 190 0 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 3620 160 0 0 {name=l282 lab=vss}
T {output path, 2 fins} 3690 150 0 0 0.2 0.2 {}
C {pfet.sym} 3600 320 0 0 {name=Mdo3p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l283 lab=dn}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l284 lab=d_i2}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l286 lab=vdd}
T {4 fins, drives pump switch} 3690 310 0 0 0.2 0.2 {}
C {nfet.sym} 3600 480 0 0 {name=Mdo3n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 3620 450 0 0 {name=l287 lab=dn}
C {devices/lab_pin.sym} 3580 480 0 0 {name=l288 lab=d_i2}
C {devices/lab_pin.sym} 3620 510 0 0 {name=l289 lab=vss}
C {devices/lab_pin.sym} 3620 480 0 0 {name=l290 lab=vss}
T {4 fins, drives pump switch} 3690 470 0 0 0.2 0.2 {}
C {nfet.sym} 3600 640 0 0 {name=Mdtn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l291 lab=d_t1}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l292 lab=vdd}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l293 lab=d}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l294 lab=vss}
T {pass gate, matches an inverter} 3690 630 0 0 0.2 0.2 {}
C {pfet.sym} 3600 800 0 0 {name=Mdtp model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 770 0 0 {name=l295 lab=d_t1}
C {devices/lab_pin.sym} 3580 800 0 0 {name=l296 lab=vss}
C {devices/lab_pin.sym} 3620 830 0 0 {name=l297 lab=d}
C {devices/lab_pin.sym} 3620 800 0 0 {name=l298 lab=vdd}
T {pass gate, matches an inverter} 3690 790 0 0 0.2 0.2 {}
C {pfet.sym} 3600 960 0 0 {name=Mdo4p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 930 0 0 {name=l299 lab=d_t2}
C {devices/lab_pin.sym} 3580 960 0 0 {name=l300 lab=d_t1}
C {devices/lab_pin.sym} 3620 990 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 3620 960 0 0 {name=l302 lab=vdd}
T {output path, 2 fins} 3690 950 0 0 0.2 0.2 {}
C {nfet.sym} 3600 1120 0 0 {name=Mdo4n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3620 1090 0 0 {name=l303 lab=d_t2}
C {devices/lab_pin.sym} 3580 1120 0 0 {name=l304 lab=d_t1}
C {devices/lab_pin.sym} 3620 1150 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 3620 1120 0 0 {name=l306 lab=vss}
T {output path, 2 fins} 3690 1110 0 0 0.2 0.2 {}
C {pfet.sym} 4000 0 0 0 {name=Mdo5p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=l307 lab=dnb}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l308 lab=d_t2}
C {devices/lab_pin.sym} 4020 30 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 4020 0 0 0 {name=l310 lab=vdd}
T {4 fins, drives pump switch} 4090 -10 0 0 0.2 0.2 {}
C {nfet.sym} 4000 160 0 0 {name=Mdo5n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 4020 130 0 0 {name=l311 lab=dnb}
C {devices/lab_pin.sym} 3980 160 0 0 {name=l312 lab=d_t2}
C {devices/lab_pin.sym} 4020 190 0 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 4020 160 0 0 {name=l314 lab=vss}
T {4 fins, drives pump switch} 4090 150 0 0 0.2 0.2 {}
C {cap.sym} 4000 320 0 0 {name=Cw_ra value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 290 0 0 {name=l315 lab=ra}
C {devices/lab_pin.sym} 4000 350 0 0 {name=l316 lab=vss}
C {cap.sym} 4000 480 0 0 {name=Cw_ref value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 450 0 0 {name=l317 lab=ref}
C {devices/lab_pin.sym} 4000 510 0 0 {name=l318 lab=vss}
C {cap.sym} 4000 640 0 0 {name=Cw_r1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 610 0 0 {name=l319 lab=r1}
C {devices/lab_pin.sym} 4000 670 0 0 {name=l320 lab=vss}
C {cap.sym} 4000 800 0 0 {name=Cw_u value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 770 0 0 {name=l321 lab=u}
C {devices/lab_pin.sym} 4000 830 0 0 {name=l322 lab=vss}
C {cap.sym} 4000 960 0 0 {name=Cw_Mr1_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 930 0 0 {name=l323 lab=Mr1_s1}
C {devices/lab_pin.sym} 4000 990 0 0 {name=l324 lab=vss}
C {cap.sym} 4000 1120 0 0 {name=Cw_r2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4000 1090 0 0 {name=l325 lab=r2}
C {devices/lab_pin.sym} 4000 1150 0 0 {name=l326 lab=vss}
C {cap.sym} 4400 0 0 0 {name=Cw_r3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l327 lab=r3}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l328 lab=vss}
C {cap.sym} 4400 160 0 0 {name=Cw_Mr2_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l329 lab=Mr2_s1}
C {devices/lab_pin.sym} 4400 190 0 0 {name=l330 lab=vss}
C {cap.sym} 4400 320 0 0 {name=Cw_rd value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 290 0 0 {name=l331 lab=rd}
C {devices/lab_pin.sym} 4400 350 0 0 {name=l332 lab=vss}
C {cap.sym} 4400 480 0 0 {name=Cw_Mr3_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 450 0 0 {name=l333 lab=Mr3_s1}
C {devices/lab_pin.sym} 4400 510 0 0 {name=l334 lab=vss}
C {cap.sym} 4400 640 0 0 {name=Cw_Mrs_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 610 0 0 {name=l335 lab=Mrs_s1}
C {devices/lab_pin.sym} 4400 670 0 0 {name=l336 lab=vss}
C {cap.sym} 4400 800 0 0 {name=Cw_Mrs_s2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 770 0 0 {name=l337 lab=Mrs_s2}
C {devices/lab_pin.sym} 4400 830 0 0 {name=l338 lab=vss}
C {cap.sym} 4400 960 0 0 {name=Cw_fa value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 930 0 0 {name=l339 lab=fa}
C {devices/lab_pin.sym} 4400 990 0 0 {name=l340 lab=vss}
C {cap.sym} 4400 1120 0 0 {name=Cw_fb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4400 1090 0 0 {name=l341 lab=fb}
C {devices/lab_pin.sym} 4400 1150 0 0 {name=l342 lab=vss}
C {cap.sym} 4800 0 0 0 {name=Cw_f1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 -30 0 0 {name=l343 lab=f1}
C {devices/lab_pin.sym} 4800 30 0 0 {name=l344 lab=vss}
C {cap.sym} 4800 160 0 0 {name=Cw_d value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 130 0 0 {name=l345 lab=d}
C {devices/lab_pin.sym} 4800 190 0 0 {name=l346 lab=vss}
C {cap.sym} 4800 320 0 0 {name=Cw_Mf1_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 290 0 0 {name=l347 lab=Mf1_s1}
C {devices/lab_pin.sym} 4800 350 0 0 {name=l348 lab=vss}
C {cap.sym} 4800 480 0 0 {name=Cw_f2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 450 0 0 {name=l349 lab=f2}
C {devices/lab_pin.sym} 4800 510 0 0 {name=l350 lab=vss}
C {cap.sym} 4800 640 0 0 {name=Cw_f3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 610 0 0 {name=l351 lab=f3}
C {devices/lab_pin.sym} 4800 670 0 0 {name=l352 lab=vss}
C {cap.sym} 4800 800 0 0 {name=Cw_Mf2_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 770 0 0 {name=l353 lab=Mf2_s1}
C {devices/lab_pin.sym} 4800 830 0 0 {name=l354 lab=vss}
C {cap.sym} 4800 960 0 0 {name=Cw_Mf3_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 930 0 0 {name=l355 lab=Mf3_s1}
C {devices/lab_pin.sym} 4800 990 0 0 {name=l356 lab=vss}
C {cap.sym} 4800 1120 0 0 {name=Cw_Mfs_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 4800 1090 0 0 {name=l357 lab=Mfs_s1}
C {devices/lab_pin.sym} 4800 1150 0 0 {name=l358 lab=vss}
C {cap.sym} 5200 0 0 0 {name=Cw_Mfs_s2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 -30 0 0 {name=l359 lab=Mfs_s2}
C {devices/lab_pin.sym} 5200 30 0 0 {name=l360 lab=vss}
C {cap.sym} 5200 160 0 0 {name=Cw_rst value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 130 0 0 {name=l361 lab=rst}
C {devices/lab_pin.sym} 5200 190 0 0 {name=l362 lab=vss}
C {cap.sym} 5200 320 0 0 {name=Cw_Mreset_s1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 290 0 0 {name=l363 lab=Mreset_s1}
C {devices/lab_pin.sym} 5200 350 0 0 {name=l364 lab=vss}
C {cap.sym} 5200 480 0 0 {name=Cw_Mreset_s2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 450 0 0 {name=l365 lab=Mreset_s2}
C {devices/lab_pin.sym} 5200 510 0 0 {name=l366 lab=vss}
C {cap.sym} 5200 640 0 0 {name=Cw_Mreset_s3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 610 0 0 {name=l367 lab=Mreset_s3}
C {devices/lab_pin.sym} 5200 670 0 0 {name=l368 lab=vss}
C {cap.sym} 5200 800 0 0 {name=Cw_rc value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 770 0 0 {name=l369 lab=rc}
C {devices/lab_pin.sym} 5200 830 0 0 {name=l370 lab=vss}
C {cap.sym} 5200 960 0 0 {name=Cw_rd_b value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 930 0 0 {name=l371 lab=rd_b}
C {devices/lab_pin.sym} 5200 990 0 0 {name=l372 lab=vss}
C {cap.sym} 5200 1120 0 0 {name=Cw_u_i1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5200 1090 0 0 {name=l373 lab=u_i1}
C {devices/lab_pin.sym} 5200 1150 0 0 {name=l374 lab=vss}
C {cap.sym} 5600 0 0 0 {name=Cw_u_i2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 -30 0 0 {name=l375 lab=u_i2}
C {devices/lab_pin.sym} 5600 30 0 0 {name=l376 lab=vss}
C {cap.sym} 5600 160 0 0 {name=Cw_up value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 130 0 0 {name=l377 lab=up}
C {devices/lab_pin.sym} 5600 190 0 0 {name=l378 lab=vss}
C {cap.sym} 5600 320 0 0 {name=Cw_u_t1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 290 0 0 {name=l379 lab=u_t1}
C {devices/lab_pin.sym} 5600 350 0 0 {name=l380 lab=vss}
C {cap.sym} 5600 480 0 0 {name=Cw_u_t2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 450 0 0 {name=l381 lab=u_t2}
C {devices/lab_pin.sym} 5600 510 0 0 {name=l382 lab=vss}
C {cap.sym} 5600 640 0 0 {name=Cw_upb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 610 0 0 {name=l383 lab=upb}
C {devices/lab_pin.sym} 5600 670 0 0 {name=l384 lab=vss}
C {cap.sym} 5600 800 0 0 {name=Cw_d_i1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 770 0 0 {name=l385 lab=d_i1}
C {devices/lab_pin.sym} 5600 830 0 0 {name=l386 lab=vss}
C {cap.sym} 5600 960 0 0 {name=Cw_d_i2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 930 0 0 {name=l387 lab=d_i2}
C {devices/lab_pin.sym} 5600 990 0 0 {name=l388 lab=vss}
C {cap.sym} 5600 1120 0 0 {name=Cw_dn value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 5600 1090 0 0 {name=l389 lab=dn}
C {devices/lab_pin.sym} 5600 1150 0 0 {name=l390 lab=vss}
C {cap.sym} 6000 0 0 0 {name=Cw_d_t1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 -30 0 0 {name=l391 lab=d_t1}
C {devices/lab_pin.sym} 6000 30 0 0 {name=l392 lab=vss}
C {cap.sym} 6000 160 0 0 {name=Cw_d_t2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 130 0 0 {name=l393 lab=d_t2}
C {devices/lab_pin.sym} 6000 190 0 0 {name=l394 lab=vss}
C {cap.sym} 6000 320 0 0 {name=Cw_dnb value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 6000 290 0 0 {name=l395 lab=dnb}
C {devices/lab_pin.sym} 6000 350 0 0 {name=l396 lab=vss}
