v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=out}
C {pfet.sym} 0 0 0 0 {name=M1p model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {one unit, ring load} 90 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=M1n model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=x}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {one unit, ring load} 90 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=M2p model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=x}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {sharp clock for TSPC} 90 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=M2n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 450 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 20 510 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vss}
T {sharp clock for TSPC} 90 470 0 0 0.2 0.2 {}
C {cap.sym} 0 640 0 0 {name=Cw_x value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 610 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 0 670 0 0 {name=l18 lab=vss}
C {cap.sym} 0 800 0 0 {name=Cw_in value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 770 0 0 {name=l19 lab=in}
C {devices/lab_pin.sym} 0 830 0 0 {name=l20 lab=vss}
C {cap.sym} 0 960 0 0 {name=Cw_out value=\{0.15f*wire_scale\}}
C {devices/lab_pin.sym} 0 930 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 0 990 0 0 {name=l22 lab=vss}
