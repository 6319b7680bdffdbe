v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=inp}
C {devices/opin.sym} -400 -180 0 0 {name=p7 lab=out}
C {pfet.sym} 0 0 0 0 {name=MI1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pd inverter, static} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=MI2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {static level} 290 40 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=MTN model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=sn}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {10 uA, two nbias units} 550 40 0 0 0.2 0.2 {}
C {pfet.sym} 780 0 0 0 {name=MTP model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=sp}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {10 uA, two pbias units} 810 40 0 0 0.2 0.2 {}
C {nfet.sym} 1040 0 0 0 {name=MN1 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=db}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=sn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
T {slvt, works down to 0.2 V} 1070 40 0 0 0.2 0.2 {}
C {nfet.sym} 1300 0 0 0 {name=MN2 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=da}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=sn}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
T {matches MN1} 1330 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=MP1 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=eb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=inp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=sp}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vdd}
T {slvt, works up to vdd - 0.2 V} 30 280 0 0 0.2 0.2 {}
C {pfet.sym} 260 240 0 0 {name=MP2 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=ea}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 lab=out}
C {devices/lab_pin.sym} 280 270 0 0 {name=l31 lab=sp}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vdd}
T {matches MP1} 290 280 0 0 0.2 0.2 {}
C {pfet.sym} 520 240 0 0 {name=MLA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=da}
C {devices/lab_pin.sym} 500 240 0 0 {name=l34 lab=da}
C {devices/lab_pin.sym} 540 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vdd}
T {MN2 plus MP1, lvt headroom} 550 280 0 0 0.2 0.2 {}
C {pfet.sym} 780 240 0 0 {name=MLB model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=db}
C {devices/lab_pin.sym} 760 240 0 0 {name=l38 lab=db}
C {devices/lab_pin.sym} 800 270 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vdd}
T {MN1, as MLA} 810 280 0 0 0.2 0.2 {}
C {nfet.sym} 1040 240 0 0 {name=MLC model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=ea}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l42 lab=ea}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vss}
T {MP2 plus MN1, lvt headroom} 1070 280 0 0 0.2 0.2 {}
C {nfet.sym} 1300 240 0 0 {name=MLD model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=eb}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l46 lab=eb}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vss}
T {MP1, as MLC} 1330 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=MX1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=da}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=eb}
C {devices/lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {copies MLD into da} 30 520 0 0 0.2 0.2 {}
C {pfet.sym} 260 480 0 0 {name=MX2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=ea}
C {devices/lab_pin.sym} 240 480 0 0 {name=l54 lab=db}
C {devices/lab_pin.sym} 280 510 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vdd}
T {copies MLB into ea} 290 520 0 0 0.2 0.2 {}
C {pfet.sym} 520 480 0 0 {name=MYP model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=y}
C {devices/lab_pin.sym} 500 480 0 0 {name=l58 lab=da}
C {devices/lab_pin.sym} 540 510 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {copies MLA, gain one} 550 520 0 0 0.2 0.2 {}
C {nfet.sym} 780 480 0 0 {name=MYN model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} 760 480 0 0 {name=l62 lab=ea}
C {devices/lab_pin.sym} 800 510 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vss}
T {copies MLC, gain one} 810 520 0 0 0.2 0.2 {}
C {pfet.sym} 1040 480 0 0 {name=MSW model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=so}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l66 lab=pd}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vdd}
T {pd cut, small drop} 1070 520 0 0 0.2 0.2 {}
C {pfet.sym} 1300 480 0 0 {name=MOP model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l70 lab=pbias}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l71 lab=so}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l72 lab=vdd}
T {200 uA, 40 pbias units} 1330 520 0 0 0.2 0.2 {}
C {nfet.sym} 0 720 0 0 {name=MON model=nmos_lvt l=40n nfin=32}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=out}
C {devices/lab_pin.sym} -20 720 0 0 {name=l74 lab=y}
C {devices/lab_pin.sym} 20 750 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 720 0 0 {name=l76 lab=vss}
T {sinks 300 uA, gate near 0.3 V} 30 760 0 0 0.2 0.2 {}
C {cap.sym} 260 720 0 0 {name=CC value=\{0.15p*cap_scale\}}
C {devices/lab_pin.sym} 260 690 0 0 {name=l77 lab=y}
C {devices/lab_pin.sym} 260 750 0 0 {name=l78 lab=out}
T {Miller, about 150 MHz} 290 760 0 0 0.2 0.2 {}
C {cap.sym} 520 720 0 0 {name=CO value=\{1p*cap_scale\}}
C {devices/lab_pin.sym} 520 690 0 0 {name=l79 lab=out}
C {devices/lab_pin.sym} 520 750 0 0 {name=l80 lab=vss}
T {holds vdum through pump edges} 550 760 0 0 0.2 0.2 {}
C {pfet.sym} 780 720 0 0 {name=MC1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 690 0 0 {name=l81 lab=da}
C {devices/lab_pin.sym} 760 720 0 0 {name=l82 lab=pdb}
C {devices/lab_pin.sym} 800 750 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 800 720 0 0 {name=l84 lab=vdd}
T {pd clamp, minimum} 810 760 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=MC2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l85 lab=db}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l86 lab=pdb}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l88 lab=vdd}
T {pd clamp, minimum} 1070 760 0 0 0.2 0.2 {}
C {nfet.sym} 1300 720 0 0 {name=MC3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l89 lab=ea}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l90 lab=pd}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l92 lab=vss}
T {pd clamp, minimum} 1330 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=MC4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 930 0 0 {name=l93 lab=eb}
C {devices/lab_pin.sym} -20 960 0 0 {name=l94 lab=pd}
C {devices/lab_pin.sym} 20 990 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l96 lab=vss}
T {pd clamp, minimum} 30 1000 0 0 0.2 0.2 {}
C {nfet.sym} 260 960 0 0 {name=MC5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 930 0 0 {name=l97 lab=y}
C {devices/lab_pin.sym} 240 960 0 0 {name=l98 lab=pd}
C {devices/lab_pin.sym} 280 990 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 280 960 0 0 {name=l100 lab=vss}
T {pd clamp, minimum} 290 1000 0 0 0.2 0.2 {}
C {nfet.sym} 520 960 0 0 {name=MC6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 930 0 0 {name=l101 lab=out}
C {devices/lab_pin.sym} 500 960 0 0 {name=l102 lab=pd}
C {devices/lab_pin.sym} 540 990 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 540 960 0 0 {name=l104 lab=vss}
T {out low in pd, minimum} 550 1000 0 0 0.2 0.2 {}
C {cap.sym} 0 1400 0 0 {name=CW1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l106 lab=vss}
C {cap.sym} 100 1400 0 0 {name=CW2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 1370 0 0 {name=l107 lab=pd}
C {devices/lab_pin.sym} 100 1430 0 0 {name=l108 lab=vss}
C {cap.sym} 200 1400 0 0 {name=CW3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 1370 0 0 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 200 1430 0 0 {name=l110 lab=vss}
C {cap.sym} 300 1400 0 0 {name=CW4 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l111 lab=pbias}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l112 lab=vss}
C {cap.sym} 400 1400 0 0 {name=CW5 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 1370 0 0 {name=l113 lab=inp}
C {devices/lab_pin.sym} 400 1430 0 0 {name=l114 lab=vss}
C {cap.sym} 500 1400 0 0 {name=CW6 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l115 lab=out}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l116 lab=vss}
C {cap.sym} 600 1400 0 0 {name=CW7 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l117 lab=da}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l118 lab=vss}
C {cap.sym} 700 1400 0 0 {name=CW8 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 1370 0 0 {name=l119 lab=db}
C {devices/lab_pin.sym} 700 1430 0 0 {name=l120 lab=vss}
C {cap.sym} 800 1400 0 0 {name=CW9 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 1370 0 0 {name=l121 lab=ea}
C {devices/lab_pin.sym} 800 1430 0 0 {name=l122 lab=vss}
C {cap.sym} 900 1400 0 0 {name=CW10 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l123 lab=eb}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l124 lab=vss}
C {cap.sym} 0 1520 0 0 {name=CW11 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l125 lab=pdb}
C {devices/lab_pin.sym} 0 1550 0 0 {name=l126 lab=vss}
C {cap.sym} 100 1520 0 0 {name=CW12 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 1490 0 0 {name=l127 lab=sn}
C {devices/lab_pin.sym} 100 1550 0 0 {name=l128 lab=vss}
C {cap.sym} 200 1520 0 0 {name=CW13 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 1490 0 0 {name=l129 lab=so}
C {devices/lab_pin.sym} 200 1550 0 0 {name=l130 lab=vss}
C {cap.sym} 300 1520 0 0 {name=CW14 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 1490 0 0 {name=l131 lab=sp}
C {devices/lab_pin.sym} 300 1550 0 0 {name=l132 lab=vss}
C {cap.sym} 400 1520 0 0 {name=CW15 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 1490 0 0 {name=l133 lab=y}
C {devices/lab_pin.sym} 400 1550 0 0 {name=l134 lab=vss}
T {wire loads} 0 1320 0 0 0.3 0.3 {}
