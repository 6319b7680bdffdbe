v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div678: self-correcting Johnson divide-by-6/7/8 with slip output} -300 -580 0 0 0.4 0.4 {}
T {Johnson counter of TSPC flops. D2 = Q1 and (Q0 or Q2) makes it self-correcting.} -300 -510 0 0 0.2 0.2 {}
T {F0} -60 -310 0 0 0.2 0.2 {}
T {stage 1 p latch, clock
and pull-down, 2 fins} -60 -270 0 0 0.2 0.2 {}
T {stage 2 precharge, 2 fins
stack 3 fins, evaluates
ahead of stage 3} 200 -270 0 0 0.2 0.2 {}
T {stage 3 pull-up, clock
and pull-down, 2 fins} 420 -270 0 0 0.2 0.2 {}
T {static counter
state, 2 fins} 680 -270 0 0 0.2 0.2 {}
T {F1, same flop as F0} 940 -310 0 0 0.2 0.2 {}
T {F2, same flop as F0} 1940 -310 0 0 0.2 0.2 {}
T {F3, same flop as F0} 2940 -310 0 0 0.2 0.2 {}
T {static mode decode, 1 fin} -120 400 0 0 0.2 0.2 {}
T {AOI22 feedback, 2 fins} 980 400 0 0 0.2 0.2 {}
T {AOI21 correction, 2 fins} 1640 400 0 0 0.2 0.2 {}
T {falling-edge clock,
one flop} 2700 770 0 0 0.2 0.2 {}
T {Ff, same flop as F0, on clkb} 2940 400 0 0 0.2 0.2 {}
T {3 fins, drives
pfd and logic} 3680 490 0 0 0.2 0.2 {}
T {own driver, keeps Q0 light} 3660 1110 0 0 0.2 0.2 {}
T {slip is Q0. fb retimes Q1 on the falling clock, so slip rises 1.5 clocks before fb
and falls 1.5 (N = 12, 14) or 2.5 (N = 16) clocks after it.} 2640 1140 0 0 0.2 0.2 {}
N -300 280 -40 280 {lab=clk}
N -40 280 200 280 {lab=clk}
N 200 280 440 280 {lab=clk}
N 440 280 960 280 {lab=clk}
N 960 280 1200 280 {lab=clk}
N 1200 280 1440 280 {lab=clk}
N 1440 280 1960 280 {lab=clk}
N 1960 280 2200 280 {lab=clk}
N 2200 280 2440 280 {lab=clk}
N 2440 280 2680 280 {lab=clk}
N 2680 280 2960 280 {lab=clk}
N 2960 280 3200 280 {lab=clk}
N 3200 280 3440 280 {lab=clk}
N -120 0 -60 0 {lab=d0}
N -60 -160 -60 0 {lab=d0}
N -60 0 -60 160 {lab=d0}
N -60 -160 -20 -160 {lab=d0}
N -60 160 -20 160 {lab=d0}
N -40 280 -40 -80 {lab=clk}
N -40 -80 -20 -80 {lab=clk}
N 20 -130 20 -110 {lab=F0_a}
N 20 -50 20 80 {lab=F0_x}
N 20 80 20 130 {lab=F0_x}
N 20 80 220 80 {lab=F0_x}
N 200 280 200 160 {lab=clk}
N 200 160 200 -160 {lab=clk}
N 200 160 220 160 {lab=clk}
N 200 -160 220 -160 {lab=clk}
N 260 -130 260 0 {lab=F0_y}
N 260 0 260 50 {lab=F0_y}
N 260 110 260 130 {lab=F0_b}
N 260 0 420 0 {lab=F0_y}
N 420 -160 420 0 {lab=F0_y}
N 420 0 420 160 {lab=F0_y}
N 420 -160 460 -160 {lab=F0_y}
N 420 160 460 160 {lab=F0_y}
N 440 280 440 80 {lab=clk}
N 440 80 460 80 {lab=clk}
N 500 -130 500 0 {lab=nq0}
N 500 0 500 50 {lab=nq0}
N 500 110 500 130 {lab=F0_c}
N 500 0 700 0 {lab=nq0}
N 700 -60 700 0 {lab=nq0}
N 700 0 700 60 {lab=nq0}
N 740 -30 740 0 {lab=q0}
N 740 0 740 30 {lab=q0}
N 740 0 940 0 {lab=q0}
N 940 -160 940 0 {lab=q0}
N 940 0 940 160 {lab=q0}
N 940 -160 980 -160 {lab=q0}
N 940 160 980 160 {lab=q0}
N 960 280 960 -80 {lab=clk}
N 960 -80 980 -80 {lab=clk}
N 1020 -130 1020 -110 {lab=F1_a}
N 1020 -50 1020 80 {lab=F1_x}
N 1020 80 1020 130 {lab=F1_x}
N 1020 80 1220 80 {lab=F1_x}
N 1200 280 1200 160 {lab=clk}
N 1200 160 1200 -160 {lab=clk}
N 1200 160 1220 160 {lab=clk}
N 1200 -160 1220 -160 {lab=clk}
N 1260 -130 1260 0 {lab=F1_y}
N 1260 0 1260 50 {lab=F1_y}
N 1260 110 1260 130 {lab=F1_b}
N 1260 0 1420 0 {lab=F1_y}
N 1420 -160 1420 0 {lab=F1_y}
N 1420 0 1420 160 {lab=F1_y}
N 1420 -160 1460 -160 {lab=F1_y}
N 1420 160 1460 160 {lab=F1_y}
N 1440 280 1440 80 {lab=clk}
N 1440 80 1460 80 {lab=clk}
N 1500 -130 1500 0 {lab=nq1}
N 1500 0 1500 50 {lab=nq1}
N 1500 110 1500 130 {lab=F1_c}
N 1500 0 1700 0 {lab=nq1}
N 1700 -60 1700 0 {lab=nq1}
N 1700 0 1700 60 {lab=nq1}
N 1740 -30 1740 0 {lab=q1}
N 1740 0 1740 30 {lab=q1}
N 1740 0 1800 0 {lab=q1}
N 1880 0 1940 0 {lab=d2}
N 1940 -160 1940 0 {lab=d2}
N 1940 0 1940 160 {lab=d2}
N 1940 -160 1980 -160 {lab=d2}
N 1940 160 1980 160 {lab=d2}
N 1960 280 1960 -80 {lab=clk}
N 1960 -80 1980 -80 {lab=clk}
N 2020 -130 2020 -110 {lab=F2_a}
N 2020 -50 2020 80 {lab=F2_x}
N 2020 80 2020 130 {lab=F2_x}
N 2020 80 2220 80 {lab=F2_x}
N 2200 280 2200 160 {lab=clk}
N 2200 160 2200 -160 {lab=clk}
N 2200 160 2220 160 {lab=clk}
N 2200 -160 2220 -160 {lab=clk}
N 2260 -130 2260 0 {lab=F2_y}
N 2260 0 2260 50 {lab=F2_y}
N 2260 110 2260 130 {lab=F2_b}
N 2260 0 2420 0 {lab=F2_y}
N 2420 -160 2420 0 {lab=F2_y}
N 2420 0 2420 160 {lab=F2_y}
N 2420 -160 2460 -160 {lab=F2_y}
N 2420 160 2460 160 {lab=F2_y}
N 2440 280 2440 80 {lab=clk}
N 2440 80 2460 80 {lab=clk}
N 2500 -130 2500 0 {lab=nq2}
N 2500 0 2500 50 {lab=nq2}
N 2500 110 2500 130 {lab=F2_c}
N 2500 0 2700 0 {lab=nq2}
N 2700 -60 2700 0 {lab=nq2}
N 2700 0 2700 60 {lab=nq2}
N 2740 -30 2740 0 {lab=q2}
N 2740 0 2740 30 {lab=q2}
N 2740 0 2940 0 {lab=q2}
N 2940 -160 2940 0 {lab=q2}
N 2940 0 2940 160 {lab=q2}
N 2940 -160 2980 -160 {lab=q2}
N 2940 160 2980 160 {lab=q2}
N 2960 280 2960 -80 {lab=clk}
N 2960 -80 2980 -80 {lab=clk}
N 3020 -130 3020 -110 {lab=F3_a}
N 3020 -50 3020 80 {lab=F3_x}
N 3020 80 3020 130 {lab=F3_x}
N 3020 80 3220 80 {lab=F3_x}
N 3200 280 3200 160 {lab=clk}
N 3200 160 3200 -160 {lab=clk}
N 3200 160 3220 160 {lab=clk}
N 3200 -160 3220 -160 {lab=clk}
N 3260 -130 3260 0 {lab=F3_y}
N 3260 0 3260 50 {lab=F3_y}
N 3260 110 3260 130 {lab=F3_b}
N 3260 0 3420 0 {lab=F3_y}
N 3420 -160 3420 0 {lab=F3_y}
N 3420 0 3420 160 {lab=F3_y}
N 3420 -160 3460 -160 {lab=F3_y}
N 3420 160 3460 160 {lab=F3_y}
N 3440 280 3440 80 {lab=clk}
N 3440 80 3460 80 {lab=clk}
N 3500 -130 3500 0 {lab=nq3}
N 3500 0 3500 50 {lab=nq3}
N 3500 110 3500 130 {lab=F3_c}
N 3500 0 3700 0 {lab=nq3}
N 3700 -60 3700 0 {lab=nq3}
N 3700 0 3700 60 {lab=nq3}
N 3740 -30 3740 0 {lab=q3}
N 3740 0 3740 30 {lab=q3}
N 3740 0 3820 0 {lab=q3}
N -300 640 -100 640 {lab=ndiv1}
N -100 580 -100 640 {lab=ndiv1}
N -100 640 -100 700 {lab=ndiv1}
N -100 700 -100 780 {lab=ndiv1}
N -100 780 220 780 {lab=ndiv1}
N 220 780 220 720 {lab=ndiv1}
N 220 720 220 560 {lab=ndiv1}
N -300 860 -180 860 {lab=ndiv0}
N -180 860 440 860 {lab=ndiv0}
N -180 480 -180 860 {lab=ndiv0}
N -180 480 220 480 {lab=ndiv0}
N 440 860 440 720 {lab=ndiv0}
N 440 720 460 720 {lab=ndiv0}
N -60 610 -60 640 {lab=sel_a}
N -60 640 -60 670 {lab=sel_a}
N -60 640 40 640 {lab=sel_a}
N 260 510 260 530 {lab=nor_m}
N 260 590 260 640 {lab=nsel_b}
N 260 640 260 690 {lab=nsel_b}
N 260 640 500 640 {lab=nsel_b}
N 500 640 500 690 {lab=nsel_b}
N 500 640 700 640 {lab=nsel_b}
N 700 580 700 640 {lab=nsel_b}
N 700 640 700 700 {lab=nsel_b}
N 740 610 740 640 {lab=sel_b}
N 740 640 740 670 {lab=sel_b}
N 740 640 820 640 {lab=sel_b}
N 1060 510 1060 520 {lab=m0p}
N 1060 520 1060 530 {lab=m0p}
N 1360 510 1360 520 {lab=m0p}
N 1360 520 1360 530 {lab=m0p}
N 1060 520 1360 520 {lab=m0p}
N 1060 590 1060 640 {lab=d0}
N 1060 640 1060 690 {lab=d0}
N 1360 590 1360 640 {lab=d0}
N 1360 640 1360 690 {lab=d0}
N 1060 640 1360 640 {lab=d0}
N 1360 640 1480 640 {lab=d0}
N 1060 750 1060 770 {lab=m0a}
N 1360 750 1360 770 {lab=m0b}
N 980 480 1020 480 {lab=q2}
N 980 560 1020 560 {lab=q3}
N 980 720 1020 720 {lab=q2}
N 980 800 1020 800 {lab=sel_a}
N 1280 480 1320 480 {lab=sel_a}
N 1280 560 1320 560 {lab=sel_b}
N 1280 720 1320 720 {lab=q3}
N 1280 800 1320 800 {lab=sel_b}
N 1720 510 1720 520 {lab=m2p}
N 1720 520 1720 530 {lab=m2p}
N 1720 520 2020 520 {lab=m2p}
N 2020 520 2020 530 {lab=m2p}
N 1720 590 1720 640 {lab=d2}
N 1720 640 1720 690 {lab=d2}
N 2020 590 2020 640 {lab=d2}
N 2020 640 2020 690 {lab=d2}
N 1720 640 2020 640 {lab=d2}
N 2020 640 2140 640 {lab=d2}
N 1720 750 1720 770 {lab=m2n}
N 1640 480 1680 480 {lab=nq1}
N 1680 560 1680 640 {lab=nq0}
N 1680 640 1680 720 {lab=nq0}
N 1640 640 1680 640 {lab=nq0}
N 1640 800 1680 800 {lab=nq2}
N 1940 560 1980 560 {lab=nq2}
N 1940 720 1980 720 {lab=nq1}
N 2680 280 2680 860 {lab=clk}
N 2680 860 2680 980 {lab=clk}
N 2720 890 2720 920 {lab=clkb}
N 2720 920 2720 950 {lab=clkb}
N 2720 920 2960 920 {lab=clkb}
N 2960 920 3200 920 {lab=clkb}
N 3200 920 3440 920 {lab=clkb}
N 2880 640 2940 640 {lab=q1}
N 2940 480 2940 640 {lab=q1}
N 2940 640 2940 800 {lab=q1}
N 2940 480 2980 480 {lab=q1}
N 2940 800 2980 800 {lab=q1}
N 2960 920 2960 560 {lab=clkb}
N 2960 560 2980 560 {lab=clkb}
N 3020 510 3020 530 {lab=Ff_a}
N 3020 590 3020 720 {lab=Ff_x}
N 3020 720 3020 770 {lab=Ff_x}
N 3020 720 3220 720 {lab=Ff_x}
N 3200 920 3200 800 {lab=clkb}
N 3200 800 3200 480 {lab=clkb}
N 3200 800 3220 800 {lab=clkb}
N 3200 480 3220 480 {lab=clkb}
N 3260 510 3260 640 {lab=Ff_y}
N 3260 640 3260 690 {lab=Ff_y}
N 3260 750 3260 770 {lab=Ff_b}
N 3260 640 3420 640 {lab=Ff_y}
N 3420 480 3420 640 {lab=Ff_y}
N 3420 640 3420 800 {lab=Ff_y}
N 3420 480 3460 480 {lab=Ff_y}
N 3420 800 3460 800 {lab=Ff_y}
N 3440 920 3440 720 {lab=clkb}
N 3440 720 3460 720 {lab=clkb}
N 3500 510 3500 640 {lab=nfb}
N 3500 640 3500 690 {lab=nfb}
N 3500 750 3500 770 {lab=Ff_c}
N 3500 640 3700 640 {lab=nfb}
N 3700 580 3700 640 {lab=nfb}
N 3700 640 3700 700 {lab=nfb}
N 3740 610 3740 640 {lab=fb}
N 3740 640 3740 670 {lab=fb}
N 3740 640 3900 640 {lab=fb}
N 3640 1000 3700 1000 {lab=nq0}
N 3700 940 3700 1000 {lab=nq0}
N 3700 1000 3700 1060 {lab=nq0}
N 3740 970 3740 1000 {lab=slip}
N 3740 1000 3740 1030 {lab=slip}
N 3740 1000 3900 1000 {lab=slip}
C {devices/iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 -410 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 280 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -300 860 0 0 {name=p4 lab=ndiv0}
C {devices/ipin.sym} -300 640 0 0 {name=p5 lab=ndiv1}
C {devices/opin.sym} 3900 640 0 0 {name=p6 lab=fb}
C {devices/opin.sym} 3900 1000 0 0 {name=p7 lab=slip}
C {devices/lab_wire.sym} 700 280 0 0 {name=l1 lab=clk}
C {devices/lab_wire.sym} 1700 280 0 0 {name=l2 lab=clk}
C {devices/lab_wire.sym} 2860 920 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} -120 0 0 0 {name=l100 lab=d0}
C {pfet.sym} 0 -160 2 1 {name=MF0a model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 0 -80 2 1 {name=MF0b model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 160 0 0 {name=MF0c model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 240 -160 2 1 {name=MF0d model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 240 80 0 0 {name=MF0e model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 240 160 0 0 {name=MF0f model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 480 -160 2 1 {name=MF0g model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 480 80 0 0 {name=MF0h model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 480 160 0 0 {name=MF0i model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 720 -60 2 1 {name=Mq0p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 720 60 0 0 {name=Mq0n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -190 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 -160 2 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 20 -80 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 260 -190 2 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 260 -160 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 500 -190 2 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 500 -160 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 740 -90 2 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 740 -60 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 20 190 2 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 20 160 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 260 80 2 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 260 190 2 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 260 160 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 500 80 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 500 190 2 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 500 160 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 740 90 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 740 60 2 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 -120 2 0 {name=l120 lab=F0_a}
C {devices/lab_pin.sym} 260 120 2 0 {name=l121 lab=F0_b}
C {devices/lab_pin.sym} 500 120 2 0 {name=l122 lab=F0_c}
C {devices/lab_wire.sym} 140 80 0 0 {name=l123 lab=F0_x}
C {devices/lab_wire.sym} 360 0 0 0 {name=l124 lab=F0_y}
C {devices/lab_wire.sym} 620 0 0 0 {name=l125 lab=nq0}
C {devices/lab_wire.sym} 860 0 0 0 {name=l126 lab=q0}
C {pfet.sym} 1000 -160 2 1 {name=MF1a model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1000 -80 2 1 {name=MF1b model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1000 160 0 0 {name=MF1c model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1240 -160 2 1 {name=MF1d model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1240 80 0 0 {name=MF1e model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 1240 160 0 0 {name=MF1f model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 1480 -160 2 1 {name=MF1g model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1480 80 0 0 {name=MF1h model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1480 160 0 0 {name=MF1i model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1720 -60 2 1 {name=Mq1p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1720 60 0 0 {name=Mq1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1020 -190 2 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1020 -160 2 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1020 -80 2 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1260 -190 2 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 1260 -160 2 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1500 -190 2 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 1500 -160 2 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1740 -90 2 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1740 -60 2 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1020 190 2 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 1020 160 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1260 80 2 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1260 190 2 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1260 160 2 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 1500 80 2 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1500 190 2 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 1500 160 2 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1740 90 2 0 {name=l218 lab=vss}
C {devices/lab_pin.sym} 1740 60 2 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1020 -120 2 0 {name=l220 lab=F1_a}
C {devices/lab_pin.sym} 1260 120 2 0 {name=l221 lab=F1_b}
C {devices/lab_pin.sym} 1500 120 2 0 {name=l222 lab=F1_c}
C {devices/lab_wire.sym} 1140 80 0 0 {name=l223 lab=F1_x}
C {devices/lab_wire.sym} 1360 0 0 0 {name=l224 lab=F1_y}
C {devices/lab_wire.sym} 1620 0 0 0 {name=l225 lab=nq1}
C {devices/lab_pin.sym} 1800 0 2 0 {name=l226 lab=q1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l300 lab=d2}
C {pfet.sym} 2000 -160 2 1 {name=MF2a model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2000 -80 2 1 {name=MF2b model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 160 0 0 {name=MF2c model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2240 -160 2 1 {name=MF2d model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2240 80 0 0 {name=MF2e model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 2240 160 0 0 {name=MF2f model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2480 -160 2 1 {name=MF2g model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2480 80 0 0 {name=MF2h model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 2480 160 0 0 {name=MF2i model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2720 -60 2 1 {name=Mq2p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2720 60 0 0 {name=Mq2n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2020 -190 2 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 2020 -160 2 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 2020 -80 2 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 2260 -190 2 0 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 2260 -160 2 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 2500 -190 2 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 2500 -160 2 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 2740 -90 2 0 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 2740 -60 2 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l310 lab=vss}
C {devices/lab_pin.sym} 2020 160 2 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2260 80 2 0 {name=l312 lab=vss}
C {devices/lab_pin.sym} 2260 190 2 0 {name=l313 lab=vss}
C {devices/lab_pin.sym} 2260 160 2 0 {name=l314 lab=vss}
C {devices/lab_pin.sym} 2500 80 2 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2500 190 2 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 2500 160 2 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 2740 90 2 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 2740 60 2 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2020 -120 2 0 {name=l320 lab=F2_a}
C {devices/lab_pin.sym} 2260 120 2 0 {name=l321 lab=F2_b}
C {devices/lab_pin.sym} 2500 120 2 0 {name=l322 lab=F2_c}
C {devices/lab_wire.sym} 2140 80 0 0 {name=l323 lab=F2_x}
C {devices/lab_wire.sym} 2360 0 0 0 {name=l324 lab=F2_y}
C {devices/lab_wire.sym} 2620 0 0 0 {name=l325 lab=nq2}
C {devices/lab_wire.sym} 2860 0 0 0 {name=l326 lab=q2}
C {pfet.sym} 3000 -160 2 1 {name=MF3a model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 -80 2 1 {name=MF3b model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3000 160 0 0 {name=MF3c model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3240 -160 2 1 {name=MF3d model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3240 80 0 0 {name=MF3e model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 3240 160 0 0 {name=MF3f model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 3480 -160 2 1 {name=MF3g model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3480 80 0 0 {name=MF3h model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 3480 160 0 0 {name=MF3i model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3720 -60 2 1 {name=Mq3p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3720 60 0 0 {name=Mq3n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3020 -190 2 0 {name=l401 lab=vdd}
C {devices/lab_pin.sym} 3020 -160 2 0 {name=l402 lab=vdd}
C {devices/lab_pin.sym} 3020 -80 2 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 3260 -190 2 0 {name=l404 lab=vdd}
C {devices/lab_pin.sym} 3260 -160 2 0 {name=l405 lab=vdd}
C {devices/lab_pin.sym} 3500 -190 2 0 {name=l406 lab=vdd}
C {devices/lab_pin.sym} 3500 -160 2 0 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 3740 -90 2 0 {name=l408 lab=vdd}
C {devices/lab_pin.sym} 3740 -60 2 0 {name=l409 lab=vdd}
C {devices/lab_pin.sym} 3020 190 2 0 {name=l410 lab=vss}
C {devices/lab_pin.sym} 3020 160 2 0 {name=l411 lab=vss}
C {devices/lab_pin.sym} 3260 80 2 0 {name=l412 lab=vss}
C {devices/lab_pin.sym} 3260 190 2 0 {name=l413 lab=vss}
C {devices/lab_pin.sym} 3260 160 2 0 {name=l414 lab=vss}
C {devices/lab_pin.sym} 3500 80 2 0 {name=l415 lab=vss}
C {devices/lab_pin.sym} 3500 190 2 0 {name=l416 lab=vss}
C {devices/lab_pin.sym} 3500 160 2 0 {name=l417 lab=vss}
C {devices/lab_pin.sym} 3740 90 2 0 {name=l418 lab=vss}
C {devices/lab_pin.sym} 3740 60 2 0 {name=l419 lab=vss}
C {devices/lab_pin.sym} 3020 -120 2 0 {name=l420 lab=F3_a}
C {devices/lab_pin.sym} 3260 120 2 0 {name=l421 lab=F3_b}
C {devices/lab_pin.sym} 3500 120 2 0 {name=l422 lab=F3_c}
C {devices/lab_wire.sym} 3140 80 0 0 {name=l423 lab=F3_x}
C {devices/lab_wire.sym} 3360 0 0 0 {name=l424 lab=F3_y}
C {devices/lab_wire.sym} 3620 0 0 0 {name=l425 lab=nq3}
C {devices/lab_pin.sym} 3820 0 2 0 {name=l426 lab=q3}
C {pfet.sym} -80 580 2 1 {name=Map model=pmos_lvt l=20n nfin=1}
C {nfet.sym} -80 700 0 0 {name=Man model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 240 480 2 1 {name=Mbp1 model=pmos_lvt l=20n nfin=1}
C {pfet.sym} 240 560 2 1 {name=Mbp2 model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 480 720 0 0 {name=Mbn1 model=nmos_lvt l=20n nfin=1}
C {nfet.sym} 240 720 0 0 {name=Mbn2 model=nmos_lvt l=20n nfin=1}
C {pfet.sym} 720 580 2 1 {name=Mbp model=pmos_lvt l=20n nfin=1}
C {nfet.sym} 720 700 0 0 {name=Mbn model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} -60 550 2 0 {name=l501 lab=vdd}
C {devices/lab_pin.sym} -60 580 2 0 {name=l502 lab=vdd}
C {devices/lab_pin.sym} 260 450 2 0 {name=l503 lab=vdd}
C {devices/lab_pin.sym} 260 480 2 0 {name=l504 lab=vdd}
C {devices/lab_pin.sym} 260 560 2 0 {name=l505 lab=vdd}
C {devices/lab_pin.sym} 740 550 2 0 {name=l506 lab=vdd}
C {devices/lab_pin.sym} 740 580 2 0 {name=l507 lab=vdd}
C {devices/lab_pin.sym} -60 730 2 0 {name=l508 lab=vss}
C {devices/lab_pin.sym} -60 700 2 0 {name=l509 lab=vss}
C {devices/lab_pin.sym} 260 750 2 0 {name=l510 lab=vss}
C {devices/lab_pin.sym} 260 720 2 0 {name=l511 lab=vss}
C {devices/lab_pin.sym} 500 750 2 0 {name=l512 lab=vss}
C {devices/lab_pin.sym} 500 720 2 0 {name=l513 lab=vss}
C {devices/lab_pin.sym} 740 730 2 0 {name=l514 lab=vss}
C {devices/lab_pin.sym} 740 700 2 0 {name=l515 lab=vss}
C {devices/lab_pin.sym} 40 640 2 0 {name=l516 lab=sel_a}
C {devices/lab_pin.sym} 260 520 2 0 {name=l517 lab=nor_m}
C {devices/lab_wire.sym} 620 640 0 0 {name=l518 lab=nsel_b}
C {devices/lab_pin.sym} 820 640 2 0 {name=l519 lab=sel_b}
C {pfet.sym} 1040 480 2 1 {name=M0p1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1340 480 2 1 {name=M0p2 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1040 560 2 1 {name=M0p3 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1340 560 2 1 {name=M0p4 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1040 720 0 0 {name=M0n1 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1040 800 0 0 {name=M0n2 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1340 720 0 0 {name=M0n3 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1340 800 0 0 {name=M0n4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1060 450 2 0 {name=l601 lab=vdd}
C {devices/lab_pin.sym} 1060 480 2 0 {name=l602 lab=vdd}
C {devices/lab_pin.sym} 1060 560 2 0 {name=l603 lab=vdd}
C {devices/lab_pin.sym} 1360 450 2 0 {name=l604 lab=vdd}
C {devices/lab_pin.sym} 1360 480 2 0 {name=l605 lab=vdd}
C {devices/lab_pin.sym} 1360 560 2 0 {name=l606 lab=vdd}
C {devices/lab_pin.sym} 1060 720 2 0 {name=l607 lab=vss}
C {devices/lab_pin.sym} 1060 830 2 0 {name=l608 lab=vss}
C {devices/lab_pin.sym} 1060 800 2 0 {name=l609 lab=vss}
C {devices/lab_pin.sym} 1360 720 2 0 {name=l610 lab=vss}
C {devices/lab_pin.sym} 1360 830 2 0 {name=l611 lab=vss}
C {devices/lab_pin.sym} 1360 800 2 0 {name=l612 lab=vss}
C {devices/lab_wire.sym} 1260 520 0 0 {name=l613 lab=m0p}
C {devices/lab_pin.sym} 1060 760 2 0 {name=l614 lab=m0a}
C {devices/lab_pin.sym} 1360 760 2 0 {name=l615 lab=m0b}
C {devices/lab_pin.sym} 1480 640 2 0 {name=l616 lab=d0}
C {devices/lab_pin.sym} 980 480 0 0 {name=l617 lab=q2}
C {devices/lab_pin.sym} 980 560 0 0 {name=l618 lab=q3}
C {devices/lab_pin.sym} 980 720 0 0 {name=l619 lab=q2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l620 lab=sel_a}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l621 lab=sel_a}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l622 lab=sel_b}
C {devices/lab_pin.sym} 1280 720 0 0 {name=l623 lab=q3}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l624 lab=sel_b}
C {pfet.sym} 1700 480 2 1 {name=M2p1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1700 560 2 1 {name=M2p2 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2000 560 2 1 {name=M2p3 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 720 0 0 {name=M2n1 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1700 720 0 0 {name=M2n2 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1700 800 0 0 {name=M2n3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1720 450 2 0 {name=l701 lab=vdd}
C {devices/lab_pin.sym} 1720 480 2 0 {name=l702 lab=vdd}
C {devices/lab_pin.sym} 1720 560 2 0 {name=l703 lab=vdd}
C {devices/lab_pin.sym} 2020 560 2 0 {name=l704 lab=vdd}
C {devices/lab_pin.sym} 1720 720 2 0 {name=l705 lab=vss}
C {devices/lab_pin.sym} 1720 830 2 0 {name=l706 lab=vss}
C {devices/lab_pin.sym} 1720 800 2 0 {name=l707 lab=vss}
C {devices/lab_pin.sym} 2020 750 2 0 {name=l708 lab=vss}
C {devices/lab_pin.sym} 2020 720 2 0 {name=l709 lab=vss}
C {devices/lab_wire.sym} 1920 520 0 0 {name=l710 lab=m2p}
C {devices/lab_pin.sym} 1720 760 2 0 {name=l711 lab=m2n}
C {devices/lab_pin.sym} 2140 640 2 0 {name=l712 lab=d2}
C {devices/lab_pin.sym} 1640 480 0 0 {name=l713 lab=nq1}
C {devices/lab_pin.sym} 1640 640 0 0 {name=l714 lab=nq0}
C {devices/lab_pin.sym} 1640 800 0 0 {name=l715 lab=nq2}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l716 lab=nq2}
C {devices/lab_pin.sym} 1940 720 0 0 {name=l717 lab=nq1}
C {pfet.sym} 2700 860 2 1 {name=Mckp model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2700 980 0 0 {name=Mckn model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2720 830 2 0 {name=l801 lab=vdd}
C {devices/lab_pin.sym} 2720 860 2 0 {name=l802 lab=vdd}
C {devices/lab_pin.sym} 2720 1010 2 0 {name=l803 lab=vss}
C {devices/lab_pin.sym} 2720 980 2 0 {name=l804 lab=vss}
C {devices/lab_pin.sym} 2880 640 0 0 {name=l900 lab=q1}
C {pfet.sym} 3000 480 2 1 {name=MFfa model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 560 2 1 {name=MFfb model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3000 800 0 0 {name=MFfc model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3240 480 2 1 {name=MFfd model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3240 720 0 0 {name=MFfe model=nmos_lvt l=20n nfin=3}
C {nfet.sym} 3240 800 0 0 {name=MFff model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 3480 480 2 1 {name=MFfg model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3480 720 0 0 {name=MFfh model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 3480 800 0 0 {name=MFfi model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3720 580 2 1 {name=Mfbp model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 3720 700 0 0 {name=Mfbn model=nmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 3020 450 2 0 {name=l901 lab=vdd}
C {devices/lab_pin.sym} 3020 480 2 0 {name=l902 lab=vdd}
C {devices/lab_pin.sym} 3020 560 2 0 {name=l903 lab=vdd}
C {devices/lab_pin.sym} 3260 450 2 0 {name=l904 lab=vdd}
C {devices/lab_pin.sym} 3260 480 2 0 {name=l905 lab=vdd}
C {devices/lab_pin.sym} 3500 450 2 0 {name=l906 lab=vdd}
C {devices/lab_pin.sym} 3500 480 2 0 {name=l907 lab=vdd}
C {devices/lab_pin.sym} 3740 550 2 0 {name=l908 lab=vdd}
C {devices/lab_pin.sym} 3740 580 2 0 {name=l909 lab=vdd}
C {devices/lab_pin.sym} 3020 830 2 0 {name=l910 lab=vss}
C {devices/lab_pin.sym} 3020 800 2 0 {name=l911 lab=vss}
C {devices/lab_pin.sym} 3260 720 2 0 {name=l912 lab=vss}
C {devices/lab_pin.sym} 3260 830 2 0 {name=l913 lab=vss}
C {devices/lab_pin.sym} 3260 800 2 0 {name=l914 lab=vss}
C {devices/lab_pin.sym} 3500 720 2 0 {name=l915 lab=vss}
C {devices/lab_pin.sym} 3500 830 2 0 {name=l916 lab=vss}
C {devices/lab_pin.sym} 3500 800 2 0 {name=l917 lab=vss}
C {devices/lab_pin.sym} 3740 730 2 0 {name=l918 lab=vss}
C {devices/lab_pin.sym} 3740 700 2 0 {name=l919 lab=vss}
C {devices/lab_pin.sym} 3020 520 2 0 {name=l920 lab=Ff_a}
C {devices/lab_pin.sym} 3260 760 2 0 {name=l921 lab=Ff_b}
C {devices/lab_pin.sym} 3500 760 2 0 {name=l922 lab=Ff_c}
C {devices/lab_wire.sym} 3140 720 0 0 {name=l923 lab=Ff_x}
C {devices/lab_wire.sym} 3360 640 0 0 {name=l924 lab=Ff_y}
C {devices/lab_wire.sym} 3620 640 0 0 {name=l925 lab=nfb}
C {pfet.sym} 3720 940 2 1 {name=Mslp model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 3720 1060 0 0 {name=Msln model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 3740 910 2 0 {name=l951 lab=vdd}
C {devices/lab_pin.sym} 3740 940 2 0 {name=l952 lab=vdd}
C {devices/lab_pin.sym} 3740 1090 2 0 {name=l953 lab=vss}
C {devices/lab_pin.sym} 3740 1060 2 0 {name=l954 lab=vss}
C {devices/lab_pin.sym} 3640 1000 0 0 {name=l955 lab=nq0}
C {devices/code_shown.sym} 4060 -440 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_sel_a sel_a vss \{0.15f*wire_scale\}
Cw_ndiv1 ndiv1 vss \{0.15f*wire_scale\}
Cw_nor_m nor_m vss \{0.15f*wire_scale\}
Cw_ndiv0 ndiv0 vss \{0.15f*wire_scale\}
Cw_nsel_b nsel_b vss \{0.15f*wire_scale\}
Cw_sel_b sel_b vss \{0.15f*wire_scale\}
Cw_m0p m0p vss \{0.15f*wire_scale\}
Cw_q2 q2 vss \{0.15f*wire_scale\}
Cw_d0 d0 vss \{0.15f*wire_scale\}
Cw_q3 q3 vss \{0.15f*wire_scale\}
Cw_m0a m0a vss \{0.15f*wire_scale\}
Cw_m0b m0b vss \{0.15f*wire_scale\}
Cw_m2p m2p vss \{0.15f*wire_scale\}
Cw_nq1 nq1 vss \{0.15f*wire_scale\}
Cw_d2 d2 vss \{0.15f*wire_scale\}
Cw_nq0 nq0 vss \{0.15f*wire_scale\}
Cw_nq2 nq2 vss \{0.15f*wire_scale\}
Cw_m2n m2n vss \{0.15f*wire_scale\}
Cw_F0_a F0_a vss \{0.15f*wire_scale\}
Cw_F0_x F0_x vss \{0.15f*wire_scale\}
Cw_clk clk vss \{0.15f*wire_scale\}
Cw_F0_y F0_y vss \{0.15f*wire_scale\}
Cw_F0_b F0_b vss \{0.15f*wire_scale\}
Cw_F0_c F0_c vss \{0.15f*wire_scale\}
Cw_F1_a F1_a vss \{0.15f*wire_scale\}
Cw_q0 q0 vss \{0.15f*wire_scale\}
Cw_F1_x F1_x vss \{0.15f*wire_scale\}
Cw_F1_y F1_y vss \{0.15f*wire_scale\}
Cw_F1_b F1_b vss \{0.15f*wire_scale\}
Cw_F1_c F1_c vss \{0.15f*wire_scale\}
Cw_F2_a F2_a vss \{0.15f*wire_scale\}
Cw_F2_x F2_x vss \{0.15f*wire_scale\}
Cw_F2_y F2_y vss \{0.15f*wire_scale\}
Cw_F2_b F2_b vss \{0.15f*wire_scale\}
Cw_F2_c F2_c vss \{0.15f*wire_scale\}
Cw_F3_a F3_a vss \{0.15f*wire_scale\}
Cw_F3_x F3_x vss \{0.15f*wire_scale\}
Cw_F3_y F3_y vss \{0.15f*wire_scale\}
Cw_F3_b F3_b vss \{0.15f*wire_scale\}
Cw_nq3 nq3 vss \{0.15f*wire_scale\}
Cw_F3_c F3_c vss \{0.15f*wire_scale\}
Cw_q1 q1 vss \{0.15f*wire_scale\}
Cw_clkb clkb vss \{0.15f*wire_scale\}
Cw_Ff_a Ff_a vss \{0.15f*wire_scale\}
Cw_Ff_x Ff_x vss \{0.15f*wire_scale\}
Cw_Ff_y Ff_y vss \{0.15f*wire_scale\}
Cw_Ff_b Ff_b vss \{0.15f*wire_scale\}
Cw_nfb nfb vss \{0.15f*wire_scale\}
Cw_Ff_c Ff_c vss \{0.15f*wire_scale\}
Cw_fb fb vss \{0.15f*wire_scale\}
Cw_slip slip vss \{0.15f*wire_scale\}
"}
