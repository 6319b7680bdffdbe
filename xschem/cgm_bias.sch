v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 -240 0 0 {name=p4 lab=iref}
C {devices/opin.sym} -400 -220 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=pbias}
C {pfet.sym} 0 0 0 0 {name=MI1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=pdb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {pd inverter, static} 30 40 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=MI2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=pdb}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 lab=pd}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {static level} 290 40 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=MN1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 540 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {core diode, one unit} 550 40 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=MN2 model=nmos_rvt l=40n nfin=16}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=pg}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 800 30 0 0 {name=l15 lab=ns}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {K = 4 against MN1} 810 40 0 0 0.2 0.2 {}
C {res.sym} 1040 0 0 0 {name=R1 value=\{9.62k*res_scale\}}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l17 lab=ns}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l18 lab=vss}
T {sets PTAT current} 1070 40 0 0 0.2 0.2 {}
C {pfet.sym} 1300 0 0 0 {name=MP1 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l20 lab=pg}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l22 lab=vdd}
T {long for output resistance} 1330 40 0 0 0.2 0.2 {}
C {pfet.sym} 0 240 0 0 {name=MP2 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 20 210 0 0 {name=l23 lab=pg}
C {devices/lab_pin.sym} -20 240 0 0 {name=l24 lab=pg}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 240 0 0 {name=l26 lab=vdd}
T {core mirror diode, as MP1} 30 280 0 0 0.2 0.2 {}
C {pfet.sym} 260 240 0 0 {name=MS2 model=pmos_rvt l=500n nfin=1}
C {devices/lab_pin.sym} 280 210 0 0 {name=l27 lab=su}
C {devices/lab_pin.sym} 240 240 0 0 {name=l28 lab=pd}
C {devices/lab_pin.sym} 280 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 280 240 0 0 {name=l30 lab=vdd}
T {weak pull-up, long} 290 280 0 0 0.2 0.2 {}
C {nfet.sym} 520 240 0 0 {name=MS3 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 540 210 0 0 {name=l31 lab=su}
C {devices/lab_pin.sym} 500 240 0 0 {name=l32 lab=n1}
C {devices/lab_pin.sym} 540 270 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 540 240 0 0 {name=l34 lab=vss}
T {outpulls MS2 when running} 550 280 0 0 0.2 0.2 {}
C {nfet.sym} 780 240 0 0 {name=MS1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 210 0 0 {name=l35 lab=pg}
C {devices/lab_pin.sym} 760 240 0 0 {name=l36 lab=su}
C {devices/lab_pin.sym} 800 270 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 800 240 0 0 {name=l38 lab=vss}
T {kicks the core, small} 810 280 0 0 0.2 0.2 {}
C {pfet.sym} 1040 240 0 0 {name=MP4 model=pmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l40 lab=pg}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1060 240 0 0 {name=l42 lab=vdd}
T {quarter of core current} 1070 280 0 0 0.2 0.2 {}
C {nfet.sym} 1300 240 0 0 {name=MN3 model=nmos_rvt l=40n nfin=16}
C {devices/lab_pin.sym} 1320 210 0 0 {name=l43 lab=b}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l44 lab=a}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l46 lab=vss}
T {deep subthreshold, steep CTAT} 1330 280 0 0 0.2 0.2 {}
C {res.sym} 0 480 0 0 {name=R2 value=\{72.1k*res_scale\}}
C {devices/lab_pin.sym} 0 450 0 0 {name=l47 lab=a}
C {devices/lab_pin.sym} 0 510 0 0 {name=l48 lab=vss}
T {CTAT current Va/R2} 30 520 0 0 0.2 0.2 {}
C {nfet.sym} 260 480 0 0 {name=MN6 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 280 450 0 0 {name=l49 lab=c}
C {devices/lab_pin.sym} 240 480 0 0 {name=l50 lab=b}
C {devices/lab_pin.sym} 280 510 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l52 lab=vss}
T {loop inverter, one unit} 290 520 0 0 0.2 0.2 {}
C {cap.sym} 520 480 0 0 {name=CB value=\{0.25p*cap_scale\}}
C {devices/lab_pin.sym} 520 450 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 520 510 0 0 {name=l54 lab=vss}
T {dominant pole of the CTAT loop} 550 520 0 0 0.2 0.2 {}
C {nfet.sym} 780 480 0 0 {name=MS4 model=nmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 800 450 0 0 {name=l55 lab=pdb}
C {devices/lab_pin.sym} 760 480 0 0 {name=l56 lab=c}
C {devices/lab_pin.sym} 800 510 0 0 {name=l57 lab=b}
C {devices/lab_pin.sym} 800 480 0 0 {name=l58 lab=vss}
T {lifts b while c is high} 810 520 0 0 0.2 0.2 {}
C {pfet.sym} 1040 480 0 0 {name=MP7 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l59 lab=c}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l60 lab=c}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l62 lab=vdd}
T {CTAT mirror diode, long} 1070 520 0 0 0.2 0.2 {}
C {pfet.sym} 1300 480 0 0 {name=MP8 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l63 lab=a}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l64 lab=c}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l66 lab=vdd}
T {feeds R2, as MP7} 1330 520 0 0 0.2 0.2 {}
C {pfet.sym} 0 720 0 0 {name=MO1 model=pmos_rvt l=80n nfin=5}
C {devices/lab_pin.sym} 20 690 0 0 {name=l67 lab=iref}
C {devices/lab_pin.sym} -20 720 0 0 {name=l68 lab=pg}
C {devices/lab_pin.sym} 20 750 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 20 720 0 0 {name=l70 lab=vdd}
T {PTAT weight, 5/4 of core} 30 760 0 0 0.2 0.2 {}
C {pfet.sym} 260 720 0 0 {name=MO2 model=pmos_rvt l=80n nfin=15}
C {devices/lab_pin.sym} 280 690 0 0 {name=l71 lab=iref}
C {devices/lab_pin.sym} 240 720 0 0 {name=l72 lab=c}
C {devices/lab_pin.sym} 280 750 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 280 720 0 0 {name=l74 lab=vdd}
T {CTAT weight, flat at 15/5} 290 760 0 0 0.2 0.2 {}
C {nfet.sym} 520 720 0 0 {name=MB1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 540 690 0 0 {name=l75 lab=iref}
C {devices/lab_pin.sym} 500 720 0 0 {name=l76 lab=iref}
C {devices/lab_pin.sym} 540 750 0 0 {name=l77 lab=vss}
C {devices/lab_pin.sym} 540 720 0 0 {name=l78 lab=vss}
T {reference unit, 5 uA} 550 760 0 0 0.2 0.2 {}
C {nfet.sym} 780 720 0 0 {name=MB2 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 800 690 0 0 {name=l79 lab=iref}
C {devices/lab_pin.sym} 760 720 0 0 {name=l80 lab=iref}
C {devices/lab_pin.sym} 800 750 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 800 720 0 0 {name=l82 lab=vss}
T {reference unit, 5 uA} 810 760 0 0 0.2 0.2 {}
C {nfet.sym} 1040 720 0 0 {name=MB3 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l83 lab=iref}
C {devices/lab_pin.sym} 1020 720 0 0 {name=l84 lab=iref}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l86 lab=vss}
T {reference unit, 5 uA} 1070 760 0 0 0.2 0.2 {}
C {nfet.sym} 1300 720 0 0 {name=MB4 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1320 690 0 0 {name=l87 lab=iref}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l88 lab=iref}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l90 lab=vss}
T {reference unit, 5 uA} 1330 760 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=MT1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 930 0 0 {name=l91 lab=pbias}
C {devices/lab_pin.sym} -20 960 0 0 {name=l92 lab=iref}
C {devices/lab_pin.sym} 20 990 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 20 960 0 0 {name=l94 lab=vss}
T {one unit from iref} 30 1000 0 0 0.2 0.2 {}
C {pfet.sym} 260 960 0 0 {name=MT2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 280 930 0 0 {name=l95 lab=pbias}
C {devices/lab_pin.sym} 240 960 0 0 {name=l96 lab=pbias}
C {devices/lab_pin.sym} 280 990 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 280 960 0 0 {name=l98 lab=vdd}
T {pbias diode, 5 uA unit} 290 1000 0 0 0.2 0.2 {}
C {pfet.sym} 520 960 0 0 {name=MT3 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 540 930 0 0 {name=l99 lab=nbias}
C {devices/lab_pin.sym} 500 960 0 0 {name=l100 lab=pbias}
C {devices/lab_pin.sym} 540 990 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 540 960 0 0 {name=l102 lab=vdd}
T {copy of MT2} 550 1000 0 0 0.2 0.2 {}
C {nfet.sym} 780 960 0 0 {name=MT4 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 800 930 0 0 {name=l103 lab=nbias}
C {devices/lab_pin.sym} 760 960 0 0 {name=l104 lab=nbias}
C {devices/lab_pin.sym} 800 990 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 800 960 0 0 {name=l106 lab=vss}
T {nbias diode, 5 uA unit} 810 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1040 960 0 0 {name=MD1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 930 0 0 {name=l107 lab=pg}
C {devices/lab_pin.sym} 1020 960 0 0 {name=l108 lab=pdb}
C {devices/lab_pin.sym} 1060 990 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1060 960 0 0 {name=l110 lab=vdd}
T {core off, minimum} 1070 1000 0 0 0.2 0.2 {}
C {pfet.sym} 1300 960 0 0 {name=MD2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l111 lab=c}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l112 lab=pdb}
C {devices/lab_pin.sym} 1320 990 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1320 960 0 0 {name=l114 lab=vdd}
T {CTAT off, minimum} 1330 1000 0 0 0.2 0.2 {}
C {pfet.sym} 0 1200 0 0 {name=MD3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l115 lab=pbias}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l116 lab=pdb}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l118 lab=vdd}
T {pbias high, minimum} 30 1240 0 0 0.2 0.2 {}
C {nfet.sym} 260 1200 0 0 {name=MD4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 280 1170 0 0 {name=l119 lab=n1}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l120 lab=pd}
C {devices/lab_pin.sym} 280 1230 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l122 lab=vss}
T {core gate low, minimum} 290 1240 0 0 0.2 0.2 {}
C {nfet.sym} 520 1200 0 0 {name=MD5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l123 lab=b}
C {devices/lab_pin.sym} 500 1200 0 0 {name=l124 lab=pd}
C {devices/lab_pin.sym} 540 1230 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l126 lab=vss}
T {MN6 off, minimum} 550 1240 0 0 0.2 0.2 {}
C {nfet.sym} 780 1200 0 0 {name=MD6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 800 1170 0 0 {name=l127 lab=su}
C {devices/lab_pin.sym} 760 1200 0 0 {name=l128 lab=pd}
C {devices/lab_pin.sym} 800 1230 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l130 lab=vss}
T {start-up held, minimum} 810 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1200 0 0 {name=MD7 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 1170 0 0 {name=l131 lab=iref}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l132 lab=pd}
C {devices/lab_pin.sym} 1060 1230 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l134 lab=vss}
T {iref low, minimum} 1070 1240 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1200 0 0 {name=MD8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1320 1170 0 0 {name=l135 lab=nbias}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l136 lab=pd}
C {devices/lab_pin.sym} 1320 1230 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l138 lab=vss}
T {nbias low, minimum} 1330 1240 0 0 0.2 0.2 {}
C {cap.sym} 0 1640 0 0 {name=CW1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l140 lab=vss}
C {cap.sym} 100 1640 0 0 {name=CW2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 1610 0 0 {name=l141 lab=pd}
C {devices/lab_pin.sym} 100 1670 0 0 {name=l142 lab=vss}
C {cap.sym} 200 1640 0 0 {name=CW3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 1610 0 0 {name=l143 lab=iref}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l144 lab=vss}
C {cap.sym} 300 1640 0 0 {name=CW4 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 300 1610 0 0 {name=l145 lab=nbias}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l146 lab=vss}
C {cap.sym} 400 1640 0 0 {name=CW5 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 400 1610 0 0 {name=l147 lab=pbias}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l148 lab=vss}
C {cap.sym} 500 1640 0 0 {name=CW6 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 500 1610 0 0 {name=l149 lab=a}
C {devices/lab_pin.sym} 500 1670 0 0 {name=l150 lab=vss}
C {cap.sym} 600 1640 0 0 {name=CW7 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 600 1610 0 0 {name=l151 lab=b}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l152 lab=vss}
C {cap.sym} 700 1640 0 0 {name=CW8 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 700 1610 0 0 {name=l153 lab=c}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l154 lab=vss}
C {cap.sym} 800 1640 0 0 {name=CW9 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 1610 0 0 {name=l155 lab=n1}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l156 lab=vss}
C {cap.sym} 900 1640 0 0 {name=CW10 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 900 1610 0 0 {name=l157 lab=ns}
C {devices/lab_pin.sym} 900 1670 0 0 {name=l158 lab=vss}
C {cap.sym} 0 1760 0 0 {name=CW11 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l159 lab=pdb}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l160 lab=vss}
C {cap.sym} 100 1760 0 0 {name=CW12 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 100 1730 0 0 {name=l161 lab=pg}
C {devices/lab_pin.sym} 100 1790 0 0 {name=l162 lab=vss}
C {cap.sym} 200 1760 0 0 {name=CW13 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l163 lab=su}
C {devices/lab_pin.sym} 200 1790 0 0 {name=l164 lab=vss}
T {wire loads} 0 1560 0 0 0.3 0.3 {}
