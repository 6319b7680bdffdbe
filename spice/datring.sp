* datring analog macro
.subckt datring vdd vss pd ref fb slip cp_en preset ndiv0 ndiv1 b0 b1 b2 b3 bb0 bb1 bb2 bb3
+ t0 t1 t2 t3 t4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl

* bias
xbias vdd vss pd iref nbias pbias cgm_bias

* ring
xvco vdd vss pd vctrl iref preset b0 b1 b2 b3 bb0 bb1 bb2 bb3 p0 p1 p2 p3 p4 p5 p6 p7 vco

* phase outputs
xph0 vdd vss pd p0 ph0 phase_buffer
xph1 vdd vss pd p1 ph1 phase_buffer
xph2 vdd vss pd p2 ph2 phase_buffer
xph3 vdd vss pd p3 ph3 phase_buffer
xph4 vdd vss pd p4 ph4 phase_buffer
xph5 vdd vss pd p5 ph5 phase_buffer
xph6 vdd vss pd p6 ph6 phase_buffer
xph7 vdd vss pd p7 ph7 phase_buffer

* divider tap
xtap0 vdd vss p0 tap0 tap_buffer
xdiv vdd vss tap0 ndiv0 ndiv1 fb slip divider

* Dummy taps load p1 to p7 exactly as the divider loads p0, so every ring node sees the same load.
xtap1 vdd vss p1 tap1 tap_buffer
xtap2 vdd vss p2 tap2 tap_buffer
xtap3 vdd vss p3 tap3 tap_buffer
xtap4 vdd vss p4 tap4 tap_buffer
xtap5 vdd vss p5 tap5 tap_buffer
xtap6 vdd vss p6 tap6 tap_buffer
xtap7 vdd vss p7 tap7 tap_buffer
xdummy1 vdd vss tap1 tap_load
xdummy2 vdd vss tap2 tap_load
xdummy3 vdd vss tap3 tap_load
xdummy4 vdd vss tap4 tap_load
xdummy5 vdd vss tap5 tap_load
xdummy6 vdd vss tap6 tap_load
xdummy7 vdd vss tap7 tap_load

* loop
xpfd vdd vss cp_en ref fb up upb dn dnb pfd
xcp vdd vss pd cp_en preset up upb dn dnb iref vctrl vdum t0 t1 t2 t3 t4 charge_pump
xbuf vdd vss pd nbias pbias vctrl vdum cp_buffer
xlf vctrl vss loop_filter
.ends datring
