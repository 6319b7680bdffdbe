v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump: current-steering pump, 5-bit trim, vctrl preset} -180 -910 0 0 0.4 0.4 {}
T {Icp = (34 + fine) x 80 uA / (t4 ? 50 : 74), fine = t3..t0, 54.4 uA at code 16, steps under 3%} -180 -860 0 0 0.2 0.2 {}
T {iref mirror, t4 coarse leg} -260 -790 0 0 0.3 0.3 {}
T {trim DAC, PMOS source bank} 460 -790 0 0 0.3 0.3 {}
T {up mirror} 1640 -790 0 0 0.3 0.3 {}
T {steering switches} 2120 -790 0 0 0.3 0.3 {}
T {NMOS sink bank} 700 -170 0 0 0.3 0.3 {}
T {pd clamp, minimum} -260 -720 0 0 0.2 0.2 {}
T {sets nominal Icp, 5 uA in} -20 -720 0 0 0.2 0.2 {}
T {coarse leg, 74/50} 220 -720 0 0 0.2 0.2 {}
T {t4 low keeps MPX in} 270 -460 0 0 0.2 0.2 {}
T {base, 34 fine units} 460 -720 0 0 0.2 0.2 {}
T {trim bit 0, 1 unit} 700 -720 0 0 0.2 0.2 {}
T {trim bit 1, 2 units} 940 -720 0 0 0.2 0.2 {}
T {trim bit 2, 4 units} 1180 -720 0 0 0.2 0.2 {}
T {trim bit 3, 8 units} 1420 -720 0 0 0.2 0.2 {}
T {trim switches, low drop} 700 -420 0 0 0.2 0.2 {}
T {up diode, long} 1640 -720 0 0 0.2 0.2 {}
T {pd clamp, minimum} 1880 -720 0 0 0.2 0.2 {}
T {up source, 4x MPCD} 2120 -720 0 0 0.2 0.2 {}
T {pd cut, low drop} -200 -240 0 0 0.2 0.2 {}
T {reference unit, 5 uA} -20 -20 0 0 0.2 0.2 {}
T {pd clamp, minimum} 240 -20 0 0 0.2 0.2 {}
T {DAC sum diode, long} 460 -20 0 0 0.2 0.2 {}
T {4x MNB for up, Icp 4x for a smaller R} 1660 -20 0 0 0.2 0.2 {}
T {dn sink, 16x MNB} 2140 -20 0 0 0.2 0.2 {}
T {up to vdum, as MUO} 2190 -500 0 0 0.2 0.2 {}
T {up into vctrl, low drop} 2490 -500 0 0 0.2 0.2 {}
T {dn to vdum, as MDO} 2190 -190 0 0 0.2 0.2 {}
T {dn from vctrl, low drop} 2490 -190 0 0 0.2 0.2 {}
T {enable logic} -300 100 0 0 0.3 0.3 {}
T {pd inverter, 2 fins, static level} -300 150 0 0 0.2 0.2 {}
T {cp_en inverter, 2 fins} 180 150 0 0 0.2 0.2 {}
T {en = cp_en and not pd, minimum} 480 150 0 0 0.2 0.2 {}
T {enb, 2 fins, static level} 1000 150 0 0 0.2 0.2 {}
T {preset logic} 1440 100 0 0 0.3 0.3 {}
T {preset inverter, 2 fins} 1440 150 0 0 0.2 0.2 {}
T {pre = preset and not pd, minimum} 1800 150 0 0 0.2 0.2 {}
T {preset complement, 2 fins} 2340 150 0 0 0.2 0.2 {}
T {vctrl preset switch} 2680 -460 0 0 0.3 0.3 {}
T {divider halves, 0.5k source against the 2.95k filter} 3340 -130 0 0 0.2 0.2 {}
T {footer, 350 uA in preset} 3340 20 0 0 0.2 0.2 {}
T {header, drop as MFT} 3340 -290 0 0 0.2 0.2 {}
T {preset switch pair, small against R} 2680 -420 0 0 0.2 0.2 {}
T {island keeper to vdum, 1 fin, long for weak} 2680 110 0 0 0.2 0.2 {}
T {Holds the divider island at vctrl's copy while preset is released, so the island has a level} 2680 140 0 0 0.2 0.2 {}
T {and the open switch pair sees no voltage. The island's leakage goes into vdum, not the filter.} 2680 165 0 0 0.2 0.2 {}
T {switch drivers, 3 fins for switch edges} -300 600 0 0 0.3 0.3 {}
T {up to vctrl, active low} -80 650 0 0 0.2 0.2 {}
T {up to vdum, active low} 680 650 0 0 0.2 0.2 {}
T {dn to vctrl, active high} 1440 650 0 0 0.2 0.2 {}
T {dn to vdum, active high} 2200 650 0 0 0.2 0.2 {}
T {trim inverters, 1 fin, static level} 2900 650 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 400 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} 160 400 0 0 {name=p4 lab=cp_en}
C {devices/ipin.sym} 1500 400 0 0 {name=p5 lab=preset}
C {devices/ipin.sym} -240 900 0 0 {name=p6 lab=up}
C {devices/ipin.sym} 580 900 0 0 {name=p7 lab=upb}
C {devices/ipin.sym} 2100 900 0 0 {name=p8 lab=dn}
C {devices/ipin.sym} 1340 900 0 0 {name=p9 lab=dnb}
C {devices/ipin.sym} -200 -100 0 0 {name=p10 lab=iref}
C {devices/iopin.sym} 3400 -340 0 0 {name=p11 lab=vctrl}
C {devices/iopin.sym} 3400 -400 0 0 {name=p12 lab=vdum}
C {devices/ipin.sym} 2960 700 0 0 {name=p13 lab=t0}
C {devices/ipin.sym} 2960 730 0 0 {name=p14 lab=t1}
C {devices/ipin.sym} 2960 760 0 0 {name=p15 lab=t2}
C {devices/ipin.sym} 2960 790 0 0 {name=p16 lab=t3}
C {devices/ipin.sym} 120 -500 0 0 {name=p17 lab=t4}
N -220 -570 -220 -540 {lab=pa}
N -220 -540 -20 -540 {lab=pa}
N -20 -660 -20 -600 {lab=pa}
N -20 -600 -20 -540 {lab=pa}
N -20 -540 20 -540 {lab=pa}
N 20 -570 20 -540 {lab=pa}
N 20 -540 20 -470 {lab=pa}
N 20 -470 20 -230 {lab=pa}
N 260 -470 20 -470 {lab=pa}
N -20 -660 220 -660 {lab=pa}
N 220 -660 460 -660 {lab=pa}
N 460 -660 700 -660 {lab=pa}
N 700 -660 940 -660 {lab=pa}
N 940 -660 1180 -660 {lab=pa}
N 1180 -660 1420 -660 {lab=pa}
N 220 -660 220 -600 {lab=pa}
N 460 -660 460 -600 {lab=pa}
N 700 -660 700 -600 {lab=pa}
N 940 -660 940 -600 {lab=pa}
N 1180 -660 1180 -600 {lab=pa}
N 1420 -660 1420 -600 {lab=pa}
N 260 -570 260 -550 {lab=px}
N 260 -550 260 -530 {lab=px}
N 120 -500 220 -500 {lab=t4}
N 20 -170 20 -150 {lab=ra}
N 20 -150 20 -130 {lab=ra}
N -200 -100 -20 -100 {lab=iref}
N 500 -570 500 -440 {lab=nb}
N 500 -440 500 -160 {lab=nb}
N 500 -160 500 -130 {lab=nb}
N 500 -440 740 -440 {lab=nb}
N 740 -440 980 -440 {lab=nb}
N 980 -440 1220 -440 {lab=nb}
N 1220 -440 1460 -440 {lab=nb}
N 740 -570 740 -550 {lab=dt0}
N 740 -550 740 -530 {lab=dt0}
N 980 -570 980 -550 {lab=dt1}
N 980 -550 980 -530 {lab=dt1}
N 1220 -570 1220 -550 {lab=dt2}
N 1220 -550 1220 -530 {lab=dt2}
N 1460 -570 1460 -550 {lab=dt3}
N 1460 -550 1460 -530 {lab=dt3}
N 740 -470 740 -440 {lab=nb}
N 980 -470 980 -440 {lab=nb}
N 1220 -470 1220 -440 {lab=nb}
N 1460 -470 1460 -440 {lab=nb}
N 260 -130 260 -160 {lab=nb}
N 260 -160 460 -160 {lab=nb}
N 460 -160 500 -160 {lab=nb}
N 460 -160 460 -100 {lab=nb}
N 460 -100 460 -40 {lab=nb}
N 460 -40 1660 -40 {lab=nb}
N 1660 -40 2140 -40 {lab=nb}
N 1660 -100 1660 -40 {lab=nb}
N 2140 -100 2140 -40 {lab=nb}
N 1700 -570 1700 -540 {lab=pc}
N 1700 -540 1700 -500 {lab=pc}
N 1700 -500 1700 -300 {lab=pc}
N 1700 -300 1700 -130 {lab=pc}
N 1660 -680 1660 -600 {lab=pc}
N 1660 -600 1660 -540 {lab=pc}
N 1660 -540 1700 -540 {lab=pc}
N 1940 -570 1940 -500 {lab=pc}
N 1940 -500 1700 -500 {lab=pc}
N 1660 -680 2140 -680 {lab=pc}
N 2140 -680 2140 -600 {lab=pc}
N 2180 -570 2180 -520 {lab=xu}
N 2180 -520 2180 -450 {lab=xu}
N 2180 -520 2480 -520 {lab=xu}
N 2480 -520 2480 -450 {lab=xu}
N 2180 -390 2180 -340 {lab=vdum}
N 2180 -340 2180 -290 {lab=vdum}
N 2480 -390 2480 -340 {lab=vctrl}
N 2480 -340 2480 -290 {lab=vctrl}
N 2480 -340 2720 -340 {lab=vctrl}
N 2720 -340 2960 -340 {lab=vctrl}
N 2960 -340 3400 -340 {lab=vctrl}
N 2180 -230 2180 -200 {lab=xd}
N 2180 -200 2180 -130 {lab=xd}
N 2180 -200 2480 -200 {lab=xd}
N 2480 -200 2480 -230 {lab=xd}
N 2720 -340 2720 -230 {lab=vctrl}
N 2960 -340 2960 -230 {lab=vctrl}
N 2720 -170 2720 -130 {lab=vmid}
N 2720 -130 2960 -130 {lab=vmid}
N 2960 -170 2960 -130 {lab=vmid}
N 2960 -130 3200 -130 {lab=vmid}
N 2720 -130 2720 10 {lab=vmid}
N 2960 -130 2960 10 {lab=vmid}
N 2720 70 2840 70 {lab=vdum}
N 2840 70 2960 70 {lab=vdum}
N 3200 -250 3200 -230 {lab=mtop}
N 3200 -230 3200 -210 {lab=mtop}
N 3200 -150 3200 -130 {lab=vmid}
N 3200 -130 3200 -100 {lab=vmid}
N 3200 -40 3200 -20 {lab=mbot}
N 3200 -20 3200 0 {lab=mbot}
C {nfet.sym} 2700 -200 0 0 {name=MGN model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2720 -200 2 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l125 lab=pre}
C {pfet.sym} 2940 -200 0 0 {name=MGP model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 2960 -200 2 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 2920 -200 0 0 {name=l127 lab=preb}
C {devices/lab_wire.sym} 3080 -130 0 0 {name=l123 lab=vmid}
C {nfet.sym} 2700 40 0 0 {name=MKN model=nmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 2720 40 2 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 2680 40 0 0 {name=l201 lab=preb}
C {pfet.sym} 2940 40 0 0 {name=MKP model=pmos_lvt l=40n nfin=1}
C {devices/lab_pin.sym} 2960 40 2 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 2920 40 0 0 {name=l203 lab=pre}
C {devices/lab_pin.sym} 2840 70 3 0 {name=l204 lab=vdum}
C {pfet.sym} 3180 -280 2 1 {name=MHT model=pmos_lvt l=20n nfin=96}
C {devices/lab_pin.sym} 3200 -310 2 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3200 -280 2 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 3160 -280 0 0 {name=l117 lab=preb}
C {devices/lab_pin.sym} 3200 -230 2 0 {name=l118 lab=mtop}
C {res.sym} 3200 -180 0 0 {name=RT value=\{1k*res_scale\}}
C {res.sym} 3200 -70 0 0 {name=RB value=\{1k*res_scale\}}
C {devices/lab_pin.sym} 3200 -20 2 0 {name=l119 lab=mbot}
C {nfet.sym} 3180 30 0 0 {name=MFT model=nmos_lvt l=20n nfin=64}
C {devices/lab_pin.sym} 3200 60 2 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 3200 30 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 3160 30 0 0 {name=l122 lab=pre}
C {pfet.sym} -240 -600 2 1 {name=MPC1 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} -220 -630 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -600 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -260 -600 0 0 {name=l3 lab=pdb}
C {pfet.sym} 0 -600 2 1 {name=MPA model=pmos_rvt l=40n nfin=50}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l5 lab=vdd}
C {devices/lab_wire.sym} 100 -660 0 0 {name=l6 lab=pa}
C {nfet.sym} 0 -200 0 0 {name=MR3 model=nmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l9 lab=ra}
C {nfet.sym} 0 -100 0 0 {name=MR model=nmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l11 lab=vss}
C {pfet.sym} 240 -600 2 1 {name=MPX model=pmos_rvt l=40n nfin=24}
C {devices/lab_pin.sym} 260 -630 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 260 -600 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 260 -550 2 0 {name=l14 lab=px}
C {pfet.sym} 240 -500 2 1 {name=MSX model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 260 -500 2 0 {name=l15 lab=vdd}
C {pfet.sym} 480 -600 2 1 {name=MDB model=pmos_rvt l=40n nfin=34}
C {devices/lab_pin.sym} 500 -630 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 500 -600 2 0 {name=l17 lab=vdd}
C {devices/lab_wire.sym} 620 -440 0 0 {name=l18 lab=nb}
C {pfet.sym} 720 -600 2 1 {name=MD0 model=pmos_rvt l=40n nfin=1}
C {devices/lab_pin.sym} 740 -630 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 740 -600 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 740 -550 2 0 {name=l21 lab=dt0}
C {pfet.sym} 720 -500 2 1 {name=MS0 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 740 -500 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 700 -500 0 0 {name=l23 lab=t0b}
C {pfet.sym} 960 -600 2 1 {name=MD1 model=pmos_rvt l=40n nfin=2}
C {devices/lab_pin.sym} 980 -630 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 980 -600 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 980 -550 2 0 {name=l26 lab=dt1}
C {pfet.sym} 960 -500 2 1 {name=MS1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 -500 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l28 lab=t1b}
C {pfet.sym} 1200 -600 2 1 {name=MD2 model=pmos_rvt l=40n nfin=4}
C {devices/lab_pin.sym} 1220 -630 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 2 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1220 -550 2 0 {name=l31 lab=dt2}
C {pfet.sym} 1200 -500 2 1 {name=MS2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1220 -500 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l33 lab=t2b}
C {pfet.sym} 1440 -600 2 1 {name=MD3 model=pmos_rvt l=40n nfin=8}
C {devices/lab_pin.sym} 1460 -630 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1460 -600 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1460 -550 2 0 {name=l36 lab=dt3}
C {pfet.sym} 1440 -500 2 1 {name=MS3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 1460 -500 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1420 -500 0 0 {name=l38 lab=t3b}
C {nfet.sym} 240 -100 0 0 {name=MNC1 model=nmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l39 lab=pd}
C {devices/lab_pin.sym} 260 -70 2 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 260 -100 2 0 {name=l41 lab=vss}
C {nfet.sym} 480 -100 0 0 {name=MNB model=nmos_rvt l=80n nfin=16}
C {devices/lab_pin.sym} 500 -70 2 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 500 -100 2 0 {name=l43 lab=vss}
C {devices/lab_wire.sym} 1000 -40 0 0 {name=l44 lab=nb}
C {nfet.sym} 1680 -100 0 0 {name=MNU model=nmos_rvt l=80n nfin=64}
C {devices/lab_pin.sym} 1700 -70 2 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1700 -100 2 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1700 -300 2 0 {name=l47 lab=pc}
C {pfet.sym} 1680 -600 2 1 {name=MPCD model=pmos_rvt l=80n nfin=128}
C {devices/lab_pin.sym} 1700 -630 2 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1700 -600 2 0 {name=l49 lab=vdd}
C {pfet.sym} 1920 -600 2 1 {name=MPC2 model=pmos_rvt l=20n nfin=2}
C {devices/lab_pin.sym} 1940 -630 2 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1940 -600 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l52 lab=pdb}
C {pfet.sym} 2160 -600 2 1 {name=MUP model=pmos_rvt l=80n nfin=512}
C {devices/lab_pin.sym} 2180 -630 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2180 -600 2 0 {name=l54 lab=vdd}
C {devices/lab_wire.sym} 2330 -520 0 0 {name=l55 lab=xu}
C {pfet.sym} 2160 -420 2 1 {name=MUD model=pmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 2180 -420 2 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 2140 -420 0 0 {name=l57 lab=gu_dum}
C {pfet.sym} 2460 -420 2 1 {name=MUO model=pmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 2480 -420 2 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 2440 -420 0 0 {name=l59 lab=gu_out}
C {devices/lab_pin.sym} 2180 -340 2 0 {name=l60 lab=vdum}
C {nfet.sym} 2160 -260 0 0 {name=MDD model=nmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 2180 -260 2 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2140 -260 0 0 {name=l62 lab=gd_dum}
C {nfet.sym} 2460 -260 0 0 {name=MDO model=nmos_slvt l=20n nfin=32}
C {devices/lab_pin.sym} 2480 -260 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2440 -260 0 0 {name=l64 lab=gd_out}
C {devices/lab_wire.sym} 2330 -200 0 0 {name=l65 lab=xd}
C {nfet.sym} 2160 -100 0 0 {name=MDN model=nmos_rvt l=80n nfin=256}
C {devices/lab_pin.sym} 2180 -70 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2180 -100 2 0 {name=l67 lab=vss}
N -240 400 -140 400 {lab=pd}
N -140 340 -140 400 {lab=pd}
N -140 400 -140 460 {lab=pd}
N -100 370 -100 400 {lab=pdb}
N -100 400 -100 430 {lab=pdb}
N -100 400 0 400 {lab=pdb}
N 160 400 260 400 {lab=cp_en}
N 260 340 260 400 {lab=cp_en}
N 260 400 260 460 {lab=cp_en}
N 300 370 300 400 {lab=cp_enb}
N 300 400 300 430 {lab=cp_enb}
N 300 400 480 400 {lab=cp_enb}
N 480 240 480 400 {lab=cp_enb}
N 480 400 480 460 {lab=cp_enb}
N 480 240 540 240 {lab=cp_enb}
N 480 460 540 460 {lab=cp_enb}
N 580 270 580 290 {lab=xeng_x}
N 580 290 580 310 {lab=xeng_x}
N 580 370 580 400 {lab=en}
N 580 400 580 430 {lab=en}
N 580 400 820 400 {lab=en}
N 820 400 820 430 {lab=en}
N 820 400 1040 400 {lab=en}
N 1040 340 1040 400 {lab=en}
N 1040 400 1040 460 {lab=en}
N 1080 370 1080 400 {lab=enb}
N 1080 400 1080 430 {lab=enb}
N 1080 400 1180 400 {lab=enb}
C {pfet.sym} -120 340 2 1 {name=XPDP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -100 310 2 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} -100 340 2 0 {name=l69 lab=vdd}
C {nfet.sym} -120 460 0 0 {name=XPDN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} -100 490 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -100 460 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 0 400 2 0 {name=l72 lab=pdb}
C {pfet.sym} 280 340 2 1 {name=XENP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 300 310 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 300 340 2 0 {name=l74 lab=vdd}
C {nfet.sym} 280 460 0 0 {name=XENN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 300 490 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 300 460 2 0 {name=l76 lab=vss}
C {devices/lab_wire.sym} 390 400 0 0 {name=l77 lab=cp_enb}
C {pfet.sym} 560 240 2 1 {name=XENGPA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 210 2 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 580 240 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 580 290 2 0 {name=l80 lab=xeng_x}
C {pfet.sym} 560 340 2 1 {name=XENGPB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 340 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 540 340 0 0 {name=l82 lab=pd}
C {nfet.sym} 560 460 0 0 {name=XENGNA model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 580 490 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 580 460 2 0 {name=l84 lab=vss}
C {nfet.sym} 800 460 0 0 {name=XENGNB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 820 490 2 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 820 460 2 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 780 460 0 0 {name=l87 lab=pd}
C {devices/lab_wire.sym} 930 400 0 0 {name=l88 lab=en}
C {pfet.sym} 1060 340 2 1 {name=XENBP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1080 310 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1080 340 2 0 {name=l90 lab=vdd}
C {nfet.sym} 1060 460 0 0 {name=XENBN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1080 490 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1080 460 2 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1180 400 2 0 {name=l93 lab=enb}
N 1500 400 1600 400 {lab=preset}
N 1600 340 1600 400 {lab=preset}
N 1600 400 1600 460 {lab=preset}
N 1640 370 1640 400 {lab=preb_in}
N 1640 400 1640 430 {lab=preb_in}
N 1640 400 1820 400 {lab=preb_in}
N 1820 240 1820 400 {lab=preb_in}
N 1820 400 1820 460 {lab=preb_in}
N 1820 240 1880 240 {lab=preb_in}
N 1820 460 1880 460 {lab=preb_in}
N 1920 270 1920 290 {lab=xpr_x}
N 1920 290 1920 310 {lab=xpr_x}
N 1920 370 1920 400 {lab=pre}
N 1920 400 1920 430 {lab=pre}
N 1920 400 2160 400 {lab=pre}
N 2160 400 2160 430 {lab=pre}
N 2160 400 2380 400 {lab=pre}
N 2380 340 2380 400 {lab=pre}
N 2380 400 2380 460 {lab=pre}
N 2420 370 2420 400 {lab=preb}
N 2420 400 2420 430 {lab=preb}
N 2420 400 2540 400 {lab=preb}
C {pfet.sym} 1620 340 2 1 {name=XPIP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1640 310 2 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 1640 340 2 0 {name=l95 lab=vdd}
C {nfet.sym} 1620 460 0 0 {name=XPIN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1640 490 2 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 1640 460 2 0 {name=l97 lab=vss}
C {devices/lab_wire.sym} 1730 400 0 0 {name=l98 lab=preb_in}
C {pfet.sym} 1900 240 2 1 {name=XPRPA model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1920 210 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1920 240 2 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1920 290 2 0 {name=l101 lab=xpr_x}
C {pfet.sym} 1900 340 2 1 {name=XPRPB model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1920 340 2 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1880 340 0 0 {name=l103 lab=pd}
C {nfet.sym} 1900 460 0 0 {name=XPRNA model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1920 490 2 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1920 460 2 0 {name=l105 lab=vss}
C {nfet.sym} 2140 460 0 0 {name=XPRNB model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2160 490 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2160 460 2 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2120 460 0 0 {name=l108 lab=pd}
C {devices/lab_wire.sym} 2270 400 0 0 {name=l109 lab=pre}
C {pfet.sym} 2400 340 2 1 {name=XPBP model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 310 2 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2420 340 2 0 {name=l111 lab=vdd}
C {nfet.sym} 2400 460 0 0 {name=XPBN model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2420 490 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 2420 460 2 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2540 400 2 0 {name=l114 lab=preb}
N -240 900 -20 900 {lab=up}
N -20 840 -20 900 {lab=up}
N -20 900 -20 960 {lab=up}
N 20 870 20 900 {lab=gu_out}
N 20 900 20 930 {lab=gu_out}
N 20 900 260 900 {lab=gu_out}
N 260 870 260 900 {lab=gu_out}
N 260 900 420 900 {lab=gu_out}
N 20 990 20 1010 {lab=xuo_x}
N 20 1010 20 1030 {lab=xuo_x}
N 580 900 680 900 {lab=upb}
N 680 740 680 900 {lab=upb}
N 680 900 680 960 {lab=upb}
N 680 740 740 740 {lab=upb}
N 680 960 740 960 {lab=upb}
N 780 770 780 790 {lab=xud_x}
N 780 790 780 810 {lab=xud_x}
N 780 870 780 900 {lab=gu_dum}
N 780 900 780 930 {lab=gu_dum}
N 780 900 1020 900 {lab=gu_dum}
N 1020 900 1020 930 {lab=gu_dum}
N 1020 900 1180 900 {lab=gu_dum}
N 1340 900 1440 900 {lab=dnb}
N 1440 740 1440 900 {lab=dnb}
N 1440 900 1440 960 {lab=dnb}
N 1440 740 1500 740 {lab=dnb}
N 1440 960 1500 960 {lab=dnb}
N 1540 770 1540 790 {lab=xdo_x}
N 1540 790 1540 810 {lab=xdo_x}
N 1540 870 1540 900 {lab=gd_out}
N 1540 900 1540 930 {lab=gd_out}
N 1540 900 1780 900 {lab=gd_out}
N 1780 900 1780 930 {lab=gd_out}
N 1780 900 1940 900 {lab=gd_out}
N 2100 900 2260 900 {lab=dn}
N 2260 840 2260 900 {lab=dn}
N 2260 900 2260 960 {lab=dn}
N 2300 870 2300 900 {lab=gd_dum}
N 2300 900 2300 930 {lab=gd_dum}
N 2300 900 2540 900 {lab=gd_dum}
N 2540 870 2540 900 {lab=gd_dum}
N 2540 900 2700 900 {lab=gd_dum}
N 2300 990 2300 1010 {lab=xdd_x}
N 2300 1010 2300 1030 {lab=xdd_x}
N 2980 900 3080 900 {lab=t3,t2,t1,t0}
N 3080 840 3080 900 {lab=t3,t2,t1,t0}
N 3080 900 3080 960 {lab=t3,t2,t1,t0}
N 3120 870 3120 900 {lab=t3b,t2b,t1b,t0b}
N 3120 900 3120 930 {lab=t3b,t2b,t1b,t0b}
N 3120 900 3220 900 {lab=t3b,t2b,t1b,t0b}
C {pfet.sym} 0 840 2 1 {name=XUOPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 810 2 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 20 840 2 0 {name=l129 lab=vdd}
C {pfet.sym} 240 840 2 1 {name=XUOPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 260 810 2 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 260 840 2 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 220 840 0 0 {name=l132 lab=en}
C {nfet.sym} 0 960 0 0 {name=XUONA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 960 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 20 1010 2 0 {name=l134 lab=xuo_x}
C {nfet.sym} 0 1060 0 0 {name=XUONB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 20 1090 2 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1060 2 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l137 lab=en}
C {devices/lab_pin.sym} 420 900 2 0 {name=l138 lab=gu_out}
C {pfet.sym} 760 740 2 1 {name=XUDPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 780 710 2 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 780 740 2 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 780 790 2 0 {name=l141 lab=xud_x}
C {pfet.sym} 760 840 2 1 {name=XUDPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 780 840 2 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 740 840 0 0 {name=l143 lab=enb}
C {nfet.sym} 760 960 0 0 {name=XUDNA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 780 990 2 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 780 960 2 0 {name=l145 lab=vss}
C {nfet.sym} 1000 960 0 0 {name=XUDNB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1020 990 2 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1020 960 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 980 960 0 0 {name=l148 lab=enb}
C {devices/lab_pin.sym} 1180 900 2 0 {name=l149 lab=gu_dum}
C {pfet.sym} 1520 740 2 1 {name=XDOPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1540 710 2 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1540 740 2 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1540 790 2 0 {name=l152 lab=xdo_x}
C {pfet.sym} 1520 840 2 1 {name=XDOPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1540 840 2 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1500 840 0 0 {name=l154 lab=enb}
C {nfet.sym} 1520 960 0 0 {name=XDONA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1540 990 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1540 960 2 0 {name=l156 lab=vss}
C {nfet.sym} 1760 960 0 0 {name=XDONB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1780 990 2 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1780 960 2 0 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1740 960 0 0 {name=l159 lab=enb}
C {devices/lab_pin.sym} 1940 900 2 0 {name=l160 lab=gd_out}
C {pfet.sym} 2280 840 2 1 {name=XDDPA model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2300 810 2 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2300 840 2 0 {name=l162 lab=vdd}
C {pfet.sym} 2520 840 2 1 {name=XDDPB model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2540 810 2 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 2540 840 2 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 2500 840 0 0 {name=l165 lab=en}
C {nfet.sym} 2280 960 0 0 {name=XDDNA model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2300 960 2 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2300 1010 2 0 {name=l167 lab=xdd_x}
C {nfet.sym} 2280 1060 0 0 {name=XDDNB model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2300 1090 2 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2300 1060 2 0 {name=l169 lab=vss}
C {devices/lab_pin.sym} 2260 1060 0 0 {name=l170 lab=en}
C {devices/lab_pin.sym} 2700 900 2 0 {name=l171 lab=gd_dum}
C {pfet.sym} 3100 840 2 1 {name=NXTP[3:0] model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3120 810 2 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 3120 840 2 0 {name=l173 lab=vdd}
C {nfet.sym} 3100 960 0 0 {name=NXTN[3:0] model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 3120 990 2 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 3120 960 2 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2980 900 0 0 {name=l176 lab=t3,t2,t1,t0}
C {devices/lab_pin.sym} 3220 900 2 0 {name=l177 lab=t3b,t2b,t1b,t0b}
C {devices/code_shown.sym} -300 1240 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_vdd vdd vss \{0.15f*wire_scale\}
Cw_pd pd vss \{0.15f*wire_scale\}
Cw_cp_en cp_en vss \{0.15f*wire_scale\}
Cw_preset preset vss \{0.15f*wire_scale\}
Cw_up up vss \{0.15f*wire_scale\}
Cw_upb upb vss \{0.15f*wire_scale\}
Cw_dn dn vss \{0.15f*wire_scale\}
Cw_dnb dnb vss \{0.15f*wire_scale\}
Cw_iref iref vss \{0.15f*wire_scale\}
Cw_vctrl vctrl vss \{0.15f*wire_scale\}
Cw_vdum vdum vss \{0.15f*wire_scale\}
Cw_t0 t0 vss \{0.15f*wire_scale\}
Cw_t1 t1 vss \{0.15f*wire_scale\}
Cw_t2 t2 vss \{0.15f*wire_scale\}
Cw_t3 t3 vss \{0.15f*wire_scale\}
Cw_t4 t4 vss \{0.15f*wire_scale\}
Cw_cp_enb cp_enb vss \{0.15f*wire_scale\}
Cw_dt0 dt0 vss \{0.15f*wire_scale\}
Cw_dt1 dt1 vss \{0.15f*wire_scale\}
Cw_dt2 dt2 vss \{0.15f*wire_scale\}
Cw_dt3 dt3 vss \{0.15f*wire_scale\}
Cw_en en vss \{0.15f*wire_scale\}
Cw_enb enb vss \{0.15f*wire_scale\}
Cw_gd_dum gd_dum vss \{0.15f*wire_scale\}
Cw_gd_out gd_out vss \{0.15f*wire_scale\}
Cw_gu_dum gu_dum vss \{0.15f*wire_scale\}
Cw_gu_out gu_out vss \{0.15f*wire_scale\}
Cw_mbot mbot vss \{0.15f*wire_scale\}
Cw_mtop mtop vss \{0.15f*wire_scale\}
Cw_nb nb vss \{0.15f*wire_scale\}
Cw_pa pa vss \{0.15f*wire_scale\}
Cw_pc pc vss \{0.15f*wire_scale\}
Cw_pdb pdb vss \{0.15f*wire_scale\}
Cw_pre pre vss \{0.15f*wire_scale\}
Cw_preb preb vss \{0.15f*wire_scale\}
Cw_preb_in preb_in vss \{0.15f*wire_scale\}
Cw_px px vss \{0.15f*wire_scale\}
Cw_ra ra vss \{0.15f*wire_scale\}
Cw_t0b t0b vss \{0.15f*wire_scale\}
Cw_t1b t1b vss \{0.15f*wire_scale\}
Cw_t2b t2b vss \{0.15f*wire_scale\}
Cw_t3b t3b vss \{0.15f*wire_scale\}
Cw_vmid vmid vss \{0.15f*wire_scale\}
Cw_xd xd vss \{0.15f*wire_scale\}
Cw_xdd_x xdd_x vss \{0.15f*wire_scale\}
Cw_xdo_x xdo_x vss \{0.15f*wire_scale\}
Cw_xeng_x xeng_x vss \{0.15f*wire_scale\}
Cw_xpr_x xpr_x vss \{0.15f*wire_scale\}
Cw_xu xu vss \{0.15f*wire_scale\}
Cw_xud_x xud_x vss \{0.15f*wire_scale\}
Cw_xuo_x xuo_x vss \{0.15f*wire_scale\}
"}
