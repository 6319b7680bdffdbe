v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -400 -510 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -400 -480 0 0 {name=p_iref lab=iref}
C {devices/opin.sym} -400 -450 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} -400 -420 0 0 {name=p_vbp lab=vbp}
T {p-side bias from iref} -400 -340 0 0 0.3 0.3 {}
C {nfet.sym} -400 -200 0 0 {name=b0 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 -230 0 0 {name=l1 lab=vpt}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} -380 -170 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -380 -200 0 0 {name=l4 lab=vss}
T {iref unit, 5u} -360 -225 0 0 0.2 0.2 {}
C {pfet.sym} -400 -300 0 0 {name=b1 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l5 lab=vpt}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l6 lab=vpt}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l8 lab=vdd}
T {p reference diode} -360 -325 0 0 0.2 0.2 {}
T {input stage, tracks x to vctrl} -100 -440 0 0 0.3 0.3 {}
T {Both input pairs fold into one mirror, so x follows vctrl over the whole window. An rvt gate alone stops conducting near 0.25 V.} -100 -500 0 0 0.25 0.25 {}
C {nfet.sym} -100 -100 0 0 {name=tn model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l9 lab=tn}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l12 lab=vss}
T {n tail, one unit} -60 -125 0 0 0.2 0.2 {}
C {nfet.sym} -100 -200 0 0 {name=in1 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l13 lab=o}
C {devices/lab_pin.sym} -120 -200 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l15 lab=tn}
C {devices/lab_pin.sym} -80 -200 0 0 {name=l16 lab=vss}
T {wide for low vgs at 2.5u} -60 -225 0 0 0.2 0.2 {}
C {nfet.sym} 100 -200 0 0 {name=in2 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l18 lab=x}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l19 lab=tn}
C {devices/lab_pin.sym} 120 -200 0 0 {name=l20 lab=vss}
T {matches in1} 140 -225 0 0 0.2 0.2 {}
C {pfet.sym} -100 -400 0 0 {name=tp model=pmos_rvt l=40n nfin=12}
C {devices/lab_pin.sym} -80 -430 0 0 {name=l21 lab=tp}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l22 lab=vpt}
C {devices/lab_pin.sym} -80 -370 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l24 lab=vdd}
T {p tail, three units: gain at the bottom} -60 -425 0 0 0.2 0.2 {}
C {pfet.sym} -100 -300 0 0 {name=ip1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l25 lab=o}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l27 lab=tp}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l28 lab=vdd}
T {narrow, so tp sits above the fold} -60 -325 0 0 0.2 0.2 {}
C {pfet.sym} 100 -300 0 0 {name=ip2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l29 lab=m}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l30 lab=x}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l31 lab=tp}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l32 lab=vdd}
T {matches ip1} 140 -325 0 0 0.2 0.2 {}
C {pfet.sym} 300 -400 0 0 {name=top1 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l33 lab=o}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l34 lab=vpt}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l36 lab=vdd}
T {fold source >= n tail} 340 -425 0 0 0.2 0.2 {}
C {pfet.sym} 500 -400 0 0 {name=top2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l37 lab=m}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l38 lab=vpt}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l40 lab=vdd}
T {fold source >= n tail} 540 -425 0 0 0.2 0.2 {}
C {nfet.sym} 500 -100 0 0 {name=md model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l41 lab=m}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l42 lab=m}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l44 lab=vss}
T {fold mirror diode} 540 -125 0 0 0.2 0.2 {}
C {nfet.sym} 300 -100 0 0 {name=mo model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l45 lab=o}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l46 lab=m}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l48 lab=vss}
T {fold mirror out} 340 -125 0 0 0.2 0.2 {}
T {i = x / r, copied into vbn} 700 -440 0 0 0.3 0.3 {}
C {pfet.sym} 700 -300 0 0 {name=po model=pmos_rvt l=100n nfin=32}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l50 lab=o}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l52 lab=vdd}
T {long, wide: vsd 0.2 at top} 740 -325 0 0 0.2 0.2 {}
C {res.sym} 700 -150 0 0 {name=Rvi value=\{26k*res_scale\}}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l53 lab=x}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l54 lab=vss}
T {26k: fine range near 12%} 720 -160 0 0 0.2 0.2 {}
C {pfet.sym} 900 -300 0 0 {name=pm model=pmos_rvt l=100n nfin=32}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l56 lab=o}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l58 lab=vdd}
T {copy of po} 940 -325 0 0 0.2 0.2 {}
T {base part, 17 units of 5u} 1100 -440 0 0 0.3 0.3 {}
C {pfet.sym} 1100 -300 0 0 {name=base0 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l59 lab=vbn}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l60 lab=vpt}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l62 lab=vdd}
T {17 x 5u base part} 1140 -325 0 0 0.2 0.2 {}
C {pfet.sym} 1240 -300 0 0 {name=base1 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1260 -330 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l64 lab=vpt}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1260 -300 0 0 {name=l66 lab=vdd}
C {pfet.sym} 1380 -300 0 0 {name=base2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l67 lab=vbn}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l68 lab=vpt}
C {devices/lab_pin.sym} 1400 -270 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l70 lab=vdd}
C {pfet.sym} 1520 -300 0 0 {name=base3 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1540 -330 0 0 {name=l71 lab=vbn}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l72 lab=vpt}
C {devices/lab_pin.sym} 1540 -270 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l74 lab=vdd}
C {pfet.sym} 1660 -300 0 0 {name=base4 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1680 -330 0 0 {name=l75 lab=vbn}
C {devices/lab_pin.sym} 1640 -300 0 0 {name=l76 lab=vpt}
C {devices/lab_pin.sym} 1680 -270 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l78 lab=vdd}
C {pfet.sym} 1800 -300 0 0 {name=base5 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l79 lab=vbn}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l80 lab=vpt}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l82 lab=vdd}
C {pfet.sym} 1940 -300 0 0 {name=base6 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1960 -330 0 0 {name=l83 lab=vbn}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l84 lab=vpt}
C {devices/lab_pin.sym} 1960 -270 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l86 lab=vdd}
C {pfet.sym} 2080 -300 0 0 {name=base7 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2100 -330 0 0 {name=l87 lab=vbn}
C {devices/lab_pin.sym} 2060 -300 0 0 {name=l88 lab=vpt}
C {devices/lab_pin.sym} 2100 -270 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2100 -300 0 0 {name=l90 lab=vdd}
C {pfet.sym} 2220 -300 0 0 {name=base8 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2240 -330 0 0 {name=l91 lab=vbn}
C {devices/lab_pin.sym} 2200 -300 0 0 {name=l92 lab=vpt}
C {devices/lab_pin.sym} 2240 -270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l94 lab=vdd}
C {pfet.sym} 2360 -300 0 0 {name=base9 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l95 lab=vbn}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l96 lab=vpt}
C {devices/lab_pin.sym} 2380 -270 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l98 lab=vdd}
C {pfet.sym} 2500 -300 0 0 {name=base10 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2520 -330 0 0 {name=l99 lab=vbn}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l100 lab=vpt}
C {devices/lab_pin.sym} 2520 -270 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l102 lab=vdd}
C {pfet.sym} 2640 -300 0 0 {name=base11 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2660 -330 0 0 {name=l103 lab=vbn}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l104 lab=vpt}
C {devices/lab_pin.sym} 2660 -270 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2660 -300 0 0 {name=l106 lab=vdd}
C {pfet.sym} 2780 -300 0 0 {name=base12 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2800 -330 0 0 {name=l107 lab=vbn}
C {devices/lab_pin.sym} 2760 -300 0 0 {name=l108 lab=vpt}
C {devices/lab_pin.sym} 2800 -270 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2800 -300 0 0 {name=l110 lab=vdd}
C {pfet.sym} 2920 -300 0 0 {name=base13 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 2940 -330 0 0 {name=l111 lab=vbn}
C {devices/lab_pin.sym} 2900 -300 0 0 {name=l112 lab=vpt}
C {devices/lab_pin.sym} 2940 -270 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2940 -300 0 0 {name=l114 lab=vdd}
C {pfet.sym} 3060 -300 0 0 {name=base14 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 3080 -330 0 0 {name=l115 lab=vbn}
C {devices/lab_pin.sym} 3040 -300 0 0 {name=l116 lab=vpt}
C {devices/lab_pin.sym} 3080 -270 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l118 lab=vdd}
C {pfet.sym} 3200 -300 0 0 {name=base15 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 3220 -330 0 0 {name=l119 lab=vbn}
C {devices/lab_pin.sym} 3180 -300 0 0 {name=l120 lab=vpt}
C {devices/lab_pin.sym} 3220 -270 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 3220 -300 0 0 {name=l122 lab=vdd}
C {pfet.sym} 3340 -300 0 0 {name=base16 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 3360 -330 0 0 {name=l123 lab=vbn}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=l124 lab=vpt}
C {devices/lab_pin.sym} 3360 -270 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 3360 -300 0 0 {name=l126 lab=vdd}
T {8 ring starving units per bank} 1100 -40 0 0 0.3 0.3 {}
C {nfet.sym} 1100 100 0 0 {name=dn0 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l127 lab=vbn}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l128 lab=vbn}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l130 lab=vss}
T {8 ring units, about 12u each} 1140 75 0 0 0.2 0.2 {}
C {nfet.sym} 1100 300 0 0 {name=mir0 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l131 lab=vbp}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l132 lab=vbn}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l134 lab=vss}
T {copy to p bank} 1140 275 0 0 0.2 0.2 {}
C {pfet.sym} 1100 500 0 0 {name=dp0 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l135 lab=vbp}
C {devices/lab_pin.sym} 1080 500 0 0 {name=l136 lab=vbp}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1120 500 0 0 {name=l138 lab=vdd}
T {ring unit diode} 1140 475 0 0 0.2 0.2 {}
C {nfet.sym} 1240 100 0 0 {name=dn1 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l139 lab=vbn}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l140 lab=vbn}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l142 lab=vss}
C {nfet.sym} 1240 300 0 0 {name=mir1 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1260 270 0 0 {name=l143 lab=vbp}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l144 lab=vbn}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1260 300 0 0 {name=l146 lab=vss}
C {pfet.sym} 1240 500 0 0 {name=dp1 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l147 lab=vbp}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l148 lab=vbp}
C {devices/lab_pin.sym} 1260 530 0 0 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1260 500 0 0 {name=l150 lab=vdd}
C {nfet.sym} 1380 100 0 0 {name=dn2 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l151 lab=vbn}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l152 lab=vbn}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1400 100 0 0 {name=l154 lab=vss}
C {nfet.sym} 1380 300 0 0 {name=mir2 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l155 lab=vbp}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l156 lab=vbn}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l158 lab=vss}
C {pfet.sym} 1380 500 0 0 {name=dp2 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1400 470 0 0 {name=l159 lab=vbp}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l160 lab=vbp}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1400 500 0 0 {name=l162 lab=vdd}
C {nfet.sym} 1520 100 0 0 {name=dn3 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1540 70 0 0 {name=l163 lab=vbn}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l164 lab=vbn}
C {devices/lab_pin.sym} 1540 130 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1540 100 0 0 {name=l166 lab=vss}
C {nfet.sym} 1520 300 0 0 {name=mir3 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1540 270 0 0 {name=l167 lab=vbp}
C {devices/lab_pin.sym} 1500 300 0 0 {name=l168 lab=vbn}
C {devices/lab_pin.sym} 1540 330 0 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1540 300 0 0 {name=l170 lab=vss}
C {pfet.sym} 1520 500 0 0 {name=dp3 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1540 470 0 0 {name=l171 lab=vbp}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l172 lab=vbp}
C {devices/lab_pin.sym} 1540 530 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l174 lab=vdd}
C {nfet.sym} 1660 100 0 0 {name=dn4 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1680 70 0 0 {name=l175 lab=vbn}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l176 lab=vbn}
C {devices/lab_pin.sym} 1680 130 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l178 lab=vss}
C {nfet.sym} 1660 300 0 0 {name=mir4 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l179 lab=vbp}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l180 lab=vbn}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l182 lab=vss}
C {pfet.sym} 1660 500 0 0 {name=dp4 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l183 lab=vbp}
C {devices/lab_pin.sym} 1640 500 0 0 {name=l184 lab=vbp}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l186 lab=vdd}
C {nfet.sym} 1800 100 0 0 {name=dn5 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l187 lab=vbn}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l188 lab=vbn}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l190 lab=vss}
C {nfet.sym} 1800 300 0 0 {name=mir5 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l191 lab=vbp}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l192 lab=vbn}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l194 lab=vss}
C {pfet.sym} 1800 500 0 0 {name=dp5 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l195 lab=vbp}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l196 lab=vbp}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l198 lab=vdd}
C {nfet.sym} 1940 100 0 0 {name=dn6 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1960 70 0 0 {name=l199 lab=vbn}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l200 lab=vbn}
C {devices/lab_pin.sym} 1960 130 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l202 lab=vss}
C {nfet.sym} 1940 300 0 0 {name=mir6 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1960 270 0 0 {name=l203 lab=vbp}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l204 lab=vbn}
C {devices/lab_pin.sym} 1960 330 0 0 {name=l205 lab=vss}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l206 lab=vss}
C {pfet.sym} 1940 500 0 0 {name=dp6 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 1960 470 0 0 {name=l207 lab=vbp}
C {devices/lab_pin.sym} 1920 500 0 0 {name=l208 lab=vbp}
C {devices/lab_pin.sym} 1960 530 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1960 500 0 0 {name=l210 lab=vdd}
C {nfet.sym} 2080 100 0 0 {name=dn7 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l211 lab=vbn}
C {devices/lab_pin.sym} 2060 100 0 0 {name=l212 lab=vbn}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 2100 100 0 0 {name=l214 lab=vss}
C {nfet.sym} 2080 300 0 0 {name=mir7 model=nmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l215 lab=vbp}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l216 lab=vbn}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l218 lab=vss}
C {pfet.sym} 2080 500 0 0 {name=dp7 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l219 lab=vbp}
C {devices/lab_pin.sym} 2060 500 0 0 {name=l220 lab=vbp}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 2100 500 0 0 {name=l222 lab=vdd}
T {power-down clamps} -400 240 0 0 0.3 0.3 {}
C {nfet.sym} -400 400 0 0 {name=pdi_n model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 370 0 0 {name=l223 lab=pdb}
C {devices/lab_pin.sym} -420 400 0 0 {name=l224 lab=pd}
C {devices/lab_pin.sym} -380 430 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} -380 400 0 0 {name=l226 lab=vss}
T {pd inverter} -360 375 0 0 0.2 0.2 {}
C {pfet.sym} -400 300 0 0 {name=pdi_p model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -380 270 0 0 {name=l227 lab=pdb}
C {devices/lab_pin.sym} -420 300 0 0 {name=l228 lab=pd}
C {devices/lab_pin.sym} -380 330 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} -380 300 0 0 {name=l230 lab=vdd}
C {nfet.sym} -200 400 0 0 {name=pdn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} -180 370 0 0 {name=l231 lab=vbn}
C {devices/lab_pin.sym} -220 400 0 0 {name=l232 lab=pd}
C {devices/lab_pin.sym} -180 430 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} -180 400 0 0 {name=l234 lab=vss}
T {vbn to vss} -160 375 0 0 0.2 0.2 {}
C {pfet.sym} -200 300 0 0 {name=pdp model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} -180 270 0 0 {name=l235 lab=vbp}
C {devices/lab_pin.sym} -220 300 0 0 {name=l236 lab=pdb}
C {devices/lab_pin.sym} -180 330 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} -180 300 0 0 {name=l238 lab=vdd}
T {vbp to vdd} -160 275 0 0 0.2 0.2 {}
C {pfet.sym} 0 300 0 0 {name=pdo model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 270 0 0 {name=l239 lab=o}
C {devices/lab_pin.sym} -20 300 0 0 {name=l240 lab=pdb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l242 lab=vdd}
T {po, pm off} 40 275 0 0 0.2 0.2 {}
C {pfet.sym} 200 300 0 0 {name=pdt model=pmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} 220 270 0 0 {name=l243 lab=vpt}
C {devices/lab_pin.sym} 180 300 0 0 {name=l244 lab=pdb}
C {devices/lab_pin.sym} 220 330 0 0 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 220 300 0 0 {name=l246 lab=vdd}
T {p sources off} 240 275 0 0 0.2 0.2 {}
C {cap.sym} -400 800 0 0 {name=Cw0 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} -400 770 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} -400 830 0 0 {name=l248 lab=vss}
C {cap.sym} -280 800 0 0 {name=Cw1 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} -280 770 0 0 {name=l249 lab=pd}
C {devices/lab_pin.sym} -280 830 0 0 {name=l250 lab=vss}
C {cap.sym} -160 800 0 0 {name=Cw2 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} -160 770 0 0 {name=l251 lab=vctrl}
C {devices/lab_pin.sym} -160 830 0 0 {name=l252 lab=vss}
C {cap.sym} -40 800 0 0 {name=Cw3 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} -40 770 0 0 {name=l253 lab=iref}
C {devices/lab_pin.sym} -40 830 0 0 {name=l254 lab=vss}
C {cap.sym} 80 800 0 0 {name=Cw4 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 80 770 0 0 {name=l255 lab=vbn}
C {devices/lab_pin.sym} 80 830 0 0 {name=l256 lab=vss}
C {cap.sym} 200 800 0 0 {name=Cw5 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 200 770 0 0 {name=l257 lab=vbp}
C {devices/lab_pin.sym} 200 830 0 0 {name=l258 lab=vss}
C {cap.sym} 320 800 0 0 {name=Cw6 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 320 770 0 0 {name=l259 lab=vpt}
C {devices/lab_pin.sym} 320 830 0 0 {name=l260 lab=vss}
C {cap.sym} 440 800 0 0 {name=Cw7 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 440 770 0 0 {name=l261 lab=tn}
C {devices/lab_pin.sym} 440 830 0 0 {name=l262 lab=vss}
C {cap.sym} 560 800 0 0 {name=Cw8 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 560 770 0 0 {name=l263 lab=o}
C {devices/lab_pin.sym} 560 830 0 0 {name=l264 lab=vss}
C {cap.sym} 680 800 0 0 {name=Cw9 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 680 770 0 0 {name=l265 lab=m}
C {devices/lab_pin.sym} 680 830 0 0 {name=l266 lab=vss}
C {cap.sym} 800 800 0 0 {name=Cw10 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 800 770 0 0 {name=l267 lab=x}
C {devices/lab_pin.sym} 800 830 0 0 {name=l268 lab=vss}
C {cap.sym} 920 800 0 0 {name=Cw11 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 920 770 0 0 {name=l269 lab=tp}
C {devices/lab_pin.sym} 920 830 0 0 {name=l270 lab=vss}
C {cap.sym} 1040 800 0 0 {name=Cw12 value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l271 lab=pdb}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l272 lab=vss}
