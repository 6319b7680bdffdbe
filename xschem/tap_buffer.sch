v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buffer: ring node to the divider clock} -140 -250 0 0 0.4 0.4 {}
T {one unit, ring load} -80 -130 0 0 0.2 0.2 {}
T {sharp clock for TSPC} 140 -130 0 0 0.2 0.2 {}
N -140 0 -20 0 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N 20 -30 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 0 200 0 {lab=x}
N 200 -60 200 0 {lab=x}
N 200 0 200 60 {lab=x}
N 240 -30 240 0 {lab=out}
N 240 0 240 30 {lab=out}
N 240 0 360 0 {lab=out}
C {devices/iopin.sym} -140 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -140 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -140 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 360 0 0 0 {name=p4 lab=out}
C {pfet.sym} 0 -60 2 1 {name=M1p model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 60 0 0 {name=M1n model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 220 -60 2 1 {name=M2p model=pmos_lvt l=20n nfin=4}
C {nfet.sym} 220 60 0 0 {name=M2n model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 240 -90 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -60 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 90 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 240 60 2 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} 120 0 0 0 {name=l9 lab=x}
C {devices/code_shown.sym} -140 170 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_in in vss \{0.15f*wire_scale\}
Cw_x x vss \{0.15f*wire_scale\}
Cw_out out vss \{0.15f*wire_scale\}
"}
