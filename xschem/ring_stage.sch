v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ring_stage: one pseudo-differential stage of the starved ring} -400 -820 0 0 0.4 0.4 {}
T {outn is the inverse of inp, outp the inverse of inn} -400 -760 0 0 0.2 0.2 {}
T {inverter a: inp to outn} -200 -480 0 0 0.3 0.3 {}
T {13 always-on units a side, 20 conduct at 4 GHz at tt} -100 -420 0 0 0.2 0.2 {}
T {switched units 1+2+4+8} 240 -420 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 240 -380 0 0 0.2 0.2 {}
T {bit 1, 2 units} 500 -380 0 0 0.2 0.2 {}
T {bit 2, 4 units} 760 -380 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1020 -380 0 0 0.2 0.2 {}
T {ring units, 2x L for flicker, 3 fins for current} 1200 -300 0 0 0.2 0.2 {}
T {switch on rail side, like always-on} 1200 -180 0 0 0.2 0.2 {}
T {4 x 36 fins, node C for 4 GHz at 1.5 times the current} 200 -60 0 0 0.2 0.2 {}
T {4 x 36 fins, node C for 4 GHz at 1.5 times the current} 200 40 0 0 0.2 0.2 {}
T {band switch} 1200 160 0 0 0.2 0.2 {}
T {ring units, 2x L for flicker, 3 fins for current} 1200 280 0 0 0.2 0.2 {}
T {inverter b: inn to outp} -200 420 0 0 0.3 0.3 {}
T {13 always-on units a side, 20 conduct at 4 GHz at tt} -100 480 0 0 0.2 0.2 {}
T {switched units 1+2+4+8} 240 480 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 240 520 0 0 0.2 0.2 {}
T {bit 1, 2 units} 500 520 0 0 0.2 0.2 {}
T {bit 2, 4 units} 760 520 0 0 0.2 0.2 {}
T {bit 3, 8 units} 1020 520 0 0 0.2 0.2 {}
T {ring units, 2x L for flicker, 3 fins for current} 1200 600 0 0 0.2 0.2 {}
T {switch on rail side, like always-on} 1200 720 0 0 0.2 0.2 {}
T {4 x 36 fins, node C for 4 GHz at 1.5 times the current} 200 840 0 0 0.2 0.2 {}
T {4 x 36 fins, node C for 4 GHz at 1.5 times the current} 200 940 0 0 0.2 0.2 {}
T {band switch} 1200 1060 0 0 0.2 0.2 {}
T {ring units, 2x L for flicker, 3 fins for current} 1200 1180 0 0 0.2 0.2 {}
T {cross-coupled pair, unstarved} 1520 600 0 0 0.3 0.3 {}
T {With one fin at 2x L the running ring fell into the common-mode} 1520 640 0 0 0.2 0.2 {}
T {latch at ss_hot, band 15. Unstarved, the pair holds each stage} 1520 660 0 0 0.2 0.2 {}
T {differential while pd is high.} 1520 680 0 0 0.2 0.2 {}
T {3 fins: 2 held band 15 at two thirds of the current} 1520 720 0 0 0.2 0.2 {}
T {latch breaker: kick outp high when both inputs stay high} -200 1300 0 0 0.3 0.3 {}
T {In the common-mode latch a stage whose inputs are both high holds both outputs low. The detector pulls} -200 1340 0 0 0.2 0.2 {}
T {detect low only then, and the kick device pulls outp up, which leaves the stage differential. Near a crossing} -200 1360 0 0 0.2 0.2 {}
T {in normal running the rvt stacks barely conduct, so detect stays near vdd and the kick stays off.} -200 1380 0 0 0.2 0.2 {}
T {At 20n the stacks pulled detect to 0.44 V at each input crossing at ss_hot, and the kick's gm carried} -200 1400 0 0 0.2 0.2 {}
T {their noise and the pull-up's into outp, most of the ring's phase noise there. At 80n detect stays} -200 1420 0 0 0.2 0.2 {}
T {above 0.59 V there, and still falls to 0.14 V or less when latched.} -200 1440 0 0 0.2 0.2 {}
T {rvt, 80n: off near crossings} -200 1620 0 0 0.2 0.2 {}
T {same as top} -200 1740 0 0 0.2 0.2 {}
T {mirror stack, equal input load} 400 1620 0 0 0.2 0.2 {}
T {same as top} 400 1740 0 0 0.2 0.2 {}
T {40k: stacks pull detect near vss when latched} 800 1540 0 0 0.2 0.2 {}
T {1M, under 1 uA} 200 1800 0 0 0.2 0.2 {}
T {1M, under 1 uA} 800 1800 0 0 0.2 0.2 {}
T {Stack node leaks. With both stack devices off these nodes floated, and the operating points} -200 1860 0 0 0.2 0.2 {}
T {of the start and vco benches failed to converge.} -200 1880 0 0 0.2 0.2 {}
T {24 fins: 8 started ff_cold band 15 at two thirds of the current, 4 did not} 1260 1700 0 0 0.2 0.2 {}
T {off, matches outp load} 1560 1740 0 0 0.2 0.2 {}
N -60 -320 20 -320 {lab=vdd}
N 20 -320 280 -320 {lab=vdd}
N 280 -320 540 -320 {lab=vdd}
N 540 -320 800 -320 {lab=vdd}
N 800 -320 1060 -320 {lab=vdd}
N 280 -260 280 -200 {lab=kpa0_0}
N 540 -260 540 -200 {lab=kpa1[1:0]}
N 800 -260 800 -200 {lab=kpa2[3:0]}
N 1060 -260 1060 -200 {lab=kpa3[7:0]}
N 280 -140 280 -110 {lab=rpa}
N 540 -140 540 -110 {lab=rpa}
N 800 -140 800 -110 {lab=rpa}
N 1060 -140 1060 -110 {lab=rpa}
N 20 -110 280 -110 {lab=rpa}
N 280 -110 540 -110 {lab=rpa}
N 540 -110 800 -110 {lab=rpa}
N 800 -110 1060 -110 {lab=rpa}
N 20 -260 20 -110 {lab=rpa}
N 20 -110 20 -80 {lab=rpa}
N 20 -20 20 0 {lab=outn}
N 20 0 20 20 {lab=outn}
N 20 0 1760 0 {lab=outn}
N -20 -50 -20 0 {lab=inp}
N -20 0 -20 50 {lab=inp}
N -200 0 -20 0 {lab=inp}
N 20 80 20 110 {lab=rna}
N 20 110 20 260 {lab=rna}
N 20 110 280 110 {lab=rna}
N 280 110 540 110 {lab=rna}
N 540 110 800 110 {lab=rna}
N 800 110 1060 110 {lab=rna}
N 280 110 280 140 {lab=rna}
N 540 110 540 140 {lab=rna}
N 800 110 800 140 {lab=rna}
N 1060 110 1060 140 {lab=rna}
N 280 200 280 260 {lab=kna0_0}
N 540 200 540 260 {lab=kna1[1:0]}
N 800 200 800 260 {lab=kna2[3:0]}
N 1060 200 1060 260 {lab=kna3[7:0]}
N -60 320 20 320 {lab=vss}
N 20 320 280 320 {lab=vss}
N 280 320 540 320 {lab=vss}
N 540 320 800 320 {lab=vss}
N 800 320 1060 320 {lab=vss}
N -60 580 20 580 {lab=vdd}
N 20 580 280 580 {lab=vdd}
N 280 580 540 580 {lab=vdd}
N 540 580 800 580 {lab=vdd}
N 800 580 1060 580 {lab=vdd}
N 280 640 280 700 {lab=kpb0_0}
N 540 640 540 700 {lab=kpb1[1:0]}
N 800 640 800 700 {lab=kpb2[3:0]}
N 1060 640 1060 700 {lab=kpb3[7:0]}
N 280 760 280 790 {lab=rpb}
N 540 760 540 790 {lab=rpb}
N 800 760 800 790 {lab=rpb}
N 1060 760 1060 790 {lab=rpb}
N 20 790 280 790 {lab=rpb}
N 280 790 540 790 {lab=rpb}
N 540 790 800 790 {lab=rpb}
N 800 790 1060 790 {lab=rpb}
N 20 640 20 790 {lab=rpb}
N 20 790 20 820 {lab=rpb}
N 20 880 20 900 {lab=outp}
N 20 900 20 920 {lab=outp}
N 20 900 1500 900 {lab=outp}
N -20 850 -20 900 {lab=inn}
N -20 900 -20 950 {lab=inn}
N -200 900 -20 900 {lab=inn}
N 20 980 20 1010 {lab=rnb}
N 20 1010 20 1160 {lab=rnb}
N 20 1010 280 1010 {lab=rnb}
N 280 1010 540 1010 {lab=rnb}
N 540 1010 800 1010 {lab=rnb}
N 800 1010 1060 1010 {lab=rnb}
N 280 1010 280 1040 {lab=rnb}
N 540 1010 540 1040 {lab=rnb}
N 800 1010 800 1040 {lab=rnb}
N 1060 1010 1060 1040 {lab=rnb}
N 280 1100 280 1160 {lab=knb0_0}
N 540 1100 540 1160 {lab=knb1[1:0]}
N 800 1100 800 1160 {lab=knb2[3:0]}
N 1060 1100 1060 1160 {lab=knb3[7:0]}
N -60 1220 20 1220 {lab=vss}
N 20 1220 280 1220 {lab=vss}
N 280 1220 540 1220 {lab=vss}
N 540 1220 800 1220 {lab=vss}
N 800 1220 1060 1220 {lab=vss}
N 1580 410 1580 450 {lab=outn}
N 1580 450 1580 490 {lab=outn}
N 1540 380 1540 450 {lab=outp}
N 1540 450 1540 520 {lab=outp}
N 1580 450 1760 450 {lab=outn}
N 1760 450 1920 450 {lab=outn}
N 1760 0 1760 450 {lab=outn}
N 1760 0 2200 0 {lab=outn}
N 1960 410 1960 450 {lab=outp}
N 1960 450 1960 490 {lab=outp}
N 1920 380 1920 450 {lab=outn}
N 1920 450 1920 520 {lab=outn}
N 1960 450 2100 450 {lab=outp}
N 2100 450 2100 900 {lab=outp}
N 1540 450 1500 450 {lab=outp}
N 1500 450 1500 900 {lab=outp}
N 1500 900 2100 900 {lab=outp}
N 2100 900 2200 900 {lab=outp}
N 20 1630 20 1600 {lab=detect}
N 20 1600 620 1600 {lab=detect}
N 620 1600 620 1630 {lab=detect}
N 620 1600 1100 1600 {lab=detect}
N 1100 1580 1100 1600 {lab=detect}
N 1100 1600 1280 1600 {lab=detect}
N 20 1690 20 1720 {lab=detect_a}
N 20 1720 20 1750 {lab=detect_a}
N 20 1720 220 1720 {lab=detect_a}
N 620 1690 620 1720 {lab=detect_b}
N 620 1720 620 1750 {lab=detect_b}
N 620 1720 820 1720 {lab=detect_b}
N 1320 1630 1320 1660 {lab=outp}
N 1620 1630 1620 1660 {lab=outn}
C {devices/iopin.sym} -400 -680 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -650 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -200 900 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} 2200 900 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} 2200 0 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 -610 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 -580 0 0 {name=p_vbp lab=vbp}
C {devices/ipin.sym} -400 -550 0 0 {name=p_b0 lab=b0}
C {devices/ipin.sym} -400 -520 0 0 {name=p_b1 lab=b1}
C {devices/ipin.sym} -400 -490 0 0 {name=p_b2 lab=b2}
C {devices/ipin.sym} -400 -460 0 0 {name=p_b3 lab=b3}
C {devices/ipin.sym} -400 -430 0 0 {name=p_bb0 lab=bb0}
C {devices/ipin.sym} -400 -400 0 0 {name=p_bb1 lab=bb1}
C {devices/ipin.sym} -400 -370 0 0 {name=p_bb2 lab=bb2}
C {devices/ipin.sym} -400 -340 0 0 {name=p_bb3 lab=bb3}
C {pfet.sym} 0 -50 2 1 {name=Ncpa[3:0] model=pmos_lvt l=20n nfin=36}
C {nfet.sym} 0 50 0 0 {name=Ncna[3:0] model=nmos_lvt l=20n nfin=36}
C {pfet.sym} 0 -290 2 1 {name=Nspa[12:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 0 290 0 0 {name=Nsna[12:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 260 -170 2 1 {name=wpa0_0 model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 260 -290 2 1 {name=kpa0_0 model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 260 170 0 0 {name=wna0_0 model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 260 290 0 0 {name=kna0_0 model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 520 -170 2 1 {name=Nwpa1[1:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 520 -290 2 1 {name=Nkpa1[1:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 520 170 0 0 {name=Nwna1[1:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 520 290 0 0 {name=Nkna1[1:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 780 -170 2 1 {name=Nwpa2[3:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 780 -290 2 1 {name=Nkpa2[3:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 780 170 0 0 {name=Nwna2[3:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 780 290 0 0 {name=Nkna2[3:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 1040 -170 2 1 {name=Nwpa3[7:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 1040 -290 2 1 {name=Nkpa3[7:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 1040 170 0 0 {name=Nwna3[7:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 1040 290 0 0 {name=Nkna3[7:0] model=nmos_rvt l=40n nfin=3}
C {devices/lab_pin.sym} -60 -320 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -290 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -290 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 50 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -20 290 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 20 290 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} -60 320 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 240 -290 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 280 -290 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 240 -170 0 0 {name=l11 lab=bb0}
C {devices/lab_pin.sym} 280 -170 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 240 170 0 0 {name=l13 lab=b0}
C {devices/lab_pin.sym} 280 170 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 240 290 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 280 290 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 500 -290 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 540 -290 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l19 lab=bb1}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 500 170 0 0 {name=l21 lab=b1}
C {devices/lab_pin.sym} 540 170 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 500 290 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 540 290 2 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 760 -290 0 0 {name=l25 lab=vbp}
C {devices/lab_pin.sym} 800 -290 2 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 760 -170 0 0 {name=l27 lab=bb2}
C {devices/lab_pin.sym} 800 -170 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 760 170 0 0 {name=l29 lab=b2}
C {devices/lab_pin.sym} 800 170 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 760 290 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 800 290 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1020 -290 0 0 {name=l33 lab=vbp}
C {devices/lab_pin.sym} 1060 -290 2 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l35 lab=bb3}
C {devices/lab_pin.sym} 1060 -170 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l37 lab=b3}
C {devices/lab_pin.sym} 1060 170 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 1060 290 2 0 {name=l40 lab=vss}
C {devices/lab_wire.sym} 280 -230 0 0 {name=l41 lab=kpa0_0}
C {devices/lab_wire.sym} 540 -230 0 0 {name=l42 lab=kpa1[1:0]}
C {devices/lab_wire.sym} 800 -230 0 0 {name=l43 lab=kpa2[3:0]}
C {devices/lab_wire.sym} 1060 -230 0 0 {name=l44 lab=kpa3[7:0]}
C {devices/lab_wire.sym} 280 230 0 0 {name=l45 lab=kna0_0}
C {devices/lab_wire.sym} 540 230 0 0 {name=l46 lab=kna1[1:0]}
C {devices/lab_wire.sym} 800 230 0 0 {name=l47 lab=kna2[3:0]}
C {devices/lab_wire.sym} 1060 230 0 0 {name=l48 lab=kna3[7:0]}
C {devices/lab_wire.sym} 160 -110 0 0 {name=l49 lab=rpa}
C {devices/lab_wire.sym} 160 110 0 0 {name=l50 lab=rna}
C {devices/lab_wire.sym} 400 0 0 0 {name=l51 lab=outn}
C {pfet.sym} 0 850 2 1 {name=Ncpb[3:0] model=pmos_lvt l=20n nfin=36}
C {nfet.sym} 0 950 0 0 {name=Ncnb[3:0] model=nmos_lvt l=20n nfin=36}
C {pfet.sym} 0 610 2 1 {name=Nspb[12:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 0 1190 0 0 {name=Nsnb[12:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 260 730 2 1 {name=wpb0_0 model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 260 610 2 1 {name=kpb0_0 model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 260 1070 0 0 {name=wnb0_0 model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 260 1190 0 0 {name=knb0_0 model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 520 730 2 1 {name=Nwpb1[1:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 520 610 2 1 {name=Nkpb1[1:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 520 1070 0 0 {name=Nwnb1[1:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 520 1190 0 0 {name=Nknb1[1:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 780 730 2 1 {name=Nwpb2[3:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 780 610 2 1 {name=Nkpb2[3:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 780 1070 0 0 {name=Nwnb2[3:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 780 1190 0 0 {name=Nknb2[3:0] model=nmos_rvt l=40n nfin=3}
C {pfet.sym} 1040 730 2 1 {name=Nwpb3[7:0] model=pmos_rvt l=20n nfin=3}
C {pfet.sym} 1040 610 2 1 {name=Nkpb3[7:0] model=pmos_rvt l=40n nfin=3}
C {nfet.sym} 1040 1070 0 0 {name=Nwnb3[7:0] model=nmos_rvt l=20n nfin=3}
C {nfet.sym} 1040 1190 0 0 {name=Nknb3[7:0] model=nmos_rvt l=40n nfin=3}
C {devices/lab_pin.sym} -60 580 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 610 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 20 610 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 20 850 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 950 2 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} -20 1190 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 20 1190 2 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 240 610 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 280 610 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 240 730 0 0 {name=l62 lab=bb0}
C {devices/lab_pin.sym} 280 730 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l64 lab=b0}
C {devices/lab_pin.sym} 280 1070 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 240 1190 0 0 {name=l66 lab=vbn}
C {devices/lab_pin.sym} 280 1190 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 500 610 0 0 {name=l68 lab=vbp}
C {devices/lab_pin.sym} 540 610 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 500 730 0 0 {name=l70 lab=bb1}
C {devices/lab_pin.sym} 540 730 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 500 1070 0 0 {name=l72 lab=b1}
C {devices/lab_pin.sym} 540 1070 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 500 1190 0 0 {name=l74 lab=vbn}
C {devices/lab_pin.sym} 540 1190 2 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 760 610 0 0 {name=l76 lab=vbp}
C {devices/lab_pin.sym} 800 610 2 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 760 730 0 0 {name=l78 lab=bb2}
C {devices/lab_pin.sym} 800 730 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 760 1070 0 0 {name=l80 lab=b2}
C {devices/lab_pin.sym} 800 1070 2 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 760 1190 0 0 {name=l82 lab=vbn}
C {devices/lab_pin.sym} 800 1190 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l84 lab=vbp}
C {devices/lab_pin.sym} 1060 610 2 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l86 lab=bb3}
C {devices/lab_pin.sym} 1060 730 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l88 lab=b3}
C {devices/lab_pin.sym} 1060 1070 2 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 1060 1190 2 0 {name=l91 lab=vss}
C {devices/lab_wire.sym} 280 670 0 0 {name=l92 lab=kpb0_0}
C {devices/lab_wire.sym} 540 670 0 0 {name=l93 lab=kpb1[1:0]}
C {devices/lab_wire.sym} 800 670 0 0 {name=l94 lab=kpb2[3:0]}
C {devices/lab_wire.sym} 1060 670 0 0 {name=l95 lab=kpb3[7:0]}
C {devices/lab_wire.sym} 280 1130 0 0 {name=l96 lab=knb0_0}
C {devices/lab_wire.sym} 540 1130 0 0 {name=l97 lab=knb1[1:0]}
C {devices/lab_wire.sym} 800 1130 0 0 {name=l98 lab=knb2[3:0]}
C {devices/lab_wire.sym} 1060 1130 0 0 {name=l99 lab=knb3[7:0]}
C {devices/lab_wire.sym} 160 790 0 0 {name=l100 lab=rpb}
C {devices/lab_wire.sym} 160 1010 0 0 {name=l101 lab=rnb}
C {devices/lab_wire.sym} 400 900 0 0 {name=l102 lab=outp}
C {pfet.sym} 1560 380 2 1 {name=xp1 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1560 520 0 0 {name=xn1 model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1940 380 2 1 {name=xp2 model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 1940 520 0 0 {name=xn2 model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1580 350 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1580 380 2 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1580 520 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1580 550 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1960 350 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1960 380 2 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1960 520 2 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1960 550 2 0 {name=l110 lab=vss}
C {nfet.sym} 0 1660 0 0 {name=detect_a_top model=nmos_rvt l=80n nfin=4}
C {nfet.sym} 0 1780 0 0 {name=detect_a_bottom model=nmos_rvt l=80n nfin=4}
C {nfet.sym} 600 1660 0 0 {name=detect_b_top model=nmos_rvt l=80n nfin=4}
C {nfet.sym} 600 1780 0 0 {name=detect_b_bottom model=nmos_rvt l=80n nfin=4}
C {res.sym} 1100 1550 0 0 {name=Rdetect_pullup value=\{40k*res_scale\}}
C {res.sym} 220 1750 0 0 {name=Rleak_a value=\{1meg*res_scale\}}
C {res.sym} 820 1750 0 0 {name=Rleak_b value=\{1meg*res_scale\}}
C {pfet.sym} 1300 1600 2 1 {name=kick model=pmos_lvt l=20n nfin=24}
C {pfet.sym} 1600 1600 2 1 {name=kick_dummy model=pmos_lvt l=20n nfin=24}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l111 lab=inp}
C {devices/lab_pin.sym} 20 1660 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} -20 1780 0 0 {name=l113 lab=inn}
C {devices/lab_pin.sym} 20 1780 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 20 1810 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 220 1780 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l117 lab=inn}
C {devices/lab_pin.sym} 620 1660 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 580 1780 0 0 {name=l119 lab=inp}
C {devices/lab_pin.sym} 620 1780 2 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 620 1810 2 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 820 1780 2 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1100 1520 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1320 1570 2 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1320 1600 2 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1320 1660 2 0 {name=l126 lab=outp}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1620 1570 2 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1620 1600 2 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1620 1660 2 0 {name=l130 lab=outn}
C {devices/lab_wire.sym} 1200 1600 0 0 {name=l131 lab=detect}
C {devices/lab_wire.sym} 120 1720 0 0 {name=l132 lab=detect_a}
C {devices/lab_wire.sym} 720 1720 0 0 {name=l133 lab=detect_b}
C {devices/code_shown.sym} 2400 -760 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_vdd vdd vss \{0.15f*wire_scale\}
Cw_inp inp vss \{0.15f*wire_scale\}
Cw_inn inn vss \{0.15f*wire_scale\}
Cw_outp outp vss \{0.15f*wire_scale\}
Cw_outn outn vss \{0.15f*wire_scale\}
Cw_vbn vbn vss \{0.15f*wire_scale\}
Cw_vbp vbp vss \{0.15f*wire_scale\}
Cw_b0 b0 vss \{0.15f*wire_scale\}
Cw_b1 b1 vss \{0.15f*wire_scale\}
Cw_b2 b2 vss \{0.15f*wire_scale\}
Cw_b3 b3 vss \{0.15f*wire_scale\}
Cw_bb0 bb0 vss \{0.15f*wire_scale\}
Cw_bb1 bb1 vss \{0.15f*wire_scale\}
Cw_bb2 bb2 vss \{0.15f*wire_scale\}
Cw_bb3 bb3 vss \{0.15f*wire_scale\}
Cw_rpa rpa vss \{0.15f*wire_scale\}
Cw_rna rna vss \{0.15f*wire_scale\}
Cw_kpa0_0 kpa0_0 vss \{0.15f*wire_scale\}
Cw_kna0_0 kna0_0 vss \{0.15f*wire_scale\}
Cw_kpa1_0 kpa1[0] vss \{0.15f*wire_scale\}
Cw_kna1_0 kna1[0] vss \{0.15f*wire_scale\}
Cw_kpa1_1 kpa1[1] vss \{0.15f*wire_scale\}
Cw_kna1_1 kna1[1] vss \{0.15f*wire_scale\}
Cw_kpa2_0 kpa2[0] vss \{0.15f*wire_scale\}
Cw_kna2_0 kna2[0] vss \{0.15f*wire_scale\}
Cw_kpa2_1 kpa2[1] vss \{0.15f*wire_scale\}
Cw_kna2_1 kna2[1] vss \{0.15f*wire_scale\}
Cw_kpa2_2 kpa2[2] vss \{0.15f*wire_scale\}
Cw_kna2_2 kna2[2] vss \{0.15f*wire_scale\}
Cw_kpa2_3 kpa2[3] vss \{0.15f*wire_scale\}
Cw_kna2_3 kna2[3] vss \{0.15f*wire_scale\}
Cw_kpa3_0 kpa3[0] vss \{0.15f*wire_scale\}
Cw_kna3_0 kna3[0] vss \{0.15f*wire_scale\}
Cw_kpa3_1 kpa3[1] vss \{0.15f*wire_scale\}
Cw_kna3_1 kna3[1] vss \{0.15f*wire_scale\}
Cw_kpa3_2 kpa3[2] vss \{0.15f*wire_scale\}
Cw_kna3_2 kna3[2] vss \{0.15f*wire_scale\}
Cw_kpa3_3 kpa3[3] vss \{0.15f*wire_scale\}
Cw_kna3_3 kna3[3] vss \{0.15f*wire_scale\}
Cw_kpa3_4 kpa3[4] vss \{0.15f*wire_scale\}
Cw_kna3_4 kna3[4] vss \{0.15f*wire_scale\}
Cw_kpa3_5 kpa3[5] vss \{0.15f*wire_scale\}
Cw_kna3_5 kna3[5] vss \{0.15f*wire_scale\}
Cw_kpa3_6 kpa3[6] vss \{0.15f*wire_scale\}
Cw_kna3_6 kna3[6] vss \{0.15f*wire_scale\}
Cw_kpa3_7 kpa3[7] vss \{0.15f*wire_scale\}
Cw_kna3_7 kna3[7] vss \{0.15f*wire_scale\}
Cw_rpb rpb vss \{0.15f*wire_scale\}
Cw_rnb rnb vss \{0.15f*wire_scale\}
Cw_kpb0_0 kpb0_0 vss \{0.15f*wire_scale\}
Cw_knb0_0 knb0_0 vss \{0.15f*wire_scale\}
Cw_kpb1_0 kpb1[0] vss \{0.15f*wire_scale\}
Cw_knb1_0 knb1[0] vss \{0.15f*wire_scale\}
Cw_kpb1_1 kpb1[1] vss \{0.15f*wire_scale\}
Cw_knb1_1 knb1[1] vss \{0.15f*wire_scale\}
Cw_kpb2_0 kpb2[0] vss \{0.15f*wire_scale\}
Cw_knb2_0 knb2[0] vss \{0.15f*wire_scale\}
Cw_kpb2_1 kpb2[1] vss \{0.15f*wire_scale\}
Cw_knb2_1 knb2[1] vss \{0.15f*wire_scale\}
Cw_kpb2_2 kpb2[2] vss \{0.15f*wire_scale\}
Cw_knb2_2 knb2[2] vss \{0.15f*wire_scale\}
Cw_kpb2_3 kpb2[3] vss \{0.15f*wire_scale\}
Cw_knb2_3 knb2[3] vss \{0.15f*wire_scale\}
Cw_kpb3_0 kpb3[0] vss \{0.15f*wire_scale\}
Cw_knb3_0 knb3[0] vss \{0.15f*wire_scale\}
Cw_kpb3_1 kpb3[1] vss \{0.15f*wire_scale\}
Cw_knb3_1 knb3[1] vss \{0.15f*wire_scale\}
Cw_kpb3_2 kpb3[2] vss \{0.15f*wire_scale\}
Cw_knb3_2 knb3[2] vss \{0.15f*wire_scale\}
Cw_kpb3_3 kpb3[3] vss \{0.15f*wire_scale\}
Cw_knb3_3 knb3[3] vss \{0.15f*wire_scale\}
Cw_kpb3_4 kpb3[4] vss \{0.15f*wire_scale\}
Cw_knb3_4 knb3[4] vss \{0.15f*wire_scale\}
Cw_kpb3_5 kpb3[5] vss \{0.15f*wire_scale\}
Cw_knb3_5 knb3[5] vss \{0.15f*wire_scale\}
Cw_kpb3_6 kpb3[6] vss \{0.15f*wire_scale\}
Cw_knb3_6 knb3[6] vss \{0.15f*wire_scale\}
Cw_kpb3_7 kpb3[7] vss \{0.15f*wire_scale\}
Cw_knb3_7 knb3[7] vss \{0.15f*wire_scale\}
Cw_detect detect vss \{0.15f*wire_scale\}
Cw_detect_a detect_a vss \{0.15f*wire_scale\}
Cw_detect_b detect_b vss \{0.15f*wire_scale\}
"}
T {keepers: leg node to its rail while the leg is off} 1200 -240 0 0 0.2 0.2 {}
T {With its switch open a leg's inner node sat between two nearly off devices, and at SS, -40 C the} 1520 -120 0 0 0.2 0.2 {}
T {operating point went singular there. A minimum keeper, gated by the switch's complement, ties the} 1520 -100 0 0 0.2 0.2 {}
T {node to the leg's rail and is off while the leg conducts.} 1520 -80 0 0 0.2 0.2 {}
T {keepers: leg node to its rail while the leg is off} 1200 200 0 0 0.2 0.2 {}
T {keepers: leg node to its rail while the leg is off} 1200 660 0 0 0.2 0.2 {}
T {keepers: leg node to its rail while the leg is off} 1200 1100 0 0 0.2 0.2 {}
C {pfet.sym} 360 -230 2 1 {name=keep_pa0_0 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 -230 0 0 {name=lk1 lab=b0}
C {devices/lab_pin.sym} 380 -260 2 0 {name=lk2 lab=vdd}
C {devices/lab_pin.sym} 380 -230 2 0 {name=lk3 lab=vdd}
C {devices/lab_pin.sym} 380 -200 2 0 {name=lk4 lab=kpa0_0}
C {nfet.sym} 360 230 0 0 {name=keep_na0_0 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 230 0 0 {name=lk5 lab=bb0}
C {devices/lab_pin.sym} 380 200 2 0 {name=lk6 lab=kna0_0}
C {devices/lab_pin.sym} 380 230 2 0 {name=lk7 lab=vss}
C {devices/lab_pin.sym} 380 260 2 0 {name=lk8 lab=vss}
C {pfet.sym} 620 -230 2 1 {name=Nkeep_pa1[1:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 -230 0 0 {name=lk9 lab=b1}
C {devices/lab_pin.sym} 640 -260 2 0 {name=lk10 lab=vdd}
C {devices/lab_pin.sym} 640 -230 2 0 {name=lk11 lab=vdd}
C {devices/lab_pin.sym} 640 -200 2 0 {name=lk12 lab=kpa1[1:0]}
C {nfet.sym} 620 230 0 0 {name=Nkeep_na1[1:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=lk13 lab=bb1}
C {devices/lab_pin.sym} 640 200 2 0 {name=lk14 lab=kna1[1:0]}
C {devices/lab_pin.sym} 640 230 2 0 {name=lk15 lab=vss}
C {devices/lab_pin.sym} 640 260 2 0 {name=lk16 lab=vss}
C {pfet.sym} 880 -230 2 1 {name=Nkeep_pa2[3:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 -230 0 0 {name=lk17 lab=b2}
C {devices/lab_pin.sym} 900 -260 2 0 {name=lk18 lab=vdd}
C {devices/lab_pin.sym} 900 -230 2 0 {name=lk19 lab=vdd}
C {devices/lab_pin.sym} 900 -200 2 0 {name=lk20 lab=kpa2[3:0]}
C {nfet.sym} 880 230 0 0 {name=Nkeep_na2[3:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 230 0 0 {name=lk21 lab=bb2}
C {devices/lab_pin.sym} 900 200 2 0 {name=lk22 lab=kna2[3:0]}
C {devices/lab_pin.sym} 900 230 2 0 {name=lk23 lab=vss}
C {devices/lab_pin.sym} 900 260 2 0 {name=lk24 lab=vss}
C {pfet.sym} 1140 -230 2 1 {name=Nkeep_pa3[7:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=lk25 lab=b3}
C {devices/lab_pin.sym} 1160 -260 2 0 {name=lk26 lab=vdd}
C {devices/lab_pin.sym} 1160 -230 2 0 {name=lk27 lab=vdd}
C {devices/lab_pin.sym} 1160 -200 2 0 {name=lk28 lab=kpa3[7:0]}
C {nfet.sym} 1140 230 0 0 {name=Nkeep_na3[7:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1120 230 0 0 {name=lk29 lab=bb3}
C {devices/lab_pin.sym} 1160 200 2 0 {name=lk30 lab=kna3[7:0]}
C {devices/lab_pin.sym} 1160 230 2 0 {name=lk31 lab=vss}
C {devices/lab_pin.sym} 1160 260 2 0 {name=lk32 lab=vss}
C {pfet.sym} 360 670 2 1 {name=keep_pb0_0 model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 670 0 0 {name=lk33 lab=b0}
C {devices/lab_pin.sym} 380 640 2 0 {name=lk34 lab=vdd}
C {devices/lab_pin.sym} 380 670 2 0 {name=lk35 lab=vdd}
C {devices/lab_pin.sym} 380 700 2 0 {name=lk36 lab=kpb0_0}
C {nfet.sym} 360 1130 0 0 {name=keep_nb0_0 model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 340 1130 0 0 {name=lk37 lab=bb0}
C {devices/lab_pin.sym} 380 1100 2 0 {name=lk38 lab=knb0_0}
C {devices/lab_pin.sym} 380 1130 2 0 {name=lk39 lab=vss}
C {devices/lab_pin.sym} 380 1160 2 0 {name=lk40 lab=vss}
C {pfet.sym} 620 670 2 1 {name=Nkeep_pb1[1:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=lk41 lab=b1}
C {devices/lab_pin.sym} 640 640 2 0 {name=lk42 lab=vdd}
C {devices/lab_pin.sym} 640 670 2 0 {name=lk43 lab=vdd}
C {devices/lab_pin.sym} 640 700 2 0 {name=lk44 lab=kpb1[1:0]}
C {nfet.sym} 620 1130 0 0 {name=Nkeep_nb1[1:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 1130 0 0 {name=lk45 lab=bb1}
C {devices/lab_pin.sym} 640 1100 2 0 {name=lk46 lab=knb1[1:0]}
C {devices/lab_pin.sym} 640 1130 2 0 {name=lk47 lab=vss}
C {devices/lab_pin.sym} 640 1160 2 0 {name=lk48 lab=vss}
C {pfet.sym} 880 670 2 1 {name=Nkeep_pb2[3:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 670 0 0 {name=lk49 lab=b2}
C {devices/lab_pin.sym} 900 640 2 0 {name=lk50 lab=vdd}
C {devices/lab_pin.sym} 900 670 2 0 {name=lk51 lab=vdd}
C {devices/lab_pin.sym} 900 700 2 0 {name=lk52 lab=kpb2[3:0]}
C {nfet.sym} 880 1130 0 0 {name=Nkeep_nb2[3:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1130 0 0 {name=lk53 lab=bb2}
C {devices/lab_pin.sym} 900 1100 2 0 {name=lk54 lab=knb2[3:0]}
C {devices/lab_pin.sym} 900 1130 2 0 {name=lk55 lab=vss}
C {devices/lab_pin.sym} 900 1160 2 0 {name=lk56 lab=vss}
C {pfet.sym} 1140 670 2 1 {name=Nkeep_pb3[7:0] model=pmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1120 670 0 0 {name=lk57 lab=b3}
C {devices/lab_pin.sym} 1160 640 2 0 {name=lk58 lab=vdd}
C {devices/lab_pin.sym} 1160 670 2 0 {name=lk59 lab=vdd}
C {devices/lab_pin.sym} 1160 700 2 0 {name=lk60 lab=kpb3[7:0]}
C {nfet.sym} 1140 1130 0 0 {name=Nkeep_nb3[7:0] model=nmos_rvt l=20n nfin=1}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=lk61 lab=bb3}
C {devices/lab_pin.sym} 1160 1100 2 0 {name=lk62 lab=knb3[7:0]}
C {devices/lab_pin.sym} 1160 1130 2 0 {name=lk63 lab=vss}
C {devices/lab_pin.sym} 1160 1160 2 0 {name=lk64 lab=vss}
