v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: NAND tri-state phase detector with an RC reset delay} -200 -300 0 0 0.4 0.4 {}
T {NAND latches. rd, the delayed reset, is active low, and en low holds it low.} -20 -130 0 0 0.2 0.2 {}
T {Each output passes three stages. The complement's path has
an always-on pass gate in place of its first inverter.} 2220 -150 0 0 0.2 0.2 {}
T {ref side} -200 -10 0 0 0.3 0.3 {}
T {input inverter, 2 fins} -20 -70 0 0 0.2 0.2 {}
T {edge capture, 2 fins} 180 -70 0 0 0.2 0.2 {}
T {arming latch, 2 fins} 620 -70 0 0 0.2 0.2 {}
T {arming latch, 2 fins} 1060 -70 0 0 0.2 0.2 {}
T {output state, 2 fins} 1500 -70 0 0 0.2 0.2 {}
T {output path, 2 fins} 2500 -70 0 0 0.2 0.2 {}
T {output path, 2 fins} 2740 -70 0 0 0.2 0.2 {}
T {4 fins, drives pump switch} 2980 -70 0 0 0.2 0.2 {}
T {pass gate, matches an inverter} 2220 200 0 0 0.2 0.2 {}
T {output path, 2 fins} 2740 200 0 0 0.2 0.2 {}
T {4 fins, drives pump switch} 2980 200 0 0 0.2 0.2 {}
T {reset} -200 590 0 0 0.3 0.3 {}
T {both states set, 2 fins} 380 530 0 0 0.2 0.2 {}
T {sets the pulse width} 1340 620 0 0 0.2 0.2 {}
T {gate capacitor, low half} 1480 830 0 0 0.2 0.2 {}
T {gate capacitor, high half} 1720 830 0 0 0.2 0.2 {}
T {restores the slow edge, 2 fins} 1940 530 0 0 0.2 0.2 {}
T {enable pull-up, 2 fins} 2200 530 0 0 0.2 0.2 {}
T {3 fins, fans out to four gates} 2420 530 0 0 0.2 0.2 {}
T {The reset delay is mostly R into gate capacitance, so its spread
follows res_scale as well as the devices. Gate delay alone spreads
1.9 times over the corners, the width window 1.67 times.} 1480 900 0 0 0.2 0.2 {}
T {enable at the foot, 4 fins} 2040 870 0 0 0.2 0.2 {}
T {rd_b is a NAND of rc and en. With en low, rd_b stays high and rd low,
so both latches stay cleared and up and dn stay off, whatever ref and fb do.
When en rises with ref or fb high, that side waits for its fall, so the first
edge that counts is the next rise. The reset edge, rd_b rising, goes through
Mrd2p as before. en's 4-fin device keeps the release edge near that of one
2-fin device, and adds no load to the RC node.} 2040 910 0 0 0.2 0.2 {}
T {fb side} -200 1190 0 0 0.3 0.3 {}
T {input inverter, 2 fins} -20 1130 0 0 0.2 0.2 {}
T {edge capture, 2 fins} 180 1130 0 0 0.2 0.2 {}
T {arming latch, 2 fins} 620 1130 0 0 0.2 0.2 {}
T {arming latch, 2 fins} 1060 1130 0 0 0.2 0.2 {}
T {output state, 2 fins} 1500 1130 0 0 0.2 0.2 {}
T {output path, 2 fins} 2500 1130 0 0 0.2 0.2 {}
T {output path, 2 fins} 2740 1130 0 0 0.2 0.2 {}
T {4 fins, drives pump switch} 2980 1130 0 0 0.2 0.2 {}
T {pass gate, matches an inverter} 2220 1400 0 0 0.2 0.2 {}
T {output path, 2 fins} 2740 1400 0 0 0.2 0.2 {}
T {4 fins, drives pump switch} 2980 1400 0 0 0.2 0.2 {}
N -40 -30 20 -30 {lab=vdd}
N 20 -30 220 -30 {lab=vdd}
N 220 -30 460 -30 {lab=vdd}
N 460 -30 660 -30 {lab=vdd}
N 660 -30 900 -30 {lab=vdd}
N 900 -30 1100 -30 {lab=vdd}
N 1100 -30 1340 -30 {lab=vdd}
N 1340 -30 1540 -30 {lab=vdd}
N 1540 -30 1780 -30 {lab=vdd}
N 1780 -30 2020 -30 {lab=vdd}
N 2020 -30 2540 -30 {lab=vdd}
N 2540 -30 2780 -30 {lab=vdd}
N 2780 -30 3020 -30 {lab=vdd}
N -40 350 20 350 {lab=vss}
N 20 350 460 350 {lab=vss}
N 460 350 900 350 {lab=vss}
N 900 350 1340 350 {lab=vss}
N 1340 350 2020 350 {lab=vss}
N 20 150 20 350 {lab=vss}
N 460 250 460 350 {lab=vss}
N 900 250 900 350 {lab=vss}
N 1340 250 1340 350 {lab=vss}
N -120 60 -20 60 {lab=ref}
N -20 0 -20 60 {lab=ref}
N -20 60 -20 120 {lab=ref}
N 20 30 20 60 {lab=ra}
N 20 60 20 90 {lab=ra}
N 20 60 180 60 {lab=ra}
N 180 0 180 60 {lab=ra}
N 180 60 180 120 {lab=ra}
N 180 120 420 120 {lab=ra}
N 220 30 220 60 {lab=r1}
N 220 60 460 60 {lab=r1}
N 460 30 460 60 {lab=r1}
N 460 60 460 90 {lab=r1}
N 460 60 620 60 {lab=r1}
N 460 150 460 190 {lab=Mr1_s1}
N 620 0 620 60 {lab=r1}
N 620 60 620 120 {lab=r1}
N 620 120 860 120 {lab=r1}
N 660 30 660 60 {lab=r2}
N 660 60 900 60 {lab=r2}
N 900 30 900 60 {lab=r2}
N 900 60 900 90 {lab=r2}
N 900 60 1060 60 {lab=r2}
N 900 150 900 190 {lab=Mr2_s1}
N 1060 0 1060 60 {lab=r2}
N 1060 60 1060 120 {lab=r2}
N 1060 120 1300 120 {lab=r2}
N 1100 30 1100 60 {lab=r3}
N 1100 60 1340 60 {lab=r3}
N 1340 30 1340 60 {lab=r3}
N 1340 60 1340 90 {lab=r3}
N 1340 60 1400 60 {lab=r3}
N 1340 150 1340 190 {lab=Mr3_s1}
N 1500 0 1500 60 {lab=r1}
N 1500 60 1500 120 {lab=r1}
N 1500 120 1980 120 {lab=r1}
N 1540 30 1540 60 {lab=u}
N 1540 60 1780 60 {lab=u}
N 1780 30 1780 60 {lab=u}
N 1780 60 2020 60 {lab=u}
N 2020 30 2020 60 {lab=u}
N 2020 60 2020 90 {lab=u}
N 2020 150 2020 190 {lab=Mrs_s1}
N 2020 250 2020 290 {lab=Mrs_s2}
N 2020 60 2260 60 {lab=u}
N 2260 60 2500 60 {lab=u}
N 2260 60 2260 250 {lab=u}
N 2260 250 2540 250 {lab=u}
N 2260 250 2260 280 {lab=u}
N 2540 250 2540 280 {lab=u}
N 2260 340 2260 360 {lab=u_t1}
N 2540 340 2540 360 {lab=u_t1}
N 2260 360 2540 360 {lab=u_t1}
N 2540 360 2740 360 {lab=u_t1}
N 2500 0 2500 60 {lab=u}
N 2500 60 2500 120 {lab=u}
N 2540 30 2540 60 {lab=u_i1}
N 2540 60 2540 90 {lab=u_i1}
N 2540 60 2740 60 {lab=u_i1}
N 2740 0 2740 60 {lab=u_i1}
N 2740 60 2740 120 {lab=u_i1}
N 2780 30 2780 60 {lab=u_i2}
N 2780 60 2780 90 {lab=u_i2}
N 2780 60 2980 60 {lab=u_i2}
N 2980 0 2980 60 {lab=u_i2}
N 2980 60 2980 120 {lab=u_i2}
N 3020 30 3020 60 {lab=up}
N 3020 60 3020 90 {lab=up}
N 3020 60 3140 60 {lab=up}
N 2540 150 2780 150 {lab=vss}
N 2780 150 3020 150 {lab=vss}
N 3020 150 3080 150 {lab=vss}
N 2740 300 2740 360 {lab=u_t1}
N 2740 360 2740 420 {lab=u_t1}
N 2780 330 2780 360 {lab=u_t2}
N 2780 360 2780 390 {lab=u_t2}
N 2780 360 2980 360 {lab=u_t2}
N 2980 300 2980 360 {lab=u_t2}
N 2980 360 2980 420 {lab=u_t2}
N 3020 330 3020 360 {lab=upb}
N 3020 360 3020 390 {lab=upb}
N 3020 360 3140 360 {lab=upb}
N 2780 270 3020 270 {lab=vdd}
N 3020 270 3080 270 {lab=vdd}
N 2780 450 3020 450 {lab=vss}
N 3020 450 3080 450 {lab=vss}
N 360 570 420 570 {lab=vdd}
N 420 570 660 570 {lab=vdd}
N 660 570 900 570 {lab=vdd}
N 900 570 1140 570 {lab=vdd}
N 1140 570 1980 570 {lab=vdd}
N 1980 570 2220 570 {lab=vdd}
N 2220 570 2460 570 {lab=vdd}
N 380 600 380 660 {lab=r1}
N 380 660 380 720 {lab=r1}
N 380 720 1100 720 {lab=r1}
N 420 630 420 660 {lab=rst}
N 420 660 660 660 {lab=rst}
N 660 630 660 660 {lab=rst}
N 660 660 900 660 {lab=rst}
N 900 630 900 660 {lab=rst}
N 900 660 1140 660 {lab=rst}
N 1140 630 1140 660 {lab=rst}
N 1140 660 1140 690 {lab=rst}
N 1140 660 1370 660 {lab=rst}
N 1140 750 1140 790 {lab=Mreset_s1}
N 1140 850 1140 890 {lab=Mreset_s2}
N 1140 950 1140 990 {lab=Mreset_s3}
N 1430 660 1500 660 {lab=rc}
N 1500 660 1740 660 {lab=rc}
N 1740 660 1940 660 {lab=rc}
N 1500 660 1500 780 {lab=rc}
N 1740 660 1740 780 {lab=rc}
N 1540 750 1540 810 {lab=vss}
N 1780 750 1780 810 {lab=vdd}
N 1940 600 1940 660 {lab=rc}
N 1940 660 1940 720 {lab=rc}
N 1980 630 1980 660 {lab=rd_b}
N 1980 660 1980 690 {lab=rd_b}
N 1980 660 2220 660 {lab=rd_b}
N 2220 660 2420 660 {lab=rd_b}
N 2220 630 2220 660 {lab=rd_b}
N 2420 600 2420 660 {lab=rd_b}
N 2420 660 2420 720 {lab=rd_b}
N 2460 630 2460 660 {lab=rd}
N 2460 660 2460 690 {lab=rd}
N 2460 660 2560 660 {lab=rd}
N 1980 750 1980 790 {lab=Mrd2_s1}
N 2460 750 2520 750 {lab=vss}
N -40 1170 20 1170 {lab=vdd}
N 20 1170 220 1170 {lab=vdd}
N 220 1170 460 1170 {lab=vdd}
N 460 1170 660 1170 {lab=vdd}
N 660 1170 900 1170 {lab=vdd}
N 900 1170 1100 1170 {lab=vdd}
N 1100 1170 1340 1170 {lab=vdd}
N 1340 1170 1540 1170 {lab=vdd}
N 1540 1170 1780 1170 {lab=vdd}
N 1780 1170 2020 1170 {lab=vdd}
N 2020 1170 2540 1170 {lab=vdd}
N 2540 1170 2780 1170 {lab=vdd}
N 2780 1170 3020 1170 {lab=vdd}
N -40 1550 20 1550 {lab=vss}
N 20 1550 460 1550 {lab=vss}
N 460 1550 900 1550 {lab=vss}
N 900 1550 1340 1550 {lab=vss}
N 1340 1550 2020 1550 {lab=vss}
N 20 1350 20 1550 {lab=vss}
N 460 1450 460 1550 {lab=vss}
N 900 1450 900 1550 {lab=vss}
N 1340 1450 1340 1550 {lab=vss}
N -120 1260 -20 1260 {lab=fb}
N -20 1200 -20 1260 {lab=fb}
N -20 1260 -20 1320 {lab=fb}
N 20 1230 20 1260 {lab=fa}
N 20 1260 20 1290 {lab=fa}
N 20 1260 180 1260 {lab=fa}
N 180 1200 180 1260 {lab=fa}
N 180 1260 180 1320 {lab=fa}
N 180 1320 420 1320 {lab=fa}
N 220 1230 220 1260 {lab=f1}
N 220 1260 460 1260 {lab=f1}
N 460 1230 460 1260 {lab=f1}
N 460 1260 460 1290 {lab=f1}
N 460 1260 620 1260 {lab=f1}
N 460 1350 460 1390 {lab=Mf1_s1}
N 620 1200 620 1260 {lab=f1}
N 620 1260 620 1320 {lab=f1}
N 620 1320 860 1320 {lab=f1}
N 660 1230 660 1260 {lab=f2}
N 660 1260 900 1260 {lab=f2}
N 900 1230 900 1260 {lab=f2}
N 900 1260 900 1290 {lab=f2}
N 900 1260 1060 1260 {lab=f2}
N 900 1350 900 1390 {lab=Mf2_s1}
N 1060 1200 1060 1260 {lab=f2}
N 1060 1260 1060 1320 {lab=f2}
N 1060 1320 1300 1320 {lab=f2}
N 1100 1230 1100 1260 {lab=f3}
N 1100 1260 1340 1260 {lab=f3}
N 1340 1230 1340 1260 {lab=f3}
N 1340 1260 1340 1290 {lab=f3}
N 1340 1260 1400 1260 {lab=f3}
N 1340 1350 1340 1390 {lab=Mf3_s1}
N 1500 1200 1500 1260 {lab=f1}
N 1500 1260 1500 1320 {lab=f1}
N 1500 1320 1980 1320 {lab=f1}
N 1540 1230 1540 1260 {lab=d}
N 1540 1260 1780 1260 {lab=d}
N 1780 1230 1780 1260 {lab=d}
N 1780 1260 2020 1260 {lab=d}
N 2020 1230 2020 1260 {lab=d}
N 2020 1260 2020 1290 {lab=d}
N 2020 1350 2020 1390 {lab=Mfs_s1}
N 2020 1450 2020 1490 {lab=Mfs_s2}
N 2020 1260 2260 1260 {lab=d}
N 2260 1260 2500 1260 {lab=d}
N 2260 1260 2260 1450 {lab=d}
N 2260 1450 2540 1450 {lab=d}
N 2260 1450 2260 1480 {lab=d}
N 2540 1450 2540 1480 {lab=d}
N 2260 1540 2260 1560 {lab=d_t1}
N 2540 1540 2540 1560 {lab=d_t1}
N 2260 1560 2540 1560 {lab=d_t1}
N 2540 1560 2740 1560 {lab=d_t1}
N 2500 1200 2500 1260 {lab=d}
N 2500 1260 2500 1320 {lab=d}
N 2540 1230 2540 1260 {lab=d_i1}
N 2540 1260 2540 1290 {lab=d_i1}
N 2540 1260 2740 1260 {lab=d_i1}
N 2740 1200 2740 1260 {lab=d_i1}
N 2740 1260 2740 1320 {lab=d_i1}
N 2780 1230 2780 1260 {lab=d_i2}
N 2780 1260 2780 1290 {lab=d_i2}
N 2780 1260 2980 1260 {lab=d_i2}
N 2980 1200 2980 1260 {lab=d_i2}
N 2980 1260 2980 1320 {lab=d_i2}
N 3020 1230 3020 1260 {lab=dn}
N 3020 1260 3020 1290 {lab=dn}
N 3020 1260 3140 1260 {lab=dn}
N 2540 1350 2780 1350 {lab=vss}
N 2780 1350 3020 1350 {lab=vss}
N 3020 1350 3080 1350 {lab=vss}
N 2740 1500 2740 1560 {lab=d_t1}
N 2740 1560 2740 1620 {lab=d_t1}
N 2780 1530 2780 1560 {lab=d_t2}
N 2780 1560 2780 1590 {lab=d_t2}
N 2780 1560 2980 1560 {lab=d_t2}
N 2980 1500 2980 1560 {lab=d_t2}
N 2980 1560 2980 1620 {lab=d_t2}
N 3020 1530 3020 1560 {lab=dnb}
N 3020 1560 3020 1590 {lab=dnb}
N 3020 1560 3140 1560 {lab=dnb}
N 2780 1470 3020 1470 {lab=vdd}
N 3020 1470 3080 1470 {lab=vdd}
N 2780 1650 3020 1650 {lab=vss}
N 3020 1650 3080 1650 {lab=vss}
C {devices/iopin.sym} -200 -220 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -190 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -160 0 0 {name=p9 lab=en}
C {devices/ipin.sym} -120 60 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -120 1260 0 0 {name=p4 lab=fb}
C {devices/opin.sym} 3140 60 0 0 {name=p5 lab=up}
C {devices/opin.sym} 3140 360 0 0 {name=p6 lab=upb}
C {devices/opin.sym} 3140 1260 0 0 {name=p7 lab=dn}
C {devices/opin.sym} 3140 1560 0 0 {name=p8 lab=dnb}
C {pfet.sym} 0 0 2 1 {name=Mrip model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 120 0 0 {name=Mrin model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 200 0 2 1 {name=Mr1p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 440 0 2 1 {name=Mr1p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 440 120 0 0 {name=Mr1n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 440 220 0 0 {name=Mr1n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 640 0 2 1 {name=Mr2p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 880 0 2 1 {name=Mr2p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 880 120 0 0 {name=Mr2n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 880 220 0 0 {name=Mr2n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1080 0 2 1 {name=Mr3p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1320 0 2 1 {name=Mr3p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1320 120 0 0 {name=Mr3n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1320 220 0 0 {name=Mr3n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1520 0 2 1 {name=Mrsp0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1760 0 2 1 {name=Mrsp1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2000 0 2 1 {name=Mrsp2 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 120 0 0 {name=Mrsn0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 220 0 0 {name=Mrsn1 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 320 0 0 {name=Mrsn2 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 0 1200 2 1 {name=Mfip model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 1320 0 0 {name=Mfin model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 200 1200 2 1 {name=Mf1p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 440 1200 2 1 {name=Mf1p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 440 1320 0 0 {name=Mf1n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 440 1420 0 0 {name=Mf1n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 640 1200 2 1 {name=Mf2p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 880 1200 2 1 {name=Mf2p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 880 1320 0 0 {name=Mf2n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 880 1420 0 0 {name=Mf2n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1080 1200 2 1 {name=Mf3p0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1320 1200 2 1 {name=Mf3p1 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1320 1320 0 0 {name=Mf3n0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1320 1420 0 0 {name=Mf3n1 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 1520 1200 2 1 {name=Mfsp0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1760 1200 2 1 {name=Mfsp1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2000 1200 2 1 {name=Mfsp2 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 1320 0 0 {name=Mfsn0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 1420 0 0 {name=Mfsn1 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 2000 1520 0 0 {name=Mfsn2 model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 400 600 2 1 {name=Mresetp0 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 640 600 2 1 {name=Mresetp1 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 880 600 2 1 {name=Mresetp2 model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 1120 600 2 1 {name=Mresetp3 model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1120 720 0 0 {name=Mresetn0 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1120 820 0 0 {name=Mresetn1 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1120 920 0 0 {name=Mresetn2 model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1120 1020 0 0 {name=Mresetn3 model=nmos_lvt l=20n nfin=2}
C {res.sym} 1400 660 3 0 {name=Rdelay value=\{33k*res_scale\}}
C {nfet.sym} 1520 780 0 0 {name=Mcn model=nmos_lvt l=20n nfin=12}
C {pfet.sym} 1760 780 2 1 {name=Mcp model=pmos_lvt l=20n nfin=12}
C {pfet.sym} 1960 600 2 1 {name=Mrd2p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 1960 720 0 0 {name=Mrd2n model=nmos_lvt l=20n nfin=2}
C {nfet.sym} 1960 820 0 0 {name=Mrd2ne model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 2200 600 2 1 {name=Mrd2pe model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2440 600 2 1 {name=Mrd3p model=pmos_lvt l=20n nfin=3}
C {nfet.sym} 2440 720 0 0 {name=Mrd3n model=nmos_lvt l=20n nfin=3}
C {pfet.sym} 2520 0 2 1 {name=Muo1p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2520 120 0 0 {name=Muo1n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2760 0 2 1 {name=Muo2p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2760 120 0 0 {name=Muo2n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 0 2 1 {name=Muo3p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3000 120 0 0 {name=Muo3n model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 2520 310 2 1 {name=Mutn model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2240 310 2 1 {name=Mutp model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2760 300 2 1 {name=Muo4p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2760 420 0 0 {name=Muo4n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 300 2 1 {name=Muo5p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3000 420 0 0 {name=Muo5n model=nmos_lvt l=20n nfin=4}
C {pfet.sym} 2520 1200 2 1 {name=Mdo1p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2520 1320 0 0 {name=Mdo1n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2760 1200 2 1 {name=Mdo2p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2760 1320 0 0 {name=Mdo2n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 1200 2 1 {name=Mdo3p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3000 1320 0 0 {name=Mdo3n model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 2520 1510 2 1 {name=Mdtn model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 2240 1510 2 1 {name=Mdtp model=pmos_lvt l=20n nfin=2}
C {pfet.sym} 2760 1500 2 1 {name=Mdo4p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 2760 1620 0 0 {name=Mdo4n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 3000 1500 2 1 {name=Mdo5p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 3000 1620 0 0 {name=Mdo5n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} -40 -30 0 0 {name=rail1 lab=vdd}
C {devices/lab_pin.sym} -40 350 0 0 {name=rail2 lab=vss}
C {devices/lab_pin.sym} 3080 150 2 0 {name=rail3 lab=vss}
C {devices/lab_pin.sym} 3080 270 2 0 {name=rail4 lab=vdd}
C {devices/lab_pin.sym} 3080 450 2 0 {name=rail5 lab=vss}
C {devices/lab_pin.sym} 360 570 0 0 {name=rail6 lab=vdd}
C {devices/lab_pin.sym} 2520 750 2 0 {name=rail7 lab=vss}
C {devices/lab_pin.sym} -40 1170 0 0 {name=rail8 lab=vdd}
C {devices/lab_pin.sym} -40 1550 0 0 {name=rail9 lab=vss}
C {devices/lab_pin.sym} 3080 1350 2 0 {name=rail10 lab=vss}
C {devices/lab_pin.sym} 3080 1470 2 0 {name=rail11 lab=vdd}
C {devices/lab_pin.sym} 3080 1650 2 0 {name=rail12 lab=vss}
C {devices/lab_pin.sym} 1140 1050 2 0 {name=rail13 lab=vss}
C {devices/lab_pin.sym} 1540 810 2 0 {name=rail14 lab=vss}
C {devices/lab_pin.sym} 1780 810 2 0 {name=rail15 lab=vdd}
C {devices/lab_pin.sym} 1980 850 2 0 {name=rail16 lab=vss}
C {devices/lab_pin.sym} 20 0 2 0 {name=b_Mrip lab=vdd}
C {devices/lab_pin.sym} 20 120 2 0 {name=b_Mrin lab=vss}
C {devices/lab_pin.sym} 220 0 2 0 {name=b_Mr1p0 lab=vdd}
C {devices/lab_pin.sym} 460 0 2 0 {name=b_Mr1p1 lab=vdd}
C {devices/lab_pin.sym} 460 120 2 0 {name=b_Mr1n0 lab=vss}
C {devices/lab_pin.sym} 460 220 2 0 {name=b_Mr1n1 lab=vss}
C {devices/lab_pin.sym} 660 0 2 0 {name=b_Mr2p0 lab=vdd}
C {devices/lab_pin.sym} 900 0 2 0 {name=b_Mr2p1 lab=vdd}
C {devices/lab_pin.sym} 900 120 2 0 {name=b_Mr2n0 lab=vss}
C {devices/lab_pin.sym} 900 220 2 0 {name=b_Mr2n1 lab=vss}
C {devices/lab_pin.sym} 1100 0 2 0 {name=b_Mr3p0 lab=vdd}
C {devices/lab_pin.sym} 1340 0 2 0 {name=b_Mr3p1 lab=vdd}
C {devices/lab_pin.sym} 1340 120 2 0 {name=b_Mr3n0 lab=vss}
C {devices/lab_pin.sym} 1340 220 2 0 {name=b_Mr3n1 lab=vss}
C {devices/lab_pin.sym} 1540 0 2 0 {name=b_Mrsp0 lab=vdd}
C {devices/lab_pin.sym} 1780 0 2 0 {name=b_Mrsp1 lab=vdd}
C {devices/lab_pin.sym} 2020 0 2 0 {name=b_Mrsp2 lab=vdd}
C {devices/lab_pin.sym} 2020 120 2 0 {name=b_Mrsn0 lab=vss}
C {devices/lab_pin.sym} 2020 220 2 0 {name=b_Mrsn1 lab=vss}
C {devices/lab_pin.sym} 2020 320 2 0 {name=b_Mrsn2 lab=vss}
C {devices/lab_pin.sym} 20 1200 2 0 {name=b_Mfip lab=vdd}
C {devices/lab_pin.sym} 20 1320 2 0 {name=b_Mfin lab=vss}
C {devices/lab_pin.sym} 220 1200 2 0 {name=b_Mf1p0 lab=vdd}
C {devices/lab_pin.sym} 460 1200 2 0 {name=b_Mf1p1 lab=vdd}
C {devices/lab_pin.sym} 460 1320 2 0 {name=b_Mf1n0 lab=vss}
C {devices/lab_pin.sym} 460 1420 2 0 {name=b_Mf1n1 lab=vss}
C {devices/lab_pin.sym} 660 1200 2 0 {name=b_Mf2p0 lab=vdd}
C {devices/lab_pin.sym} 900 1200 2 0 {name=b_Mf2p1 lab=vdd}
C {devices/lab_pin.sym} 900 1320 2 0 {name=b_Mf2n0 lab=vss}
C {devices/lab_pin.sym} 900 1420 2 0 {name=b_Mf2n1 lab=vss}
C {devices/lab_pin.sym} 1100 1200 2 0 {name=b_Mf3p0 lab=vdd}
C {devices/lab_pin.sym} 1340 1200 2 0 {name=b_Mf3p1 lab=vdd}
C {devices/lab_pin.sym} 1340 1320 2 0 {name=b_Mf3n0 lab=vss}
C {devices/lab_pin.sym} 1340 1420 2 0 {name=b_Mf3n1 lab=vss}
C {devices/lab_pin.sym} 1540 1200 2 0 {name=b_Mfsp0 lab=vdd}
C {devices/lab_pin.sym} 1780 1200 2 0 {name=b_Mfsp1 lab=vdd}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=b_Mfsp2 lab=vdd}
C {devices/lab_pin.sym} 2020 1320 2 0 {name=b_Mfsn0 lab=vss}
C {devices/lab_pin.sym} 2020 1420 2 0 {name=b_Mfsn1 lab=vss}
C {devices/lab_pin.sym} 2020 1520 2 0 {name=b_Mfsn2 lab=vss}
C {devices/lab_pin.sym} 420 600 2 0 {name=b_Mresetp0 lab=vdd}
C {devices/lab_pin.sym} 660 600 2 0 {name=b_Mresetp1 lab=vdd}
C {devices/lab_pin.sym} 900 600 2 0 {name=b_Mresetp2 lab=vdd}
C {devices/lab_pin.sym} 1140 600 2 0 {name=b_Mresetp3 lab=vdd}
C {devices/lab_pin.sym} 1140 720 2 0 {name=b_Mresetn0 lab=vss}
C {devices/lab_pin.sym} 1140 820 2 0 {name=b_Mresetn1 lab=vss}
C {devices/lab_pin.sym} 1140 920 2 0 {name=b_Mresetn2 lab=vss}
C {devices/lab_pin.sym} 1140 1020 2 0 {name=b_Mresetn3 lab=vss}
C {devices/lab_pin.sym} 1980 600 2 0 {name=b_Mrd2p lab=vdd}
C {devices/lab_pin.sym} 1980 720 2 0 {name=b_Mrd2n lab=vss}
C {devices/lab_pin.sym} 1980 820 2 0 {name=b_Mrd2ne lab=vss}
C {devices/lab_pin.sym} 2220 600 2 0 {name=b_Mrd2pe lab=vdd}
C {devices/lab_pin.sym} 2460 600 2 0 {name=b_Mrd3p lab=vdd}
C {devices/lab_pin.sym} 2460 720 2 0 {name=b_Mrd3n lab=vss}
C {devices/lab_pin.sym} 2540 0 2 0 {name=b_Muo1p lab=vdd}
C {devices/lab_pin.sym} 2540 120 2 0 {name=b_Muo1n lab=vss}
C {devices/lab_pin.sym} 2780 0 2 0 {name=b_Muo2p lab=vdd}
C {devices/lab_pin.sym} 2780 120 2 0 {name=b_Muo2n lab=vss}
C {devices/lab_pin.sym} 3020 0 2 0 {name=b_Muo3p lab=vdd}
C {devices/lab_pin.sym} 3020 120 2 0 {name=b_Muo3n lab=vss}
C {devices/lab_pin.sym} 2540 310 2 0 {name=b_Mutn lab=vss}
C {devices/lab_pin.sym} 2260 310 2 0 {name=b_Mutp lab=vdd}
C {devices/lab_pin.sym} 2780 300 2 0 {name=b_Muo4p lab=vdd}
C {devices/lab_pin.sym} 2780 420 2 0 {name=b_Muo4n lab=vss}
C {devices/lab_pin.sym} 3020 300 2 0 {name=b_Muo5p lab=vdd}
C {devices/lab_pin.sym} 3020 420 2 0 {name=b_Muo5n lab=vss}
C {devices/lab_pin.sym} 2540 1200 2 0 {name=b_Mdo1p lab=vdd}
C {devices/lab_pin.sym} 2540 1320 2 0 {name=b_Mdo1n lab=vss}
C {devices/lab_pin.sym} 2780 1200 2 0 {name=b_Mdo2p lab=vdd}
C {devices/lab_pin.sym} 2780 1320 2 0 {name=b_Mdo2n lab=vss}
C {devices/lab_pin.sym} 3020 1200 2 0 {name=b_Mdo3p lab=vdd}
C {devices/lab_pin.sym} 3020 1320 2 0 {name=b_Mdo3n lab=vss}
C {devices/lab_pin.sym} 2540 1510 2 0 {name=b_Mdtn lab=vss}
C {devices/lab_pin.sym} 2260 1510 2 0 {name=b_Mdtp lab=vdd}
C {devices/lab_pin.sym} 2780 1500 2 0 {name=b_Mdo4p lab=vdd}
C {devices/lab_pin.sym} 2780 1620 2 0 {name=b_Mdo4n lab=vss}
C {devices/lab_pin.sym} 3020 1500 2 0 {name=b_Mdo5p lab=vdd}
C {devices/lab_pin.sym} 3020 1620 2 0 {name=b_Mdo5n lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=g_Mr1p1 lab=u}
C {devices/lab_pin.sym} 420 220 0 0 {name=g_Mr1n1 lab=u}
C {devices/lab_pin.sym} 860 0 0 0 {name=g_Mr2p1 lab=r3}
C {devices/lab_pin.sym} 860 220 0 0 {name=g_Mr2n1 lab=r3}
C {devices/lab_pin.sym} 1300 0 0 0 {name=g_Mr3p1 lab=rd}
C {devices/lab_pin.sym} 1300 220 0 0 {name=g_Mr3n1 lab=rd}
C {devices/lab_pin.sym} 1500 60 0 0 {name=g_Mrs0 lab=r1}
C {devices/lab_pin.sym} 1740 0 0 0 {name=g_Mrsp1 lab=r2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=g_Mrsp2 lab=rd}
C {devices/lab_pin.sym} 1980 220 0 0 {name=g_Mrsn1 lab=r2}
C {devices/lab_pin.sym} 1980 320 0 0 {name=g_Mrsn2 lab=rd}
C {devices/lab_pin.sym} 2220 310 0 0 {name=g_Mutp lab=vss}
C {devices/lab_pin.sym} 2500 310 0 0 {name=g_Mutn lab=vdd}
C {devices/lab_pin.sym} 420 1200 0 0 {name=g_Mf1p1 lab=d}
C {devices/lab_pin.sym} 420 1420 0 0 {name=g_Mf1n1 lab=d}
C {devices/lab_pin.sym} 860 1200 0 0 {name=g_Mf2p1 lab=f3}
C {devices/lab_pin.sym} 860 1420 0 0 {name=g_Mf2n1 lab=f3}
C {devices/lab_pin.sym} 1300 1200 0 0 {name=g_Mf3p1 lab=rd}
C {devices/lab_pin.sym} 1300 1420 0 0 {name=g_Mf3n1 lab=rd}
C {devices/lab_pin.sym} 1500 1260 0 0 {name=g_Mfs0 lab=f1}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=g_Mfsp1 lab=f2}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=g_Mfsp2 lab=rd}
C {devices/lab_pin.sym} 1980 1420 0 0 {name=g_Mfsn1 lab=f2}
C {devices/lab_pin.sym} 1980 1520 0 0 {name=g_Mfsn2 lab=rd}
C {devices/lab_pin.sym} 2220 1510 0 0 {name=g_Mdtp lab=vss}
C {devices/lab_pin.sym} 2500 1510 0 0 {name=g_Mdtn lab=vdd}
C {devices/lab_pin.sym} 380 660 0 0 {name=g_Mreset0 lab=r1}
C {devices/lab_pin.sym} 620 600 0 0 {name=g_Mresetp1 lab=r2}
C {devices/lab_pin.sym} 860 600 0 0 {name=g_Mresetp2 lab=f1}
C {devices/lab_pin.sym} 1100 600 0 0 {name=g_Mresetp3 lab=f2}
C {devices/lab_pin.sym} 1100 820 0 0 {name=g_Mresetn1 lab=r2}
C {devices/lab_pin.sym} 1100 920 0 0 {name=g_Mresetn2 lab=f1}
C {devices/lab_pin.sym} 1100 1020 0 0 {name=g_Mresetn3 lab=f2}
C {devices/lab_pin.sym} 1940 820 0 0 {name=g_Mrd2ne lab=en}
C {devices/lab_pin.sym} 2180 600 0 0 {name=g_Mrd2pe lab=en}
C {devices/lab_wire.sym} 100 60 0 0 {name=n_ra lab=ra}
C {devices/lab_wire.sym} 540 60 0 0 {name=n_r1 lab=r1}
C {devices/lab_wire.sym} 980 60 0 0 {name=n_r2 lab=r2}
C {devices/lab_pin.sym} 1400 60 2 0 {name=n_r3 lab=r3}
C {devices/lab_wire.sym} 2140 60 0 0 {name=n_u lab=u}
C {devices/lab_pin.sym} 460 170 2 0 {name=n_Mr1_s1 lab=Mr1_s1}
C {devices/lab_pin.sym} 900 170 2 0 {name=n_Mr2_s1 lab=Mr2_s1}
C {devices/lab_pin.sym} 1340 170 2 0 {name=n_Mr3_s1 lab=Mr3_s1}
C {devices/lab_pin.sym} 2020 170 2 0 {name=n_Mrs_s1 lab=Mrs_s1}
C {devices/lab_pin.sym} 2020 270 2 0 {name=n_Mrs_s2 lab=Mrs_s2}
C {devices/lab_wire.sym} 2640 60 0 0 {name=n_u_i1 lab=u_i1}
C {devices/lab_wire.sym} 2880 60 0 0 {name=n_u_i2 lab=u_i2}
C {devices/lab_wire.sym} 2640 360 0 0 {name=n_u_t1 lab=u_t1}
C {devices/lab_wire.sym} 2880 360 0 0 {name=n_u_t2 lab=u_t2}
C {devices/lab_wire.sym} 1260 660 0 0 {name=n_rst lab=rst}
C {devices/lab_pin.sym} 1140 770 2 0 {name=n_Mreset_s1 lab=Mreset_s1}
C {devices/lab_pin.sym} 1140 870 2 0 {name=n_Mreset_s2 lab=Mreset_s2}
C {devices/lab_pin.sym} 1140 970 2 0 {name=n_Mreset_s3 lab=Mreset_s3}
C {devices/lab_wire.sym} 1620 660 0 0 {name=n_rc lab=rc}
C {devices/lab_wire.sym} 2320 660 0 0 {name=n_rd_b lab=rd_b}
C {devices/lab_pin.sym} 1980 770 2 0 {name=n_Mrd2_s1 lab=Mrd2_s1}
C {devices/lab_pin.sym} 2560 660 2 0 {name=n_rd lab=rd}
C {devices/lab_wire.sym} 100 1260 0 0 {name=n_fa lab=fa}
C {devices/lab_wire.sym} 540 1260 0 0 {name=n_f1 lab=f1}
C {devices/lab_wire.sym} 980 1260 0 0 {name=n_f2 lab=f2}
C {devices/lab_pin.sym} 1400 1260 2 0 {name=n_f3 lab=f3}
C {devices/lab_wire.sym} 2140 1260 0 0 {name=n_d lab=d}
C {devices/lab_pin.sym} 460 1370 2 0 {name=n_Mf1_s1 lab=Mf1_s1}
C {devices/lab_pin.sym} 900 1370 2 0 {name=n_Mf2_s1 lab=Mf2_s1}
C {devices/lab_pin.sym} 1340 1370 2 0 {name=n_Mf3_s1 lab=Mf3_s1}
C {devices/lab_pin.sym} 2020 1370 2 0 {name=n_Mfs_s1 lab=Mfs_s1}
C {devices/lab_pin.sym} 2020 1470 2 0 {name=n_Mfs_s2 lab=Mfs_s2}
C {devices/lab_wire.sym} 2640 1260 0 0 {name=n_d_i1 lab=d_i1}
C {devices/lab_wire.sym} 2880 1260 0 0 {name=n_d_i2 lab=d_i2}
C {devices/lab_wire.sym} 2640 1560 0 0 {name=n_d_t1 lab=d_t1}
C {devices/lab_wire.sym} 2880 1560 0 0 {name=n_d_t2 lab=d_t2}
C {devices/code_shown.sym} 3340 -240 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_ra ra vss \{0.15f*wire_scale\}
Cw_ref ref vss \{0.15f*wire_scale\}
Cw_r1 r1 vss \{0.15f*wire_scale\}
Cw_u u vss \{0.15f*wire_scale\}
Cw_Mr1_s1 Mr1_s1 vss \{0.15f*wire_scale\}
Cw_r2 r2 vss \{0.15f*wire_scale\}
Cw_r3 r3 vss \{0.15f*wire_scale\}
Cw_Mr2_s1 Mr2_s1 vss \{0.15f*wire_scale\}
Cw_rd rd vss \{0.15f*wire_scale\}
Cw_Mr3_s1 Mr3_s1 vss \{0.15f*wire_scale\}
Cw_Mrs_s1 Mrs_s1 vss \{0.15f*wire_scale\}
Cw_Mrs_s2 Mrs_s2 vss \{0.15f*wire_scale\}
Cw_fa fa vss \{0.15f*wire_scale\}
Cw_fb fb vss \{0.15f*wire_scale\}
Cw_f1 f1 vss \{0.15f*wire_scale\}
Cw_d d vss \{0.15f*wire_scale\}
Cw_Mf1_s1 Mf1_s1 vss \{0.15f*wire_scale\}
Cw_f2 f2 vss \{0.15f*wire_scale\}
Cw_f3 f3 vss \{0.15f*wire_scale\}
Cw_Mf2_s1 Mf2_s1 vss \{0.15f*wire_scale\}
Cw_Mf3_s1 Mf3_s1 vss \{0.15f*wire_scale\}
Cw_Mfs_s1 Mfs_s1 vss \{0.15f*wire_scale\}
Cw_Mfs_s2 Mfs_s2 vss \{0.15f*wire_scale\}
Cw_rst rst vss \{0.15f*wire_scale\}
Cw_Mreset_s1 Mreset_s1 vss \{0.15f*wire_scale\}
Cw_Mreset_s2 Mreset_s2 vss \{0.15f*wire_scale\}
Cw_Mreset_s3 Mreset_s3 vss \{0.15f*wire_scale\}
Cw_rc rc vss \{0.15f*wire_scale\}
Cw_rd_b rd_b vss \{0.15f*wire_scale\}
Cw_en en vss \{0.15f*wire_scale\}
Cw_Mrd2_s1 Mrd2_s1 vss \{0.15f*wire_scale\}
Cw_u_i1 u_i1 vss \{0.15f*wire_scale\}
Cw_u_i2 u_i2 vss \{0.15f*wire_scale\}
Cw_up up vss \{0.15f*wire_scale\}
Cw_u_t1 u_t1 vss \{0.15f*wire_scale\}
Cw_u_t2 u_t2 vss \{0.15f*wire_scale\}
Cw_upb upb vss \{0.15f*wire_scale\}
Cw_d_i1 d_i1 vss \{0.15f*wire_scale\}
Cw_d_i2 d_i2 vss \{0.15f*wire_scale\}
Cw_dn dn vss \{0.15f*wire_scale\}
Cw_d_t1 d_t1 vss \{0.15f*wire_scale\}
Cw_d_t2 d_t2 vss \{0.15f*wire_scale\}
Cw_dnb dnb vss \{0.15f*wire_scale\}
"}
