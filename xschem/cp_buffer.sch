v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_buffer: complementary unity-gain buffer, out follows inp} -120 -560 0 0 0.4 0.4 {}
T {NMOS-input half} 60 -460 0 0 0.3 0.3 {}
T {PMOS-input half} 620 -460 0 0 0.3 0.3 {}
T {output stage} 1260 -460 0 0 0.3 0.3 {}
T {power-down} -120 340 0 0 0.3 0.3 {}
T {MLB: MN1, as MLA} 110 -200 0 0 0.2 0.2 {}
T {MLA: MN2 plus MP1, lvt headroom} 170 -150 0 0 0.2 0.2 {}
T {MN1: slvt, works down to 0.2 V} -80 -60 0 0 0.2 0.2 {}
T {MN2: matches MN1} 260 70 0 0 0.2 0.2 {}
T {MTN: 10 uA, two nbias units} 250 180 0 0 0.2 0.2 {}
T {MTP: 10 uA, two pbias units} 810 -300 0 0 0.2 0.2 {}
T {MP1: slvt, works up to vdd - 0.2 V} 670 -80 0 0 0.2 0.2 {}
T {MP2: matches MP1} 950 -100 0 0 0.2 0.2 {}
T {MLD: MP1, as MLC} 670 160 0 0 0.2 0.2 {}
T {MLC: MP2 plus MN1, lvt headroom} 780 180 0 0 0.2 0.2 {}
T {MX1: copies MLD into da} 430 200 0 0 0.2 0.2 {}
T {MX2: copies MLB into ea} 1090 -200 0 0 0.2 0.2 {}
T {MYP: copies MLA, gain one} 1350 -200 0 0 0.2 0.2 {}
T {MYN: copies MLC, gain one} 1350 160 0 0 0.2 0.2 {}
T {CC: Miller, about 150 MHz} 1350 -100 0 0 0.2 0.2 {}
T {MSW: pd cut, small drop} 1590 -200 0 0 0.2 0.2 {}
T {MOP: 200 uA, 40 pbias units} 1590 -80 0 0 0.2 0.2 {}
T {MON: sinks 300 uA, gate near 0.3 V} 1590 180 0 0 0.2 0.2 {}
T {CO: holds vdum through pump edges} 1730 110 0 0 0.2 0.2 {}
T {MI1, MI2: pd inverter, static} 0 380 0 0 0.2 0.2 {}
T {MC1, MC2: pd clamp, minimum} 320 540 0 0 0.2 0.2 {}
T {MC3, MC4, MC5: pd clamp, minimum} 320 740 0 0 0.2 0.2 {}
T {MC6: out low in pd, minimum} 1040 740 0 0 0.2 0.2 {}
N -100 0 60 0 {lab=inp}
N -100 120 200 120 {lab=nbias}
N 100 -210 100 -180 {lab=db}
N 100 -180 100 -30 {lab=db}
N 60 -240 60 -180 {lab=db}
N 60 -180 100 -180 {lab=db}
N 60 -340 60 -240 {lab=db}
N 60 -340 1040 -340 {lab=db}
N 1040 -340 1040 -240 {lab=db}
N 380 -210 380 -180 {lab=da}
N 380 -180 380 -100 {lab=da}
N 380 -100 380 -30 {lab=da}
N 420 -240 420 -180 {lab=da}
N 420 -180 380 -180 {lab=da}
N 380 -100 540 -100 {lab=da}
N 540 -100 540 90 {lab=da}
N 100 30 100 60 {lab=sn}
N 100 60 240 60 {lab=sn}
N 240 60 380 60 {lab=sn}
N 380 30 380 60 {lab=sn}
N 240 60 240 90 {lab=sn}
N 680 -240 760 -240 {lab=pbias}
N 660 -150 660 -180 {lab=sp}
N 660 -180 800 -180 {lab=sp}
N 800 -180 940 -180 {lab=sp}
N 940 -150 940 -180 {lab=sp}
N 800 -210 800 -180 {lab=sp}
N 660 -90 660 60 {lab=eb}
N 660 60 660 90 {lab=eb}
N 620 120 620 60 {lab=eb}
N 620 60 660 60 {lab=eb}
N 580 120 620 120 {lab=eb}
N 940 -90 940 -60 {lab=ea}
N 940 -60 940 60 {lab=ea}
N 940 60 940 90 {lab=ea}
N 980 120 980 60 {lab=ea}
N 980 60 940 60 {lab=ea}
N 1080 -210 1080 -60 {lab=ea}
N 1080 -60 940 -60 {lab=ea}
N 980 120 1300 120 {lab=ea}
N 1340 -210 1340 -60 {lab=y}
N 1340 -60 1340 70 {lab=y}
N 1340 70 1340 90 {lab=y}
N 1340 -60 1430 -60 {lab=y}
N 1340 70 1520 70 {lab=y}
N 1520 70 1520 120 {lab=y}
N 1520 120 1540 120 {lab=y}
N 1580 -210 1580 -150 {lab=so}
N 1490 -60 1580 -60 {lab=out}
N 1580 -90 1580 -60 {lab=out}
N 1580 -60 1580 0 {lab=out}
N 1580 0 1580 90 {lab=out}
N 1580 0 1720 0 {lab=out}
N 1720 0 1800 0 {lab=out}
N 1720 0 1720 30 {lab=out}
N -100 500 -20 500 {lab=pd}
N -20 500 40 500 {lab=pd}
N 40 440 40 500 {lab=pd}
N 40 500 40 560 {lab=pd}
N -20 500 -20 720 {lab=pd}
N -20 720 320 720 {lab=pd}
N 320 720 560 720 {lab=pd}
N 560 720 800 720 {lab=pd}
N 800 720 1040 720 {lab=pd}
N 320 640 320 720 {lab=pd}
N 560 640 560 720 {lab=pd}
N 800 640 800 720 {lab=pd}
N 1040 640 1040 720 {lab=pd}
N 80 470 80 500 {lab=pdb}
N 80 500 80 530 {lab=pdb}
N 80 500 240 500 {lab=pdb}
N 240 500 240 380 {lab=pdb}
N 240 380 320 380 {lab=pdb}
N 320 380 560 380 {lab=pdb}
N 320 380 320 440 {lab=pdb}
N 560 380 560 440 {lab=pdb}
N 360 470 360 510 {lab=da}
N 600 470 600 510 {lab=db}
N 360 610 360 580 {lab=ea}
N 600 610 600 580 {lab=eb}
N 840 610 840 580 {lab=y}
N 1080 610 1080 580 {lab=out}
C {devices/iopin.sym} -100 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -500 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 500 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=nbias}
C {devices/ipin.sym} 680 -240 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -100 0 0 0 {name=p6 lab=inp}
C {devices/opin.sym} 1800 0 0 0 {name=p7 lab=out}
C {pfet.sym} 80 -240 2 1 {name=MLB model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 100 -270 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 100 -240 2 0 {name=l2 lab=vdd}
C {pfet.sym} 400 -240 2 0 {name=MLA model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l4 lab=vdd}
C {nfet.sym} 80 0 0 0 {name=MN1 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 100 0 2 0 {name=l5 lab=vss}
C {nfet.sym} 400 0 0 1 {name=MN2 model=nmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 420 0 2 0 {name=l7 lab=out}
C {nfet.sym} 220 120 0 0 {name=MTN model=nmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 240 120 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 240 150 2 0 {name=l9 lab=vss}
C {devices/lab_wire.sym} 160 60 0 0 {name=l10 lab=sn}
C {devices/lab_wire.sym} 100 -100 0 0 {name=l11 lab=db}
C {devices/lab_wire.sym} 460 -100 0 0 {name=l12 lab=da}
C {pfet.sym} 780 -240 2 1 {name=MTP model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 800 -270 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 800 -240 2 0 {name=l14 lab=vdd}
C {pfet.sym} 640 -120 2 1 {name=MP1 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 660 -120 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l16 lab=inp}
C {pfet.sym} 960 -120 2 0 {name=MP2 model=pmos_slvt l=20n nfin=8}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 980 -120 2 0 {name=l18 lab=out}
C {nfet.sym} 640 120 0 0 {name=MLD model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 660 120 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 660 150 2 0 {name=l20 lab=vss}
C {nfet.sym} 960 120 0 1 {name=MLC model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 940 120 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 940 150 0 0 {name=l22 lab=vss}
C {nfet.sym} 560 120 0 1 {name=MX1 model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 540 120 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 540 150 0 0 {name=l24 lab=vss}
C {pfet.sym} 1060 -240 2 1 {name=MX2 model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1080 -270 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1080 -240 2 0 {name=l26 lab=vdd}
C {devices/lab_wire.sym} 730 -180 0 0 {name=l27 lab=sp}
C {devices/lab_wire.sym} 660 0 0 0 {name=l28 lab=eb}
C {devices/lab_wire.sym} 1020 -60 0 0 {name=l29 lab=ea}
C {pfet.sym} 1320 -240 2 1 {name=MYP model=pmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1340 -270 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1340 -240 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1300 -240 0 0 {name=l32 lab=da}
C {nfet.sym} 1320 120 0 0 {name=MYN model=nmos_lvt l=40n nfin=8}
C {devices/lab_pin.sym} 1340 120 2 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1340 150 2 0 {name=l34 lab=vss}
C {cap.sym} 1460 -60 3 0 {name=CC value=\{0.15p*cap_scale\}}
C {devices/lab_wire.sym} 1400 -60 0 0 {name=l35 lab=y}
C {pfet.sym} 1560 -240 2 1 {name=MSW model=pmos_lvt l=20n nfin=48}
C {devices/lab_pin.sym} 1580 -270 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1580 -240 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1540 -240 0 0 {name=l38 lab=pd}
C {pfet.sym} 1560 -120 2 1 {name=MOP model=pmos_rvt l=40n nfin=160}
C {devices/lab_pin.sym} 1580 -120 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1540 -120 0 0 {name=l40 lab=pbias}
C {devices/lab_wire.sym} 1580 -180 0 0 {name=l41 lab=so}
C {nfet.sym} 1560 120 0 0 {name=MON model=nmos_lvt l=40n nfin=32}
C {devices/lab_pin.sym} 1580 120 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1580 150 2 0 {name=l43 lab=vss}
C {cap.sym} 1720 60 0 0 {name=CO value=\{1p*cap_scale\}}
C {devices/lab_pin.sym} 1720 90 2 0 {name=l44 lab=vss}
C {pfet.sym} 60 440 2 1 {name=MI1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 80 410 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 80 440 2 0 {name=l46 lab=vdd}
C {nfet.sym} 60 560 0 0 {name=MI2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 80 560 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 80 590 2 0 {name=l48 lab=vss}
C {devices/lab_wire.sym} 160 500 0 0 {name=l49 lab=pdb}
C {devices/lab_wire.sym} 140 720 0 0 {name=l50 lab=pd}
C {pfet.sym} 340 440 2 1 {name=MC1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 360 410 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 360 440 2 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 360 510 2 0 {name=l53 lab=da}
C {pfet.sym} 580 440 2 1 {name=MC2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 410 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 600 440 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 600 510 2 0 {name=l56 lab=db}
C {nfet.sym} 340 640 0 0 {name=MC3 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 360 580 2 0 {name=l57 lab=ea}
C {devices/lab_pin.sym} 360 640 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 360 670 2 0 {name=l59 lab=vss}
C {nfet.sym} 580 640 0 0 {name=MC4 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 580 2 0 {name=l60 lab=eb}
C {devices/lab_pin.sym} 600 640 2 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 600 670 2 0 {name=l62 lab=vss}
C {nfet.sym} 820 640 0 0 {name=MC5 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 840 580 2 0 {name=l63 lab=y}
C {devices/lab_pin.sym} 840 640 2 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 840 670 2 0 {name=l65 lab=vss}
C {nfet.sym} 1060 640 0 0 {name=MC6 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1080 580 2 0 {name=l66 lab=out}
C {devices/lab_pin.sym} 1080 640 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1080 670 2 0 {name=l68 lab=vss}
C {devices/code_shown.sym} -120 820 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_vdd vdd vss \{0.15f*wire_scale\}
Cw_pd pd vss \{0.15f*wire_scale\}
Cw_nbias nbias vss \{0.15f*wire_scale\}
Cw_pbias pbias vss \{0.15f*wire_scale\}
Cw_inp inp vss \{0.15f*wire_scale\}
Cw_out out vss \{0.15f*wire_scale\}
Cw_da da vss \{0.15f*wire_scale\}
Cw_db db vss \{0.15f*wire_scale\}
Cw_ea ea vss \{0.15f*wire_scale\}
Cw_eb eb vss \{0.15f*wire_scale\}
Cw_pdb pdb vss \{0.15f*wire_scale\}
Cw_sn sn vss \{0.15f*wire_scale\}
Cw_so so vss \{0.15f*wire_scale\}
Cw_sp sp vss \{0.15f*wire_scale\}
Cw_y y vss \{0.15f*wire_scale\}
"}
