v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cgm_bias: constant-gm core with start-up, CTAT part added to iref} -900 -480 0 0 0.4 0.4 {}
T {start-up} -880 -400 0 0 0.3 0.3 {}
T {constant-gm core} -340 -400 0 0 0.3 0.3 {}
T {CTAT branch} 80 -400 0 0 0.3 0.3 {}
T {output mirrors} 860 -400 0 0 0.3 0.3 {}
T {power-down} -780 300 0 0 0.3 0.3 {}
T {MS2: weak pull-up, long} -880 -250 0 0 0.2 0.2 {}
T {MS3: outpulls MS2 when running} -880 120 0 0 0.2 0.2 {}
T {MS1: kicks the core, small} -640 120 0 0 0.2 0.2 {}
T {MP1: long for output resistance} -420 -250 0 0 0.2 0.2 {}
T {MP2: core mirror diode, as MP1} -180 -250 0 0 0.2 0.2 {}
T {MN1: core diode, one unit} -420 120 0 0 0.2 0.2 {}
T {MN2: K = 4 against MN1} -90 100 0 0 0.2 0.2 {}
T {R1: sets PTAT current} -100 200 0 0 0.2 0.2 {}
T {MP8: feeds R2, as MP7} 80 -250 0 0 0.2 0.2 {}
T {R2: CTAT current Va/R2} 140 200 0 0 0.2 0.2 {}
T {MP4: quarter of core current} 320 -250 0 0 0.2 0.2 {}
T {MN3: deep subthreshold, steep CTAT} 320 120 0 0 0.2 0.2 {}
T {MS4: lifts b while c is high} 390 -30 0 0 0.2 0.2 {}
T {CB: dominant pole of the CTAT loop} 620 200 0 0 0.2 0.2 {}
T {MP7: CTAT mirror diode, long} 640 -250 0 0 0.2 0.2 {}
T {MN6: loop inverter, one unit} 680 120 0 0 0.2 0.2 {}
T {MO1: PTAT weight, 13/16 of core} 860 -250 0 0 0.2 0.2 {}
T {MO2: CTAT weight, iref rises 8% hot at tt} 1080 -250 0 0 0.2 0.2 {}
T {MB: eight reference units, 5 uA each} 1000 120 0 0 0.2 0.2 {}
T {MT1: one unit from iref} 1340 120 0 0 0.2 0.2 {}
T {MT2: pbias diode, 5 uA unit} 1300 -250 0 0 0.2 0.2 {}
T {MT3: copy of MT2} 1560 -250 0 0 0.2 0.2 {}
T {MT4: nbias diode, 5 uA unit} 1560 120 0 0 0.2 0.2 {}
T {MI1, MI2: pd inverter, static} -700 340 0 0 0.2 0.2 {}
T {MD1: core off, minimum} -360 520 0 0 0.2 0.2 {}
T {MD2: CTAT off, minimum} -120 520 0 0 0.2 0.2 {}
T {MD3: pbias high, minimum} 120 520 0 0 0.2 0.2 {}
T {MD4: core gate low, minimum} -360 720 0 0 0.2 0.2 {}
T {MD5: MN6 off, minimum} -120 720 0 0 0.2 0.2 {}
T {MD6: start-up held, minimum} 120 720 0 0 0.2 0.2 {}
T {MD7: iref low, minimum} 360 720 0 0 0.2 0.2 {}
T {MD8: nbias low, minimum} 600 720 0 0 0.2 0.2 {}
N -840 -130 -840 -50 {lab=su}
N -840 -50 -840 30 {lab=su}
N -840 -50 -640 -50 {lab=su}
N -640 -50 -640 60 {lab=su}
N -600 30 -600 -300 {lab=pg}
N -600 -300 -210 -300 {lab=pg}
N -210 -300 -210 -160 {lab=pg}
N -260 -160 -210 -160 {lab=pg}
N -210 -160 -160 -160 {lab=pg}
N -210 -160 -210 -100 {lab=pg}
N -210 -100 -120 -100 {lab=pg}
N -120 -130 -120 -100 {lab=pg}
N -120 -100 -120 30 {lab=pg}
N -300 -130 -300 0 {lab=n1}
N -300 0 -300 30 {lab=n1}
N -300 0 -210 0 {lab=n1}
N -210 0 -210 60 {lab=n1}
N -260 60 -210 60 {lab=n1}
N -210 60 -160 60 {lab=n1}
N -120 90 -120 130 {lab=ns}
N 120 -130 120 60 {lab=a}
N 120 60 120 130 {lab=a}
N 120 60 320 60 {lab=a}
N 360 -130 360 -50 {lab=b}
N 360 -50 360 30 {lab=b}
N 360 -50 540 -50 {lab=b}
N 540 -70 540 -50 {lab=b}
N 540 -50 600 -50 {lab=b}
N 600 -50 600 60 {lab=b}
N 600 60 660 60 {lab=b}
N 600 60 600 130 {lab=b}
N 700 -130 700 -100 {lab=c}
N 700 -100 700 30 {lab=c}
N 660 -100 700 -100 {lab=c}
N 660 -160 660 -100 {lab=c}
N 580 -100 660 -100 {lab=c}
N 660 -300 660 -160 {lab=c}
N 80 -300 660 -300 {lab=c}
N 80 -300 80 -160 {lab=c}
N 660 -300 1080 -300 {lab=c}
N 1080 -300 1080 -160 {lab=c}
N 900 -130 900 -100 {lab=iref}
N 900 -100 1120 -100 {lab=iref}
N 1120 -130 1120 -100 {lab=iref}
N 1120 -100 1120 0 {lab=iref}
N 1120 0 1120 30 {lab=iref}
N 1120 0 1160 0 {lab=iref}
N 1160 0 1160 60 {lab=iref}
N 1160 0 1260 0 {lab=iref}
N 1160 60 1360 60 {lab=iref}
N 1400 -130 1400 -100 {lab=pbias}
N 1400 -100 1400 -50 {lab=pbias}
N 1400 -50 1400 30 {lab=pbias}
N 1400 -100 1510 -100 {lab=pbias}
N 1510 -100 1510 -160 {lab=pbias}
N 1440 -160 1510 -160 {lab=pbias}
N 1510 -160 1580 -160 {lab=pbias}
N 1400 -50 1480 -50 {lab=pbias}
N 1620 -130 1620 -50 {lab=nbias}
N 1620 -50 1620 0 {lab=nbias}
N 1620 0 1620 30 {lab=nbias}
N 1580 0 1620 0 {lab=nbias}
N 1580 0 1580 60 {lab=nbias}
N 1620 -50 1700 -50 {lab=nbias}
N -780 480 -700 480 {lab=pd}
N -700 480 -640 480 {lab=pd}
N -640 420 -640 480 {lab=pd}
N -640 480 -640 540 {lab=pd}
N -700 480 -700 700 {lab=pd}
N -700 700 -360 700 {lab=pd}
N -360 700 -120 700 {lab=pd}
N -120 700 120 700 {lab=pd}
N 120 700 360 700 {lab=pd}
N 360 700 600 700 {lab=pd}
N -360 620 -360 700 {lab=pd}
N -120 620 -120 700 {lab=pd}
N 120 620 120 700 {lab=pd}
N 360 620 360 700 {lab=pd}
N 600 620 600 700 {lab=pd}
N -600 450 -600 480 {lab=pdb}
N -600 480 -600 510 {lab=pdb}
N -600 480 -440 480 {lab=pdb}
N -440 480 -440 360 {lab=pdb}
N -440 360 -360 360 {lab=pdb}
N -360 360 -120 360 {lab=pdb}
N -120 360 120 360 {lab=pdb}
N -360 360 -360 420 {lab=pdb}
N -120 360 -120 420 {lab=pdb}
N 120 360 120 420 {lab=pdb}
N -320 450 -320 490 {lab=pg}
N -80 450 -80 490 {lab=c}
N 160 450 160 490 {lab=pbias}
N -320 590 -320 560 {lab=n1}
N -80 590 -80 560 {lab=b}
N 160 590 160 560 {lab=su}
N 400 590 400 560 {lab=iref}
N 640 590 640 560 {lab=nbias}
C {devices/iopin.sym} -880 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -760 -440 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -780 480 0 0 {name=p3 lab=pd}
C {devices/opin.sym} 1260 0 0 0 {name=p4 lab=iref}
C {devices/opin.sym} 1700 -50 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} 1480 -50 0 0 {name=p6 lab=pbias}
C {pfet.sym} -860 -160 2 1 {name=MS2 model=pmos_rvt l=500n nfin=1}
C {devices/lab_pin.sym} -840 -190 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -840 -160 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -880 -160 0 0 {name=l3 lab=pd}
C {nfet.sym} -860 60 0 0 {name=MS3 model=nmos_rvt l=20n nfin=8}
C {devices/lab_pin.sym} -880 60 0 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} -840 60 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -840 90 2 0 {name=l6 lab=vss}
C {nfet.sym} -620 60 0 0 {name=MS1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -600 60 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -600 90 2 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} -740 -50 0 0 {name=l9 lab=su}
C {pfet.sym} -280 -160 2 0 {name=MP1 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -300 -160 0 0 {name=l11 lab=vdd}
C {pfet.sym} -140 -160 2 1 {name=MP2 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} -120 -190 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -120 -160 2 0 {name=l13 lab=vdd}
C {nfet.sym} -280 60 0 1 {name=MN1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} -300 60 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} -300 90 0 0 {name=l15 lab=vss}
C {nfet.sym} -140 60 0 0 {name=MN2 model=nmos_rvt l=40n nfin=16}
C {devices/lab_pin.sym} -120 60 2 0 {name=l16 lab=vss}
C {res.sym} -120 160 0 0 {name=R1 value=\{9.62k*res_scale\}}
C {devices/lab_pin.sym} -120 190 2 0 {name=l17 lab=vss}
C {devices/lab_wire.sym} -340 -300 0 0 {name=l18 lab=pg}
C {devices/lab_wire.sym} -250 0 0 0 {name=l19 lab=n1}
C {devices/lab_wire.sym} -120 120 0 0 {name=l20 lab=ns}
C {pfet.sym} 100 -160 2 1 {name=MP8 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 120 -190 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 120 -160 2 0 {name=l22 lab=vdd}
C {res.sym} 120 160 0 0 {name=R2 value=\{72.1k*res_scale\}}
C {devices/lab_pin.sym} 120 190 2 0 {name=l23 lab=vss}
C {devices/lab_wire.sym} 220 60 0 0 {name=l24 lab=a}
C {pfet.sym} 340 -160 2 1 {name=MP4 model=pmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 360 -190 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 360 -160 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l27 lab=pg}
C {nfet.sym} 340 60 0 0 {name=MN3 model=nmos_rvt l=40n nfin=16}
C {devices/lab_pin.sym} 360 60 2 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 360 90 2 0 {name=l29 lab=vss}
C {nfet.sym} 560 -100 0 1 {name=MS4 model=nmos_rvt l=80n nfin=1}
C {devices/lab_pin.sym} 540 -130 2 0 {name=l30 lab=pdb}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l31 lab=vss}
C {cap.sym} 600 160 0 0 {name=CB value=\{0.25p*cap_scale\}}
C {devices/lab_pin.sym} 600 190 2 0 {name=l32 lab=vss}
C {devices/lab_wire.sym} 460 -50 0 0 {name=l33 lab=b}
C {pfet.sym} 680 -160 2 1 {name=MP7 model=pmos_rvt l=80n nfin=4}
C {devices/lab_pin.sym} 700 -190 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 700 -160 2 0 {name=l35 lab=vdd}
C {nfet.sym} 680 60 0 0 {name=MN6 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 700 60 2 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 700 90 2 0 {name=l37 lab=vss}
C {devices/lab_wire.sym} 400 -300 0 0 {name=l38 lab=c}
C {pfet.sym} 880 -160 2 1 {name=MO1 model=pmos_rvt l=80n nfin=13}
C {devices/lab_pin.sym} 900 -190 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 900 -160 2 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 860 -160 0 0 {name=l41 lab=pg}
C {pfet.sym} 1100 -160 2 1 {name=MO2 model=pmos_rvt l=80n nfin=27}
C {devices/lab_pin.sym} 1120 -190 2 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1120 -160 2 0 {name=l43 lab=vdd}
C {nfet.sym} 1140 60 0 1 {name=NMB[8:1] model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1120 90 0 0 {name=l45 lab=vss}
C {nfet.sym} 1380 60 0 0 {name=MT1 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1400 60 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1400 90 2 0 {name=l47 lab=vss}
C {pfet.sym} 1420 -160 2 0 {name=MT2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1400 -190 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l49 lab=vdd}
C {pfet.sym} 1600 -160 2 1 {name=MT3 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1620 -190 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 -160 2 0 {name=l51 lab=vdd}
C {nfet.sym} 1600 60 0 0 {name=MT4 model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1620 60 2 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1620 90 2 0 {name=l53 lab=vss}
C {pfet.sym} -620 420 2 1 {name=MI1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -600 390 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -600 420 2 0 {name=l55 lab=vdd}
C {nfet.sym} -620 540 0 0 {name=MI2 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -600 540 2 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -600 570 2 0 {name=l57 lab=vss}
C {devices/lab_wire.sym} -520 480 0 0 {name=l58 lab=pdb}
C {devices/lab_wire.sym} -560 700 0 0 {name=l59 lab=pd}
C {pfet.sym} -340 420 2 1 {name=MD1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -320 390 2 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -320 420 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -320 490 2 0 {name=l62 lab=pg}
C {pfet.sym} -100 420 2 1 {name=MD2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -80 390 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -80 420 2 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} -80 490 2 0 {name=l65 lab=c}
C {pfet.sym} 140 420 2 1 {name=MD3 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 160 390 2 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 160 420 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 160 490 2 0 {name=l68 lab=pbias}
C {nfet.sym} -340 620 0 0 {name=MD4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -320 560 2 0 {name=l69 lab=n1}
C {devices/lab_pin.sym} -320 620 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -320 650 2 0 {name=l71 lab=vss}
C {nfet.sym} -100 620 0 0 {name=MD5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -80 560 2 0 {name=l72 lab=b}
C {devices/lab_pin.sym} -80 620 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} -80 650 2 0 {name=l74 lab=vss}
C {nfet.sym} 140 620 0 0 {name=MD6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 160 560 2 0 {name=l75 lab=su}
C {devices/lab_pin.sym} 160 620 2 0 {name=l76 lab=vss}
C {devices/lab_pin.sym} 160 650 2 0 {name=l77 lab=vss}
C {nfet.sym} 380 620 0 0 {name=MD7 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 400 560 2 0 {name=l78 lab=iref}
C {devices/lab_pin.sym} 400 620 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 400 650 2 0 {name=l80 lab=vss}
C {nfet.sym} 620 620 0 0 {name=MD8 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 640 560 2 0 {name=l81 lab=nbias}
C {devices/lab_pin.sym} 640 620 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 640 650 2 0 {name=l83 lab=vss}
C {devices/code_shown.sym} -780 800 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_vdd vdd vss \{0.15f*wire_scale\}
Cw_pd pd vss \{0.15f*wire_scale\}
Cw_iref iref vss \{0.15f*wire_scale\}
Cw_nbias nbias vss \{0.15f*wire_scale\}
Cw_pbias pbias vss \{0.15f*wire_scale\}
Cw_a a vss \{0.15f*wire_scale\}
Cw_b b vss \{0.15f*wire_scale\}
Cw_c c vss \{0.15f*wire_scale\}
Cw_n1 n1 vss \{0.15f*wire_scale\}
Cw_ns ns vss \{0.15f*wire_scale\}
Cw_pdb pdb vss \{0.15f*wire_scale\}
Cw_pg pg vss \{0.15f*wire_scale\}
Cw_su su vss \{0.15f*wire_scale\}
"}
