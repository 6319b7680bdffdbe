v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer: ring phase to lane, pd drives out low} -200 -360 0 0 0.4 0.4 {}
T {Units are repeated because the 10 mV offset is per device and the units average it.} -200 -310 0 0 0.2 0.2 {}
T {eight units, same fins p and n} -80 -140 0 0 0.2 0.2 {}
T {pd header, wide against stack loss} 420 -200 0 0 0.2 0.2 {}
T {x next to output, sets rise} 420 -80 0 0 0.2 0.2 {}
T {sets fall; skew flat over corners} 180 120 0 0 0.2 0.2 {}
T {holds out low in pd} 440 120 0 0 0.2 0.2 {}
N -200 0 -20 0 {lab=in}
N -20 -60 -20 0 {lab=in}
N -20 0 -20 60 {lab=in}
N 20 -30 20 0 {lab=x}
N 20 0 20 30 {lab=x}
N 20 0 200 0 {lab=x}
N 200 -60 200 0 {lab=x}
N 200 0 200 60 {lab=x}
N -200 -180 200 -180 {lab=pd}
N 240 -150 240 -120 {lab=mid}
N 240 -120 240 -90 {lab=mid}
N 240 -30 240 0 {lab=out}
N 240 0 240 30 {lab=out}
N 240 0 480 0 {lab=out}
N 480 0 480 30 {lab=out}
N 480 0 600 0 {lab=out}
C {devices/iopin.sym} -200 -260 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -230 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=pd}
C {devices/ipin.sym} -200 0 0 0 {name=p4 lab=in}
C {devices/opin.sym} 600 0 0 0 {name=p5 lab=out}
C {pfet.sym} 0 -60 2 1 {name=NM1p[8:1] model=pmos_lvt l=20n nfin=2}
C {nfet.sym} 0 60 0 0 {name=NM1n[8:1] model=nmos_lvt l=20n nfin=2}
C {pfet.sym} 220 -180 2 1 {name=NM2e[6:1] model=pmos_lvt l=20n nfin=9}
C {pfet.sym} 220 -60 2 1 {name=NM2p[6:1] model=pmos_lvt l=20n nfin=5}
C {nfet.sym} 220 60 0 0 {name=NM2n[6:1] model=nmos_lvt l=20n nfin=4}
C {nfet.sym} 460 60 0 0 {name=M2d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 20 -90 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -60 2 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 90 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 60 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 240 -210 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 240 -180 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -120 2 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 240 -60 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 240 90 2 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 240 60 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 440 60 0 0 {name=l11 lab=pd}
C {devices/lab_pin.sym} 480 90 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 480 60 2 0 {name=l13 lab=vss}
C {devices/lab_wire.sym} 110 0 0 0 {name=l14 lab=x}
C {devices/code_shown.sym} -200 190 0 0 {name=wire_loads only_toplevel=false value="
* wire loads, one a net
Cw_in in vss \{0.15f*wire_scale\}
Cw_pd pd vss \{0.15f*wire_scale\}
Cw_x x vss \{0.15f*wire_scale\}
Cw_mid mid vss \{0.15f*wire_scale\}
Cw_out out vss \{0.15f*wire_scale\}
"}
