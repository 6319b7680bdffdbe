v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=out}
T {Repeated units, since the 10 mV offset is per device and units average it} 0 0 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=M1p1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 190 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {unit; eight average the offsets} 90 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=M1n1 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 290 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {unit, same fins as p} 90 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=M1p2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 510 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12 lab=vdd}
T {unit} 90 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=M1n2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 610 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16 lab=vss}
T {unit, same fins as p} 90 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=M1p3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 770 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=in}
C {devices/lab_pin.sym} 20 830 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vdd}
T {unit} 90 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=M1n3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 20 990 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24 lab=vss}
T {unit, same fins as p} 90 950 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=M1p4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28 lab=vdd}
T {unit} 90 1110 0 0 0.2 0.2 {}
C {nfet.sym} 400 0 0 0 {name=M1n4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l32 lab=vss}
T {unit, same fins as p} 490 -10 0 0 0.2 0.2 {}
C {pfet.sym} 400 160 0 0 {name=M1p5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 130 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 380 160 0 0 {name=l34 lab=in}
C {devices/lab_pin.sym} 420 190 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l36 lab=vdd}
T {unit} 490 150 0 0 0.2 0.2 {}
C {nfet.sym} 400 320 0 0 {name=M1n5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 290 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 380 320 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 420 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 320 0 0 {name=l40 lab=vss}
T {unit, same fins as p} 490 310 0 0 0.2 0.2 {}
C {pfet.sym} 400 480 0 0 {name=M1p6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 450 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 380 480 0 0 {name=l42 lab=in}
C {devices/lab_pin.sym} 420 510 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 420 480 0 0 {name=l44 lab=vdd}
T {unit} 490 470 0 0 0.2 0.2 {}
C {nfet.sym} 400 640 0 0 {name=M1n6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 610 0 0 {name=l45 lab=x}
C {devices/lab_pin.sym} 380 640 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 420 670 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 420 640 0 0 {name=l48 lab=vss}
T {unit, same fins as p} 490 630 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=M1p7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 770 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 lab=in}
C {devices/lab_pin.sym} 420 830 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 0 {name=l52 lab=vdd}
T {unit} 490 790 0 0 0.2 0.2 {}
C {nfet.sym} 400 960 0 0 {name=M1n7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 380 960 0 0 {name=l54 lab=in}
C {devices/lab_pin.sym} 420 990 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 960 0 0 {name=l56 lab=vss}
T {unit, same fins as p} 490 950 0 0 0.2 0.2 {}
C {pfet.sym} 400 1120 0 0 {name=M1p8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l58 lab=in}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l60 lab=vdd}
T {unit} 490 1110 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=M1n8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l61 lab=x}
C {devices/lab_pin.sym} 780 0 0 0 {name=l62 lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l64 lab=vss}
T {unit, same fins as p} 890 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=M2e1 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 820 130 0 0 {name=l65 lab=mid}
C {devices/lab_pin.sym} 780 160 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 820 190 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 820 160 0 0 {name=l68 lab=vdd}
T {pd header, wide against stack loss} 890 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=M2p1 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 820 290 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 780 320 0 0 {name=l70 lab=x}
C {devices/lab_pin.sym} 820 350 0 0 {name=l71 lab=mid}
C {devices/lab_pin.sym} 820 320 0 0 {name=l72 lab=vdd}
T {x next to output, sets rise} 890 310 0 0 0.2 0.2 {}
C {nfet.sym} 800 480 0 0 {name=M2n1 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 820 450 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} 780 480 0 0 {name=l74 lab=x}
C {devices/lab_pin.sym} 820 510 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 480 0 0 {name=l76 lab=vss}
T {sets fall; skew flat over corners} 890 470 0 0 0.2 0.2 {}
C {pfet.sym} 800 640 0 0 {name=M2e2 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 820 610 0 0 {name=l77 lab=mid}
C {devices/lab_pin.sym} 780 640 0 0 {name=l78 lab=pd}
C {devices/lab_pin.sym} 820 670 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 820 640 0 0 {name=l80 lab=vdd}
T {pd header, wide against stack loss} 890 630 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=M2p2 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 820 770 0 0 {name=l81 lab=out}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 lab=x}
C {devices/lab_pin.sym} 820 830 0 0 {name=l83 lab=mid}
C {devices/lab_pin.sym} 820 800 0 0 {name=l84 lab=vdd}
T {x next to output, sets rise} 890 790 0 0 0.2 0.2 {}
C {nfet.sym} 800 960 0 0 {name=M2n2 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 820 930 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 780 960 0 0 {name=l86 lab=x}
C {devices/lab_pin.sym} 820 990 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 820 960 0 0 {name=l88 lab=vss}
T {sets fall; skew flat over corners} 890 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=M2e3 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l89 lab=mid}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l92 lab=vdd}
T {pd header, wide against stack loss} 890 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1200 0 0 0 {name=M2p3 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l94 lab=x}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l95 lab=mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l96 lab=vdd}
T {x next to output, sets rise} 1290 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1200 160 0 0 {name=M2n3 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l97 lab=out}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l98 lab=x}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l100 lab=vss}
T {sets fall; skew flat over corners} 1290 150 0 0 0.2 0.2 {}
C {pfet.sym} 1200 320 0 0 {name=M2e4 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l101 lab=mid}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l104 lab=vdd}
T {pd header, wide against stack loss} 1290 310 0 0 0.2 0.2 {}
C {pfet.sym} 1200 480 0 0 {name=M2p4 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l105 lab=out}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l106 lab=x}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l107 lab=mid}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l108 lab=vdd}
T {x next to output, sets rise} 1290 470 0 0 0.2 0.2 {}
C {nfet.sym} 1200 640 0 0 {name=M2n4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l109 lab=out}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l110 lab=x}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l112 lab=vss}
T {sets fall; skew flat over corners} 1290 630 0 0 0.2 0.2 {}
C {pfet.sym} 1200 800 0 0 {name=M2e5 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l113 lab=mid}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l116 lab=vdd}
T {pd header, wide against stack loss} 1290 790 0 0 0.2 0.2 {}
C {pfet.sym} 1200 960 0 0 {name=M2p5 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l117 lab=out}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l118 lab=x}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l119 lab=mid}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l120 lab=vdd}
T {x next to output, sets rise} 1290 950 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1120 0 0 {name=M2n5 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l122 lab=x}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l124 lab=vss}
T {sets fall; skew flat over corners} 1290 1110 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=M2e6 model=pmos_lvt l=20n nfin=9}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l125 lab=mid}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l126 lab=pd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l128 lab=vdd}
T {pd header, wide against stack loss} 1690 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=M2p6 model=pmos_lvt l=20n nfin=5}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l130 lab=x}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l131 lab=mid}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l132 lab=vdd}
T {x next to output, sets rise} 1690 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=M2n6 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l134 lab=x}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l136 lab=vss}
T {sets fall; skew flat over corners} 1690 310 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=M2d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l137 lab=out}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l138 lab=pd}
C {devices/lab_pin.sym} 1620 510 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l140 lab=vss}
T {holds out low in pd} 1690 470 0 0 0.2 0.2 {}
C {cap.sym} 1600 640 0 0 {name=Cw_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l141 lab=x}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l142 lab=vss}
C {cap.sym} 1600 800 0 0 {name=Cw_in value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 1600 770 0 0 {name=l143 lab=in}
C {devices/lab_pin.sym} 1600 830 0 0 {name=l144 lab=vss}
C {cap.sym} 1600 960 0 0 {name=Cw_mid value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l145 lab=mid}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l146 lab=vss}
C {cap.sym} 1600 1120 0 0 {name=Cw_pd value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 1600 1090 0 0 {name=l147 lab=pd}
C {devices/lab_pin.sym} 1600 1150 0 0 {name=l148 lab=vss}
C {cap.sym} 2000 0 0 0 {name=Cw_out value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l149 lab=out}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l150 lab=vss}
