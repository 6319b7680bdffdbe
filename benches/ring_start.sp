* ring start from the latched state, bands 0 and 15, vctrl at the top of the window
.include $ROOT/spice/vco.sp
.include $ROOT/spice/lane_load.sp
.include $ROOT/spice/tap_load.sp
.param band=0

* The tap loads have their own supply, which ramps up from zero because their dynamic
* nodes leave the operating point open.
Vdd vdd 0 {vdd}
Vtap vtap 0 pwl(0 0 200p {vdd})
Vpd pdin 0 0
Rpd pdin pd {1k*res_scale}

* bias
Xbias vdd 0 pd iref nbias pbias cgm_bias

* vctrl at the top of the window, band code from its drivers
Vctrl vsrc 0 {vdd-0.2}
Rctrl vsrc vctrl {100*res_scale}
Cctrl vctrl 0 {0.3p*cap_scale}
Vb0 b0s 0 {vdd*band/15}
Vbb0 bb0s 0 {vdd*(1-band/15)}
Rb0 b0s b0 {1k*res_scale}
Rb1 b0s b1 {1k*res_scale}
Rb2 b0s b2 {1k*res_scale}
Rb3 b0s b3 {1k*res_scale}
Rbb0 bb0s bb0 {1k*res_scale}
Rbb1 bb0s bb1 {1k*res_scale}
Rbb2 bb0s bb2 {1k*res_scale}
Rbb3 bb0s bb3 {1k*res_scale}

Vpreset preset 0 0
Xvco vdd 0 pd vctrl iref preset b0 b1 b2 b3 bb0 bb1 bb2 bb3 p0 p1 p2 p3 p4 p5 p6 p7 vco

* phase buffers into their lanes, tap buffers into divider-like loads
Xbuf0 vdd 0 pd p0 out0 phase_buffer
Xbuf1 vdd 0 pd p1 out1 phase_buffer
Xbuf2 vdd 0 pd p2 out2 phase_buffer
Xbuf3 vdd 0 pd p3 out3 phase_buffer
Xbuf4 vdd 0 pd p4 out4 phase_buffer
Xbuf5 vdd 0 pd p5 out5 phase_buffer
Xbuf6 vdd 0 pd p6 out6 phase_buffer
Xbuf7 vdd 0 pd p7 out7 phase_buffer
Xlane0 out0 0 lane_load
Xlane1 out1 0 lane_load
Xlane2 out2 0 lane_load
Xlane3 out3 0 lane_load
Xlane4 out4 0 lane_load
Xlane5 out5 0 lane_load
Xlane6 out6 0 lane_load
Xlane7 out7 0 lane_load
Xtap0 vdd 0 p0 tap0 tap_buffer
Xtap1 vdd 0 p1 tap1 tap_buffer
Xtap2 vdd 0 p2 tap2 tap_buffer
Xtap3 vdd 0 p3 tap3 tap_buffer
Xtap4 vdd 0 p4 tap4 tap_buffer
Xtap5 vdd 0 p5 tap5 tap_buffer
Xtap6 vdd 0 p6 tap6 tap_buffer
Xtap7 vdd 0 p7 tap7 tap_buffer
Xtapload0 vtap 0 tap0 tap_load
Xtapload1 vtap 0 tap1 tap_load
Xtapload2 vtap 0 tap2 tap_load
Xtapload3 vtap 0 tap3 tap_load
Xtapload4 vtap 0 tap4 tap_load
Xtapload5 vtap 0 tap5 tap_load
Xtapload6 vtap 0 tap6 tap_load
Xtapload7 vtap 0 tap7 tap_load

* Latched state: outp = outn in every stage, high and low in turn. A 10 mV difference
* between the two outputs of each stage stands in for noise and mismatch, since an exactly
* symmetric circuit stays on an unstable balance point in simulation.
.ic v(p0)={vdd} v(p4)={vdd-0.01} v(p1)=0 v(p5)=0.01 v(p2)={vdd} v(p6)={vdd-0.01} v(p3)=0 v(p7)=0.01

* Each band runs long enough for several steady cycles after the start, and writes
* stage 0's outputs for benches/ring_start.py, which measures the cycles lost. Band 15 runs
* more than twice as fast as band 0, so a shorter run holds as many cycles. At tt the
* cycles lost from runs cut to 2.25 and 1.1 ns agreed with those of 4 and 2.5 ns within
* 0.0002, so 3 and 1.5 ns leave room for a slower corner.
.control
alterparam band=0
reset
tran 2p 3n 0 2p
wrdata ring_start_b0.dat v(p0) v(p4)
alterparam band=15
reset
tran 2p 1.5n 0 2p
wrdata ring_start_b15.dat v(p0) v(p4)
echo datring_run_complete
.endc
.end
