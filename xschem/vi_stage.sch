v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vi_stage: ring starving gates vbn and vbp from iref and vctrl} -860 -760 0 0 0.4 0.4 {}
T {p-side bias from iref} -800 -580 0 0 0.25 0.25 {}
T {p reference diode} -800 -360 0 0 0.2 0.2 {}
T {four iref units, 20u:
slews the filter at start} -810 -40 0 0 0.2 0.2 {}
T {input stage, tracks x to vctrl, 16 times its first fins} -400 -680 0 0 0.25 0.25 {}
T {Both input pairs fold into one mirror, so x follows vctrl
over the whole window. An rvt gate alone stops conducting
near 0.25 V. Its noise reaches vctrl undivided, so every
device has 16 times its first fins and current.} -400 -650 0 0 0.2 0.2 {}
T {p tail, 48 units of four fins:
gain at the bottom} -360 -450 0 0 0.2 0.2 {}
T {narrow, so tp sits
above the fold} -560 -320 0 0 0.2 0.2 {}
T {matches ip1} 50 -310 0 0 0.2 0.2 {}
T {wide for low vgs
at 2.5u} -560 -120 0 0 0.2 0.2 {}
T {matches in1} 50 -110 0 0 0.2 0.2 {}
T {n tail, 16 units} -350 -20 0 0 0.2 0.2 {}
T {fold sources >= n tail} 210 -380 0 0 0.2 0.2 {}
T {fold mirror diode} 50 50 0 0 0.2 0.2 {}
T {fold mirror out} 410 50 0 0 0.2 0.2 {}
T {i = x / r, copied into vbn} 600 -580 0 0 0.25 0.25 {}
T {four units of 256 fins, 300n: holds the copy
ratio at vsd 0.2 at 8 times the current} 560 -470 0 0 0.2 0.2 {}
T {8.25k / 8: 8 times the current
for noise, unit current as before} 720 -280 0 0 0.2 0.2 {}
T {four copies of po} 990 -470 0 0 0.2 0.2 {}
T {9 x 40u base part, gates on vptf} 1210 -470 0 0 0.2 0.2 {}
T {bias filter on the base gates} 1000 -800 0 0 0.25 0.25 {}
T {Rf and Cf: pole 32 kHz, under 50 kHz at both RC ends.
Rf carries only the base gates' leakage, about 150 pA at
125 C. No clamp on vptf: an off clamp leaks nA there.} 1000 -770 0 0 0.2 0.2 {}
T {slvt, conducts at vgs 0.3.
Bypasses Rf while preset holds,
also in power-down} 1140 -690 0 0 0.2 0.2 {}
T {8 ring starving units per bank} 1230 -150 0 0 0.25 0.25 {}
T {8 units of 8 ring units each: the ring's
current density, 8 times the current} 1040 50 0 0 0.2 0.2 {}
T {copy to p bank, as the diodes} 1430 50 0 0 0.2 0.2 {}
T {8 ring units a diode} 1430 -470 0 0 0.2 0.2 {}
T {power-down clamps} -860 180 0 0 0.25 0.25 {}
T {pd inverter} -860 420 0 0 0.2 0.2 {}
T {vbp to vdd} -430 200 0 0 0.2 0.2 {}
T {po, pm off} -230 200 0 0 0.2 0.2 {}
T {p sources off} -30 200 0 0 0.2 0.2 {}
T {vbn to vss} -430 530 0 0 0.2 0.2 {}
N -600 -500 -240 -500 {lab=vpt}
N -240 -500 280 -500 {lab=vpt}
N 280 -500 1060 -500 {lab=vpt}
N -600 -500 -600 -400 {lab=vpt}
N -600 -400 -600 -340 {lab=vpt}
N -600 -340 -640 -340 {lab=vpt}
N -640 -370 -640 -340 {lab=vpt}
N -640 -340 -640 -30 {lab=vpt}
N -240 -500 -240 -400 {lab=vpt}
N 280 -500 280 -400 {lab=vpt}
N 200 -400 280 -400 {lab=vpt}
N 280 -400 360 -400 {lab=vpt}
N 1120 -500 1140 -500 {lab=vptf}
N 1140 -500 1160 -500 {lab=vptf}
N 1160 -500 1160 -400 {lab=vptf}
N 1140 -530 1140 -500 {lab=vptf}
N 1120 -610 1120 -500 {lab=vptf}
N 1060 -670 1120 -670 {lab=vpt}
N 1060 -670 1060 -500 {lab=vpt}
N 940 -640 1080 -640 {lab=preset}
N -860 80 -680 80 {lab=iref}
N -680 80 -680 0 {lab=iref}
N -680 80 -240 80 {lab=iref}
N -240 80 -240 0 {lab=iref}
N -500 -200 -400 -200 {lab=vctrl}
N -400 -300 -400 -200 {lab=vctrl}
N -400 -200 -400 -100 {lab=vctrl}
N -360 -330 -200 -330 {lab=tp}
N -200 -330 -40 -330 {lab=tp}
N -200 -370 -200 -330 {lab=tp}
N -360 -70 -200 -70 {lab=tn}
N -200 -70 -40 -70 {lab=tn}
N -200 -70 -200 -30 {lab=tn}
N -360 -270 -360 -220 {lab=o}
N -360 -220 -360 -130 {lab=o}
N -360 -220 400 -220 {lab=o}
N 400 -370 400 -220 {lab=o}
N 400 -220 400 -30 {lab=o}
N 400 -220 860 -220 {lab=o}
N 860 -400 860 -220 {lab=o}
N 740 -400 860 -400 {lab=o}
N 860 -400 940 -400 {lab=o}
N -40 -270 -40 -180 {lab=m}
N -40 -180 -40 -130 {lab=m}
N -40 -180 160 -180 {lab=m}
N 160 -370 160 -180 {lab=m}
N 160 -180 160 -60 {lab=m}
N 160 -60 160 -30 {lab=m}
N 160 -60 240 -60 {lab=m}
N 240 -60 240 0 {lab=m}
N 200 0 240 0 {lab=m}
N 240 0 360 0 {lab=m}
N 700 -370 700 -350 {lab=x}
N 700 -350 700 -330 {lab=x}
N 700 -350 660 -350 {lab=x}
N 980 -370 980 -300 {lab=vbn}
N 980 -300 1200 -300 {lab=vbn}
N 1200 -370 1200 -300 {lab=vbn}
N 1200 -300 1200 -60 {lab=vbn}
N 1200 -60 1200 -30 {lab=vbn}
N 1200 -60 1280 -60 {lab=vbn}
N 1280 -60 1280 0 {lab=vbn}
N 1240 0 1280 0 {lab=vbn}
N 1280 0 1320 0 {lab=vbn}
N 1320 0 1380 0 {lab=vbn}
N 1320 0 1320 100 {lab=vbn}
N 1320 100 1560 100 {lab=vbn}
N 1380 -400 1380 -340 {lab=vbp}
N 1380 -340 1420 -340 {lab=vbp}
N 1420 -370 1420 -340 {lab=vbp}
N 1420 -340 1420 -200 {lab=vbp}
N 1420 -200 1420 -30 {lab=vbp}
N 1420 -200 1560 -200 {lab=vbp}
N -860 350 -780 350 {lab=pd}
N -780 350 -720 350 {lab=pd}
N -720 300 -720 350 {lab=pd}
N -720 350 -720 400 {lab=pd}
N -780 350 -780 480 {lab=pd}
N -780 480 -480 480 {lab=pd}
N -680 330 -680 350 {lab=pdb}
N -680 350 -680 370 {lab=pdb}
N -680 350 -480 350 {lab=pdb}
N -480 350 -280 350 {lab=pdb}
N -280 350 -80 350 {lab=pdb}
N -480 350 -480 260 {lab=pdb}
N -280 350 -280 260 {lab=pdb}
N -80 350 -80 260 {lab=pdb}
N -440 290 -440 320 {lab=vbp}
N -240 290 -240 320 {lab=o}
N -40 290 -40 320 {lab=vpt}
C {devices/iopin.sym} -860 -680 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -860 -650 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -860 350 0 0 {name=p_pd lab=pd}
C {devices/ipin.sym} -500 -200 0 0 {name=p_vctrl lab=vctrl}
C {devices/ipin.sym} -860 80 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} 940 -640 0 0 {name=p_preset lab=preset}
C {devices/opin.sym} 1560 100 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} 1560 -200 0 0 {name=p_vbp lab=vbp}
C {pfet.sym} -620 -400 2 0 {name=Nb1[3:0] model=pmos_rvt l=40n nfin=4}
C {nfet.sym} -660 0 0 0 {name=Nb0[3:0] model=nmos_rvt l=40n nfin=4}
C {pfet.sym} -220 -400 2 1 {name=tp model=pmos_rvt l=40n nfin=192}
C {pfet.sym} -380 -300 2 1 {name=ip1 model=pmos_rvt l=20n nfin=32}
C {pfet.sym} -20 -300 2 0 {name=ip2 model=pmos_rvt l=20n nfin=32}
C {nfet.sym} -380 -100 0 0 {name=in1 model=nmos_rvt l=20n nfin=128}
C {nfet.sym} -20 -100 0 1 {name=in2 model=nmos_rvt l=20n nfin=128}
C {nfet.sym} -220 0 0 0 {name=tn model=nmos_rvt l=40n nfin=64}
C {pfet.sym} 180 -400 2 0 {name=top2 model=pmos_rvt l=40n nfin=64}
C {pfet.sym} 380 -400 2 1 {name=top1 model=pmos_rvt l=40n nfin=64}
C {nfet.sym} 180 0 0 1 {name=md model=nmos_rvt l=40n nfin=64}
C {nfet.sym} 380 0 0 0 {name=mo model=nmos_rvt l=40n nfin=64}
C {pfet.sym} 720 -400 2 0 {name=Npo[3:0] model=pmos_rvt l=300n nfin=256}
C {res.sym} 700 -300 0 0 {name=Rvi value=\{1.03125k*res_scale\}}
C {pfet.sym} 960 -400 2 1 {name=Npm[3:0] model=pmos_rvt l=300n nfin=256}
C {res.sym} 1090 -500 1 0 {name=Rf value=\{2meg*res_scale\}}
C {cap.sym} 1140 -560 0 0 {name=Cf value=\{2.5p*cap_scale\}}
C {devices/lab_pin.sym} 1140 -590 0 0 {name=l_cf lab=vdd}
C {nfet.sym} 1100 -640 0 0 {name=sw model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 1120 -640 2 0 {name=l_sw lab=vss}
C {devices/lab_wire.sym} 1150 -500 0 0 {name=l_vptf lab=vptf}
C {pfet.sym} 1180 -400 2 1 {name=Nbase[8:0] model=pmos_rvt l=40n nfin=32}
C {nfet.sym} 1220 0 0 1 {name=Ndn[7:0] model=nmos_rvt l=40n nfin=16}
C {nfet.sym} 1400 0 0 0 {name=Nmir[7:0] model=nmos_rvt l=40n nfin=16}
C {pfet.sym} 1400 -400 2 1 {name=Ndp[7:0] model=pmos_rvt l=40n nfin=16}
C {pfet.sym} -700 300 2 1 {name=pdi_p model=pmos_rvt l=20n nfin=2}
C {nfet.sym} -700 400 0 0 {name=pdi_n model=nmos_rvt l=20n nfin=2}
C {pfet.sym} -460 260 2 1 {name=pdp model=pmos_rvt l=20n nfin=4}
C {pfet.sym} -260 260 2 1 {name=pdo model=pmos_rvt l=20n nfin=4}
C {pfet.sym} -60 260 2 1 {name=pdt model=pmos_rvt l=20n nfin=4}
C {nfet.sym} -460 480 0 0 {name=pdn model=nmos_rvt l=20n nfin=4}
C {devices/lab_pin.sym} -640 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -640 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -640 0 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} -640 30 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} -200 -430 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -200 -400 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -360 -300 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 -300 2 0 {name=l9 lab=x}
C {devices/lab_pin.sym} -360 -100 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 0 -100 2 0 {name=l12 lab=x}
C {devices/lab_pin.sym} -200 0 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} -200 30 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 160 -400 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 400 -430 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 400 -400 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 160 0 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 160 30 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 400 0 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 400 30 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 660 -350 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 980 -430 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 980 -400 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1200 -430 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1200 -400 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1420 0 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1420 -400 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -680 270 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -680 300 2 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} -680 400 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} -680 430 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} -440 230 2 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -440 260 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} -440 320 2 0 {name=l43 lab=vbp}
C {devices/lab_pin.sym} -240 230 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -240 260 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -240 320 2 0 {name=l46 lab=o}
C {devices/lab_pin.sym} -40 230 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} -40 260 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -40 320 2 0 {name=l49 lab=vpt}
C {devices/lab_pin.sym} -440 450 2 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} -440 480 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} -440 510 2 0 {name=l52 lab=vss}
C {devices/lab_wire.sym} -520 -500 0 0 {name=l53 lab=vpt}
C {devices/lab_wire.sym} -110 -330 0 0 {name=l54 lab=tp}
C {devices/lab_wire.sym} -110 -70 0 0 {name=l55 lab=tn}
C {devices/lab_wire.sym} -280 -220 0 0 {name=l56 lab=o}
C {devices/lab_wire.sym} 90 -180 0 0 {name=l57 lab=m}
C {devices/lab_wire.sym} -600 350 0 0 {name=l58 lab=pdb}
C {devices/lab_wire.sym} 1110 -300 0 0 {name=l59 lab=vbn}
C {devices/code_shown.sym} 360 200 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_vdd vdd vss \{0.15f*wire_scale\}
Cw_pd pd vss \{0.15f*wire_scale\}
Cw_vctrl vctrl vss \{0.15f*wire_scale\}
Cw_iref iref vss \{0.15f*wire_scale\}
Cw_vbn vbn vss \{0.15f*wire_scale\}
Cw_vbp vbp vss \{0.15f*wire_scale\}
Cw_vpt vpt vss \{0.15f*wire_scale\}
Cw_vptf vptf vss \{0.15f*wire_scale\}
Cw_preset preset vss \{0.15f*wire_scale\}
Cw_tn tn vss \{0.15f*wire_scale\}
Cw_o o vss \{0.15f*wire_scale\}
Cw_m m vss \{0.15f*wire_scale\}
Cw_x x vss \{0.15f*wire_scale\}
Cw_tp tp vss \{0.15f*wire_scale\}
Cw_pdb pdb vss \{0.15f*wire_scale\}
"}
T {n tail to vss} -230 530 0 0 0.2 0.2 {}
T {With iref off and vctrl low every device on tn is off in power-down, and the operating point} -230 560 0 0 0.2 0.2 {}
T {failed at SS, -40 C. A minimum clamp gives it a level.} -230 580 0 0 0.2 0.2 {}
C {nfet.sym} -260 480 0 0 {name=pdtail model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} -280 480 0 0 {name=l_pdtail_g lab=pd}
C {devices/lab_pin.sym} -240 450 2 0 {name=l_pdtail_d lab=tn}
C {devices/lab_pin.sym} -240 480 2 0 {name=l_pdtail_b lab=vss}
C {devices/lab_pin.sym} -240 510 2 0 {name=l_pdtail_s lab=vss}
