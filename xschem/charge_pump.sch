v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Icp = (34 + fine) uA x (t4 ? 40/27 : 1), fine = t3..t0, 50.4 uA at code 16, steps under 3%} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -400 -240 0 0 {name=p4 lab=cp_en}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=preset}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=up}
C {devices/ipin.sym} -400 -180 0 0 {name=p7 lab=upb}
C {devices/ipin.sym} -400 -160 0 0 {name=p8 lab=dn}
C {devices/ipin.sym} -400 -140 0 0 {name=p9 lab=dnb}
C {devices/ipin.sym} -400 -120 0 0 {name=p10 lab=iref}
C {devices/iopin.sym} -400 -100 0 0 {name=p11 lab=vctrl}
C {devices/iopin.sym} -400 -80 0 0 {name=p12 lab=vdum}
C {devices/ipin.sym} -400 -60 0 0 {name=p13 lab=t0}
C {devices/ipin.sym} -400 -40 0 0 {name=p14 lab=t1}
C {devices/ipin.sym} -400 -20 0 0 {name=p15 lab=t2}
C {devices/ipin.sym} -400 0 0 0 {name=p16 lab=t3}
C {devices/ipin.sym} -400 20 0 0 {name=p17 lab=t4}
C {pfet.sym} 0 0 0 0 {name=XPDP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pd inverter, 2 fins, static level} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=XPDN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {2 fins, static level} 290 40 0 0 0.2 0.2 {}
C {pfet.sym} 520 0 0 0 {name=XENP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=cp_enb}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=cp_en}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {cp_en inverter, 2 fins, static level} 550 40 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=XENN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=cp_enb}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=cp_en}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {2 fins, static level} 810 40 0 0 0.2 0.2 {}
C {pfet.sym} 1040 0 0 0 {name=XENGPA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=xeng_x}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 lab=cp_enb}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {en = cp_en and not pd} 1070 40 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=XENGPB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 lab=pd}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l23 lab=xeng_x}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {static level, minimum} 1330 40 0 0 0.2 0.2 {}
C {nfet.sym} 0 240 0 0 {name=XENGNA model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 lab=en}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 lab=cp_enb}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 lab=vss}
T {static level, minimum} 30 280 0 0 0.2 0.2 {}
C {nfet.sym} 260 240 0 0 {name=XENGNB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 lab=pd}
C {devices/lab_pin.sym} 280 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=vss}
T {static level, minimum} 290 280 0 0 0.2 0.2 {}
C {pfet.sym} 520 240 0 0 {name=XENBP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 210 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 500 240 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 540 270 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 0 {name=l36 lab=vdd}
T {enb, 2 fins, static level} 550 280 0 0 0.2 0.2 {}
C {nfet.sym} 780 240 0 0 {name=XENBN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 210 0 0 {name=l37 lab=enb}
C {devices/lab_pin.sym} 760 240 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 800 270 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 800 240 0 0 {name=l40 lab=vss}
T {2 fins, static level} 810 280 0 0 0.2 0.2 {}
C {pfet.sym} 1040 240 0 0 {name=XUOPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l41 lab=gu_out}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l44 lab=vdd}
T {up to vctrl, active low} 1070 280 0 0 0.2 0.2 {}
C {pfet.sym} 1300 240 0 0 {name=XUOPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l45 lab=gu_out}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l46 lab=en}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l48 lab=vdd}
T {3 fins for switch edges} 1330 280 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=XUONA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 450 0 0 {name=l49 lab=gu_out}
C {devices/lab_pin.sym} -20 480 0 0 {name=l50 lab=up}
C {devices/lab_pin.sym} 20 510 0 0 {name=l51 lab=xuo_x}
C {devices/lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {3 fins for switch edges} 30 520 0 0 0.2 0.2 {}
C {nfet.sym} 260 480 0 0 {name=XUONB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 450 0 0 {name=l53 lab=xuo_x}
C {devices/lab_pin.sym} 240 480 0 0 {name=l54 lab=en}
C {devices/lab_pin.sym} 280 510 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l56 lab=vss}
T {3 fins for switch edges} 290 520 0 0 0.2 0.2 {}
C {pfet.sym} 520 480 0 0 {name=XUDPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 lab=xud_x}
C {devices/lab_pin.sym} 500 480 0 0 {name=l58 lab=upb}
C {devices/lab_pin.sym} 540 510 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 540 480 0 0 {name=l60 lab=vdd}
T {up to vdum, active low} 550 520 0 0 0.2 0.2 {}
C {pfet.sym} 780 480 0 0 {name=XUDPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 800 450 0 0 {name=l61 lab=gu_dum}
C {devices/lab_pin.sym} 760 480 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 800 510 0 0 {name=l63 lab=xud_x}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 lab=vdd}
T {3 fins for switch edges} 810 520 0 0 0.2 0.2 {}
C {nfet.sym} 1040 480 0 0 {name=XUDNA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=gu_dum}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l66 lab=upb}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=vss}
T {3 fins for switch edges} 1070 520 0 0 0.2 0.2 {}
C {nfet.sym} 1300 480 0 0 {name=XUDNB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l69 lab=gu_dum}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l70 lab=enb}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l72 lab=vss}
T {3 fins for switch edges} 1330 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=XDOPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 690 0 0 {name=l73 lab=xdo_x}
C {devices/lab_pin.sym} -20 720 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 20 750 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 0 {name=l76 lab=vdd}
T {dn to vctrl, active high} 30 760 0 0 0.2 0.2 {}
C {pfet.sym} 260 720 0 0 {name=XDOPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 690 0 0 {name=l77 lab=gd_out}
C {devices/lab_pin.sym} 240 720 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 280 750 0 0 {name=l79 lab=xdo_x}
C {devices/lab_pin.sym} 280 720 0 0 {name=l80 lab=vdd}
T {3 fins for switch edges} 290 760 0 0 0.2 0.2 {}
C {nfet.sym} 520 720 0 0 {name=XDONA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 540 690 0 0 {name=l81 lab=gd_out}
C {devices/lab_pin.sym} 500 720 0 0 {name=l82 lab=dnb}
C {devices/lab_pin.sym} 540 750 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 540 720 0 0 {name=l84 lab=vss}
T {3 fins for switch edges} 550 760 0 0 0.2 0.2 {}
C {nfet.sym} 780 720 0 0 {name=XDONB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 800 690 0 0 {name=l85 lab=gd_out}
C {devices/lab_pin.sym} 760 720 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 800 750 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 800 720 0 0 {name=l88 lab=vss}
T {3 fins for switch edges} 810 760 0 0 0.2 0.2 {}
C {pfet.sym} 1040 720 0 0 {name=XDDPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l89 lab=gd_dum}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l90 lab=dn}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l92 lab=vdd}
T {dn to vdum, active high} 1070 760 0 0 0.2 0.2 {}
C {pfet.sym} 1300 720 0 0 {name=XDDPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l93 lab=gd_dum}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l96 lab=vdd}
T {3 fins for switch edges} 1330 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=XDDNA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=gd_dum}
C {devices/lab_pin.sym} -20 960 0 0 {name=l98 lab=dn}
C {devices/lab_pin.sym} 20 990 0 0 {name=l99 lab=xdd_x}
C {devices/lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
T {3 fins for switch edges} 30 1000 0 0 0.2 0.2 {}
C {nfet.sym} 260 960 0 0 {name=XDDNB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 280 930 0 0 {name=l101 lab=xdd_x}
C {devices/lab_pin.sym} 240 960 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 280 990 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 280 960 0 0 {name=l104 lab=vss}
T {3 fins for switch edges} 290 1000 0 0 0.2 0.2 {}
C {pfet.sym} 520 960 0 0 {name=XT0P model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 930 0 0 {name=l105 lab=t0b}
C {devices/lab_pin.sym} 500 960 0 0 {name=l106 lab=t0}
C {devices/lab_pin.sym} 540 990 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 540 960 0 0 {name=l108 lab=vdd}
T {t0 inverter, 1 fin, static level} 550 1000 0 0 0.2 0.2 {}
C {nfet.sym} 780 960 0 0 {name=XT0N model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l109 lab=t0b}
C {devices/lab_pin.sym} 760 960 0 0 {name=l110 lab=t0}
C {devices/lab_pin.sym} 800 990 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 800 960 0 0 {name=l112 lab=vss}
T {1 fin, static level} 810 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1040 960 0 0 {name=XT1P model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l113 lab=t1b}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l114 lab=t1}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l116 lab=vdd}
T {t1 inverter, 1 fin, static level} 1070 1000 0 0 0.2 0.2 {}
C {nfet.sym} 1300 960 0 0 {name=XT1N model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l117 lab=t1b}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l118 lab=t1}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l120 lab=vss}
T {1 fin, static level} 1330 1000 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=XT2P model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l121 lab=t2b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l122 lab=t2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l124 lab=vdd}
T {t2 inverter, 1 fin, static level} 30 1240 0 0 0.2 0.2 {}
C {nfet.sym} 260 1200 0 0 {name=XT2N model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l125 lab=t2b}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l126 lab=t2}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l128 lab=vss}
T {1 fin, static level} 290 1240 0 0 0.2 0.2 {}
C {pfet.sym} 520 1200 0 0 {name=XT3P model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l129 lab=t3b}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l130 lab=t3}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l132 lab=vdd}
T {t3 inverter, 1 fin, static level} 550 1240 0 0 0.2 0.2 {}
C {nfet.sym} 780 1200 0 0 {name=XT3N model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l133 lab=t3b}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l134 lab=t3}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l136 lab=vss}
T {1 fin, static level} 810 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=MR1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l137 lab=ra}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l138 lab=iref}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l140 lab=vss}
T {reference unit, 5 uA} 1070 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1200 0 0 {name=MR2 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l141 lab=ra}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l142 lab=iref}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l144 lab=vss}
T {reference unit, 5 uA} 1330 1240 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=MR3 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l145 lab=pa}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l146 lab=pdb}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l147 lab=ra}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
T {pd cut, low drop} 30 1480 0 0 0.2 0.2 {}
C {pfet.sym} 260 1440 0 0 {name=MPA model=pmos_rvt l=40n nfin=27}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l149 lab=pa}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l150 lab=pa}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l152 lab=vdd}
T {sets nominal Icp, 10 uA in} 290 1480 0 0 0.2 0.2 {}
C {pfet.sym} 520 1440 0 0 {name=MPX model=pmos_rvt l=40n nfin=13}
C {devices/lab_pin.sym} 540 1410 0 0 {name=l153 lab=px}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l154 lab=pa}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 540 1440 0 0 {name=l156 lab=vdd}
T {coarse leg, 40/27} 550 1480 0 0 0.2 0.2 {}
C {pfet.sym} 780 1440 0 0 {name=MSX model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 800 1410 0 0 {name=l157 lab=pa}
C {devices/lab_pin.sym} 760 1440 0 0 {name=l158 lab=t4}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l159 lab=px}
C {devices/lab_pin.sym} 800 1440 0 0 {name=l160 lab=vdd}
T {t4 low keeps MPX in} 810 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=MPC1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1410 0 0 {name=l161 lab=pa}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l162 lab=pdb}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1060 1440 0 0 {name=l164 lab=vdd}
T {pd clamp, minimum} 1070 1480 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1440 0 0 {name=MDB model=pmos_rvt l=40n nfin=34}
C {devices/lab_pin.sym} 1320 1410 0 0 {name=l165 lab=nb}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l166 lab=pa}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l168 lab=vdd}
T {base, 34 fine units} 1330 1480 0 0 0.2 0.2 {}
C {pfet.sym} 0 1680 0 0 {name=MD0 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l169 lab=dt0}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l170 lab=pa}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l172 lab=vdd}
T {trim bit 0, 1 unit} 30 1720 0 0 0.2 0.2 {}
C {pfet.sym} 260 1680 0 0 {name=MS0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 280 1650 0 0 {name=l173 lab=nb}
C {devices/lab_pin.sym} 240 1680 0 0 {name=l174 lab=t0b}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l175 lab=dt0}
C {devices/lab_pin.sym} 280 1680 0 0 {name=l176 lab=vdd}
T {trim switch, low drop} 290 1720 0 0 0.2 0.2 {}
C {pfet.sym} 520 1680 0 0 {name=MD1 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 540 1650 0 0 {name=l177 lab=dt1}
C {devices/lab_pin.sym} 500 1680 0 0 {name=l178 lab=pa}
C {devices/lab_pin.sym} 540 1710 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 540 1680 0 0 {name=l180 lab=vdd}
T {trim bit 1, 2 units} 550 1720 0 0 0.2 0.2 {}
C {pfet.sym} 780 1680 0 0 {name=MS1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 800 1650 0 0 {name=l181 lab=nb}
C {devices/lab_pin.sym} 760 1680 0 0 {name=l182 lab=t1b}
C {devices/lab_pin.sym} 800 1710 0 0 {name=l183 lab=dt1}
C {devices/lab_pin.sym} 800 1680 0 0 {name=l184 lab=vdd}
T {trim switch, low drop} 810 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1680 0 0 {name=MD2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1060 1650 0 0 {name=l185 lab=dt2}
C {devices/lab_pin.sym} 1020 1680 0 0 {name=l186 lab=pa}
C {devices/lab_pin.sym} 1060 1710 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1060 1680 0 0 {name=l188 lab=vdd}
T {trim bit 2, 4 units} 1070 1720 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1680 0 0 {name=MS2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1650 0 0 {name=l189 lab=nb}
C {devices/lab_pin.sym} 1280 1680 0 0 {name=l190 lab=t2b}
C {devices/lab_pin.sym} 1320 1710 0 0 {name=l191 lab=dt2}
C {devices/lab_pin.sym} 1320 1680 0 0 {name=l192 lab=vdd}
T {trim switch, low drop} 1330 1720 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=MD3 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l193 lab=dt3}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l194 lab=pa}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l196 lab=vdd}
T {trim bit 3, 8 units} 30 1960 0 0 0.2 0.2 {}
C {pfet.sym} 260 1920 0 0 {name=MS3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 280 1890 0 0 {name=l197 lab=nb}
C {devices/lab_pin.sym} 240 1920 0 0 {name=l198 lab=t3b}
C {devices/lab_pin.sym} 280 1950 0 0 {name=l199 lab=dt3}
C {devices/lab_pin.sym} 280 1920 0 0 {name=l200 lab=vdd}
T {trim switch, low drop} 290 1960 0 0 0.2 0.2 {}
C {nfet.sym} 520 1920 0 0 {name=MNB model=nmos_rvt l=80n nfin=16}
C {devices/lab_pin.sym} 540 1890 0 0 {name=l201 lab=nb}
C {devices/lab_pin.sym} 500 1920 0 0 {name=l202 lab=nb}
C {devices/lab_pin.sym} 540 1950 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 540 1920 0 0 {name=l204 lab=vss}
T {DAC sum diode, long} 550 1960 0 0 0.2 0.2 {}
C {nfet.sym} 780 1920 0 0 {name=MNC1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l205 lab=nb}
C {devices/lab_pin.sym} 760 1920 0 0 {name=l206 lab=pd}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l207 lab=vss}
C {devices/lab_pin.sym} 800 1920 0 0 {name=l208 lab=vss}
T {pd clamp, minimum} 810 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1920 0 0 {name=MNU model=nmos_rvt l=80n nfin=16}
C {devices/lab_pin.sym} 1060 1890 0 0 {name=l209 lab=pc}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l210 lab=nb}
C {devices/lab_pin.sym} 1060 1950 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1060 1920 0 0 {name=l212 lab=vss}
T {copy of MNB for up} 1070 1960 0 0 0.2 0.2 {}
C {pfet.sym} 1300 1920 0 0 {name=MPCD model=pmos_rvt l=80n nfin=32}
C {devices/lab_pin.sym} 1320 1890 0 0 {name=l213 lab=pc}
C {devices/lab_pin.sym} 1280 1920 0 0 {name=l214 lab=pc}
C {devices/lab_pin.sym} 1320 1950 0 0 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1320 1920 0 0 {name=l216 lab=vdd}
T {up diode, long} 1330 1960 0 0 0.2 0.2 {}
C {pfet.sym} 0 2160 0 0 {name=MPC2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l217 lab=pc}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l218 lab=pdb}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l220 lab=vdd}
T {pd clamp, minimum} 30 2200 0 0 0.2 0.2 {}
C {pfet.sym} 260 2160 0 0 {name=MUP model=pmos_rvt l=80n nfin=128}
C {devices/lab_pin.sym} 280 2130 0 0 {name=l221 lab=xu}
C {devices/lab_pin.sym} 240 2160 0 0 {name=l222 lab=pc}
C {devices/lab_pin.sym} 280 2190 0 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 280 2160 0 0 {name=l224 lab=vdd}
T {up source, 4x MPCD} 290 2200 0 0 0.2 0.2 {}
C {nfet.sym} 520 2160 0 0 {name=MDN model=nmos_rvt l=80n nfin=64}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l225 lab=xd}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l226 lab=nb}
C {devices/lab_pin.sym} 540 2190 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 540 2160 0 0 {name=l228 lab=vss}
T {dn sink, 4x MNB} 550 2200 0 0 0.2 0.2 {}
C {pfet.sym} 780 2160 0 0 {name=MUO model=pmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 800 2130 0 0 {name=l229 lab=vctrl}
C {devices/lab_pin.sym} 760 2160 0 0 {name=l230 lab=gu_out}
C {devices/lab_pin.sym} 800 2190 0 0 {name=l231 lab=xu}
C {devices/lab_pin.sym} 800 2160 0 0 {name=l232 lab=vdd}
T {up into vctrl, low drop} 810 2200 0 0 0.2 0.2 {}
C {pfet.sym} 1040 2160 0 0 {name=MUD model=pmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l233 lab=vdum}
C {devices/lab_pin.sym} 1020 2160 0 0 {name=l234 lab=gu_dum}
C {devices/lab_pin.sym} 1060 2190 0 0 {name=l235 lab=xu}
C {devices/lab_pin.sym} 1060 2160 0 0 {name=l236 lab=vdd}
T {up to vdum, as MUO} 1070 2200 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2160 0 0 {name=MDO model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 1320 2130 0 0 {name=l237 lab=vctrl}
C {devices/lab_pin.sym} 1280 2160 0 0 {name=l238 lab=gd_out}
C {devices/lab_pin.sym} 1320 2190 0 0 {name=l239 lab=xd}
C {devices/lab_pin.sym} 1320 2160 0 0 {name=l240 lab=vss}
T {dn from vctrl, low drop} 1330 2200 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=MDD model=nmos_slvt l=20n nfin=16}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l241 lab=vdum}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l242 lab=gd_dum}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l243 lab=xd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l244 lab=vss}
T {dn to vdum, as MDO} 30 2440 0 0 0.2 0.2 {}
C {pfet.sym} 260 2400 0 0 {name=XPRPA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2370 0 0 {name=l245 lab=xpr_x}
C {devices/lab_pin.sym} 240 2400 0 0 {name=l246 lab=preb_in}
C {devices/lab_pin.sym} 280 2430 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l248 lab=vdd}
T {preset and not pd} 290 2440 0 0 0.2 0.2 {}
C {pfet.sym} 520 2400 0 0 {name=XPRPB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2370 0 0 {name=l249 lab=pre}
C {devices/lab_pin.sym} 500 2400 0 0 {name=l250 lab=pd}
C {devices/lab_pin.sym} 540 2430 0 0 {name=l251 lab=xpr_x}
C {devices/lab_pin.sym} 540 2400 0 0 {name=l252 lab=vdd}
T {static level, minimum} 550 2440 0 0 0.2 0.2 {}
C {nfet.sym} 780 2400 0 0 {name=XPRNA model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l253 lab=pre}
C {devices/lab_pin.sym} 760 2400 0 0 {name=l254 lab=preb_in}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 800 2400 0 0 {name=l256 lab=vss}
T {static level, minimum} 810 2440 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2400 0 0 {name=XPRNB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l257 lab=pre}
C {devices/lab_pin.sym} 1020 2400 0 0 {name=l258 lab=pd}
C {devices/lab_pin.sym} 1060 2430 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1060 2400 0 0 {name=l260 lab=vss}
T {static level, minimum} 1070 2440 0 0 0.2 0.2 {}
C {pfet.sym} 1300 2400 0 0 {name=XPIP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l261 lab=preb_in}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l262 lab=preset}
C {devices/lab_pin.sym} 1320 2430 0 0 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 1320 2400 0 0 {name=l264 lab=vdd}
T {preset inverter, 2 fins, static level} 1330 2440 0 0 0.2 0.2 {}
C {nfet.sym} 0 2640 0 0 {name=XPIN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l265 lab=preb_in}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l266 lab=preset}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l268 lab=vss}
T {2 fins, static level} 30 2680 0 0 0.2 0.2 {}
C {pfet.sym} 260 2640 0 0 {name=XPBP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l269 lab=preb}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l270 lab=pre}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l272 lab=vdd}
T {preset complement, 2 fins, static level} 290 2680 0 0 0.2 0.2 {}
C {nfet.sym} 520 2640 0 0 {name=XPBN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 2610 0 0 {name=l273 lab=preb}
C {devices/lab_pin.sym} 500 2640 0 0 {name=l274 lab=pre}
C {devices/lab_pin.sym} 540 2670 0 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 540 2640 0 0 {name=l276 lab=vss}
T {2 fins, static level} 550 2680 0 0 0.2 0.2 {}
C {pfet.sym} 780 2640 0 0 {name=MHT model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 800 2610 0 0 {name=l277 lab=mtop}
C {devices/lab_pin.sym} 760 2640 0 0 {name=l278 lab=preb}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l279 lab=vdd}
C {devices/lab_pin.sym} 800 2640 0 0 {name=l280 lab=vdd}
T {header, drop as MFT} 810 2680 0 0 0.2 0.2 {}
C {res.sym} 1040 2640 0 0 {name=RT value=\{2k*res_scale\}}
C {devices/lab_pin.sym} 1040 2610 0 0 {name=l281 lab=mtop}
C {devices/lab_pin.sym} 1040 2670 0 0 {name=l282 lab=vmid}
T {divider half, 1k source} 1070 2680 0 0 0.2 0.2 {}
C {res.sym} 1300 2640 0 0 {name=RB value=\{2k*res_scale\}}
C {devices/lab_pin.sym} 1300 2610 0 0 {name=l283 lab=vmid}
C {devices/lab_pin.sym} 1300 2670 0 0 {name=l284 lab=mbot}
T {divider half, 1k source} 1330 2680 0 0 0.2 0.2 {}
C {nfet.sym} 0 2880 0 0 {name=MFT model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l285 lab=mbot}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l286 lab=pre}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l288 lab=vss}
T {footer, 175 uA in preset} 30 2920 0 0 0.2 0.2 {}
C {nfet.sym} 260 2880 0 0 {name=MGN model=nmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l289 lab=vctrl}
C {devices/lab_pin.sym} 240 2880 0 0 {name=l290 lab=pre}
C {devices/lab_pin.sym} 280 2910 0 0 {name=l291 lab=vmid}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l292 lab=vss}
T {preset switch, small against R} 290 2920 0 0 0.2 0.2 {}
C {pfet.sym} 520 2880 0 0 {name=MGP model=pmos_lvt l=20n nfin=16}
C {devices/lab_pin.sym} 540 2850 0 0 {name=l293 lab=vctrl}
C {devices/lab_pin.sym} 500 2880 0 0 {name=l294 lab=preb}
C {devices/lab_pin.sym} 540 2910 0 0 {name=l295 lab=vmid}
C {devices/lab_pin.sym} 540 2880 0 0 {name=l296 lab=vdd}
T {preset switch, as MGN} 550 2920 0 0 0.2 0.2 {}
C {cap.sym} 0 3320 0 0 {name=CW1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3290 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 0 3350 0 0 {name=l298 lab=vss}
C {cap.sym} 100 3320 0 0 {name=CW2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 3290 0 0 {name=l299 lab=pd}
C {devices/lab_pin.sym} 100 3350 0 0 {name=l300 lab=vss}
C {cap.sym} 200 3320 0 0 {name=CW3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 3290 0 0 {name=l301 lab=cp_en}
C {devices/lab_pin.sym} 200 3350 0 0 {name=l302 lab=vss}
C {cap.sym} 300 3320 0 0 {name=CW4 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 3290 0 0 {name=l303 lab=preset}
C {devices/lab_pin.sym} 300 3350 0 0 {name=l304 lab=vss}
C {cap.sym} 400 3320 0 0 {name=CW5 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 3290 0 0 {name=l305 lab=up}
C {devices/lab_pin.sym} 400 3350 0 0 {name=l306 lab=vss}
C {cap.sym} 500 3320 0 0 {name=CW6 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 3290 0 0 {name=l307 lab=upb}
C {devices/lab_pin.sym} 500 3350 0 0 {name=l308 lab=vss}
C {cap.sym} 600 3320 0 0 {name=CW7 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 3290 0 0 {name=l309 lab=dn}
C {devices/lab_pin.sym} 600 3350 0 0 {name=l310 lab=vss}
C {cap.sym} 700 3320 0 0 {name=CW8 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 3290 0 0 {name=l311 lab=dnb}
C {devices/lab_pin.sym} 700 3350 0 0 {name=l312 lab=vss}
C {cap.sym} 800 3320 0 0 {name=CW9 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 3290 0 0 {name=l313 lab=iref}
C {devices/lab_pin.sym} 800 3350 0 0 {name=l314 lab=vss}
C {cap.sym} 900 3320 0 0 {name=CW10 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 3290 0 0 {name=l315 lab=vctrl}
C {devices/lab_pin.sym} 900 3350 0 0 {name=l316 lab=vss}
C {cap.sym} 0 3440 0 0 {name=CW11 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3410 0 0 {name=l317 lab=vdum}
C {devices/lab_pin.sym} 0 3470 0 0 {name=l318 lab=vss}
C {cap.sym} 100 3440 0 0 {name=CW12 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 3410 0 0 {name=l319 lab=t0}
C {devices/lab_pin.sym} 100 3470 0 0 {name=l320 lab=vss}
C {cap.sym} 200 3440 0 0 {name=CW13 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 3410 0 0 {name=l321 lab=t1}
C {devices/lab_pin.sym} 200 3470 0 0 {name=l322 lab=vss}
C {cap.sym} 300 3440 0 0 {name=CW14 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 3410 0 0 {name=l323 lab=t2}
C {devices/lab_pin.sym} 300 3470 0 0 {name=l324 lab=vss}
C {cap.sym} 400 3440 0 0 {name=CW15 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 3410 0 0 {name=l325 lab=t3}
C {devices/lab_pin.sym} 400 3470 0 0 {name=l326 lab=vss}
C {cap.sym} 500 3440 0 0 {name=CW16 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 3410 0 0 {name=l327 lab=t4}
C {devices/lab_pin.sym} 500 3470 0 0 {name=l328 lab=vss}
C {cap.sym} 600 3440 0 0 {name=CW17 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 3410 0 0 {name=l329 lab=cp_enb}
C {devices/lab_pin.sym} 600 3470 0 0 {name=l330 lab=vss}
C {cap.sym} 700 3440 0 0 {name=CW18 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 3410 0 0 {name=l331 lab=dt0}
C {devices/lab_pin.sym} 700 3470 0 0 {name=l332 lab=vss}
C {cap.sym} 800 3440 0 0 {name=CW19 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 3410 0 0 {name=l333 lab=dt1}
C {devices/lab_pin.sym} 800 3470 0 0 {name=l334 lab=vss}
C {cap.sym} 900 3440 0 0 {name=CW20 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 3410 0 0 {name=l335 lab=dt2}
C {devices/lab_pin.sym} 900 3470 0 0 {name=l336 lab=vss}
C {cap.sym} 0 3560 0 0 {name=CW21 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3530 0 0 {name=l337 lab=dt3}
C {devices/lab_pin.sym} 0 3590 0 0 {name=l338 lab=vss}
C {cap.sym} 100 3560 0 0 {name=CW22 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 3530 0 0 {name=l339 lab=en}
C {devices/lab_pin.sym} 100 3590 0 0 {name=l340 lab=vss}
C {cap.sym} 200 3560 0 0 {name=CW23 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 3530 0 0 {name=l341 lab=enb}
C {devices/lab_pin.sym} 200 3590 0 0 {name=l342 lab=vss}
C {cap.sym} 300 3560 0 0 {name=CW24 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 3530 0 0 {name=l343 lab=gd_dum}
C {devices/lab_pin.sym} 300 3590 0 0 {name=l344 lab=vss}
C {cap.sym} 400 3560 0 0 {name=CW25 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 3530 0 0 {name=l345 lab=gd_out}
C {devices/lab_pin.sym} 400 3590 0 0 {name=l346 lab=vss}
C {cap.sym} 500 3560 0 0 {name=CW26 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 3530 0 0 {name=l347 lab=gu_dum}
C {devices/lab_pin.sym} 500 3590 0 0 {name=l348 lab=vss}
C {cap.sym} 600 3560 0 0 {name=CW27 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 3530 0 0 {name=l349 lab=gu_out}
C {devices/lab_pin.sym} 600 3590 0 0 {name=l350 lab=vss}
C {cap.sym} 700 3560 0 0 {name=CW28 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 3530 0 0 {name=l351 lab=mbot}
C {devices/lab_pin.sym} 700 3590 0 0 {name=l352 lab=vss}
C {cap.sym} 800 3560 0 0 {name=CW29 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 3530 0 0 {name=l353 lab=mtop}
C {devices/lab_pin.sym} 800 3590 0 0 {name=l354 lab=vss}
C {cap.sym} 900 3560 0 0 {name=CW30 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 3530 0 0 {name=l355 lab=nb}
C {devices/lab_pin.sym} 900 3590 0 0 {name=l356 lab=vss}
C {cap.sym} 0 3680 0 0 {name=CW31 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3650 0 0 {name=l357 lab=pa}
C {devices/lab_pin.sym} 0 3710 0 0 {name=l358 lab=vss}
C {cap.sym} 100 3680 0 0 {name=CW32 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 3650 0 0 {name=l359 lab=pc}
C {devices/lab_pin.sym} 100 3710 0 0 {name=l360 lab=vss}
C {cap.sym} 200 3680 0 0 {name=CW33 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 3650 0 0 {name=l361 lab=pdb}
C {devices/lab_pin.sym} 200 3710 0 0 {name=l362 lab=vss}
C {cap.sym} 300 3680 0 0 {name=CW34 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 3650 0 0 {name=l363 lab=pre}
C {devices/lab_pin.sym} 300 3710 0 0 {name=l364 lab=vss}
C {cap.sym} 400 3680 0 0 {name=CW35 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 3650 0 0 {name=l365 lab=preb}
C {devices/lab_pin.sym} 400 3710 0 0 {name=l366 lab=vss}
C {cap.sym} 500 3680 0 0 {name=CW36 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 3650 0 0 {name=l367 lab=preb_in}
C {devices/lab_pin.sym} 500 3710 0 0 {name=l368 lab=vss}
C {cap.sym} 600 3680 0 0 {name=CW37 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 3650 0 0 {name=l369 lab=px}
C {devices/lab_pin.sym} 600 3710 0 0 {name=l370 lab=vss}
C {cap.sym} 700 3680 0 0 {name=CW38 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 3650 0 0 {name=l371 lab=ra}
C {devices/lab_pin.sym} 700 3710 0 0 {name=l372 lab=vss}
C {cap.sym} 800 3680 0 0 {name=CW39 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 3650 0 0 {name=l373 lab=t0b}
C {devices/lab_pin.sym} 800 3710 0 0 {name=l374 lab=vss}
C {cap.sym} 900 3680 0 0 {name=CW40 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 3650 0 0 {name=l375 lab=t1b}
C {devices/lab_pin.sym} 900 3710 0 0 {name=l376 lab=vss}
C {cap.sym} 0 3800 0 0 {name=CW41 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3770 0 0 {name=l377 lab=t2b}
C {devices/lab_pin.sym} 0 3830 0 0 {name=l378 lab=vss}
C {cap.sym} 100 3800 0 0 {name=CW42 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 3770 0 0 {name=l379 lab=t3b}
C {devices/lab_pin.sym} 100 3830 0 0 {name=l380 lab=vss}
C {cap.sym} 200 3800 0 0 {name=CW43 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 3770 0 0 {name=l381 lab=vmid}
C {devices/lab_pin.sym} 200 3830 0 0 {name=l382 lab=vss}
C {cap.sym} 300 3800 0 0 {name=CW44 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 3770 0 0 {name=l383 lab=xd}
C {devices/lab_pin.sym} 300 3830 0 0 {name=l384 lab=vss}
C {cap.sym} 400 3800 0 0 {name=CW45 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 3770 0 0 {name=l385 lab=xdd_x}
C {devices/lab_pin.sym} 400 3830 0 0 {name=l386 lab=vss}
C {cap.sym} 500 3800 0 0 {name=CW46 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 3770 0 0 {name=l387 lab=xdo_x}
C {devices/lab_pin.sym} 500 3830 0 0 {name=l388 lab=vss}
C {cap.sym} 600 3800 0 0 {name=CW47 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 3770 0 0 {name=l389 lab=xeng_x}
C {devices/lab_pin.sym} 600 3830 0 0 {name=l390 lab=vss}
C {cap.sym} 700 3800 0 0 {name=CW48 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 3770 0 0 {name=l391 lab=xpr_x}
C {devices/lab_pin.sym} 700 3830 0 0 {name=l392 lab=vss}
C {cap.sym} 800 3800 0 0 {name=CW49 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 3770 0 0 {name=l393 lab=xu}
C {devices/lab_pin.sym} 800 3830 0 0 {name=l394 lab=vss}
C {cap.sym} 900 3800 0 0 {name=CW50 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 3770 0 0 {name=l395 lab=xud_x}
C {devices/lab_pin.sym} 900 3830 0 0 {name=l396 lab=vss}
C {cap.sym} 0 3920 0 0 {name=CW51 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 3890 0 0 {name=l397 lab=xuo_x}
C {devices/lab_pin.sym} 0 3950 0 0 {name=l398 lab=vss}
T {wire loads} 0 3240 0 0 0.3 0.3 {}
