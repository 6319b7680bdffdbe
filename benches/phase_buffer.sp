* phase_buffer bench: one buffer and its lane load, fed like a ring node at 4 GHz
.include $ROOT/spice/lane_load.sp
.include $ROOT/spice/tap_load.sp

* The buffer has its own supply so that its current is measured alone. Supplies ramp up
* from zero because the dynamic nodes of the tap load leave the operating point open.
Vdd vdd 0 pwl(0 0 200p {vdd})
Vbuf vbuf 0 pwl(0 0 200p {vdd})
Vpd pd 0 pwl(0 0 3500p 0 3520p {vdd})

* ring-like node: ramp through a source resistance, node capacitance, tap buffer and its load
Vsrc src 0 pwl(0 0 10p 0 35p {vdd} 135p {vdd} 160p 0 260p 0 285p {vdd} 385p {vdd} 410p 0 510p 0
+ 535p {vdd} 635p {vdd} 660p 0 760p 0 785p {vdd} 885p {vdd} 910p 0 1010p 0 1035p {vdd} 1135p {vdd}
+ 1160p 0 1260p 0 1285p {vdd} 1385p {vdd} 1410p 0 1510p 0 1535p {vdd} 1635p {vdd} 1660p 0 1760p 0
+ 1785p {vdd} 1885p {vdd} 1910p 0 2010p 0 2035p {vdd} 2135p {vdd} 2160p 0 2260p 0 2285p {vdd}
+ 2385p {vdd} 2410p 0 2510p 0 2535p {vdd} 2635p {vdd} 2660p 0 2760p 0 2785p {vdd} 2885p {vdd}
+ 2910p 0 3010p 0 3035p {vdd} 3135p {vdd} 3160p 0 3260p 0 3285p {vdd} 3385p {vdd} 3410p 0 3510p 0
+ 3535p {vdd} 3635p {vdd} 3660p 0 3760p 0 3785p {vdd} 3885p {vdd} 3910p 0 4010p 0 4035p {vdd}
+ 4135p {vdd} 4160p 0 4260p 0 4285p {vdd} 4385p {vdd} 4410p 0 4510p 0 4535p {vdd} 6000p {vdd}
+ 6025p 0)
Rsrc src in {2k*res_scale}
Cnode in 0 {5f*cap_scale}
Xtap vdd 0 in tap tap_buffer
Xtap_load vdd 0 tap tap_load

Xdut vbuf 0 pd in out phase_buffer
Xlane out 0 lane_load

.options reltol=1e-4
.tran 0.5p 7500p 0 1p

.control
run
let supply = vecmax(v(vdd))
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply
let ibuf = -i(Vbuf)

* edges 6 to 9, after the start-up
meas tran delay_rise trig v(in) val=$&half rise=6 targ v(out) val=$&half rise=6
meas tran delay_fall trig v(in) val=$&half fall=6 targ v(out) val=$&half fall=6
meas tran in_span trig v(in) val=$&half rise=6 targ v(in) val=$&half fall=9
meas tran in_period trig v(in) val=$&half rise=6 targ v(in) val=$&half rise=9
meas tran out_span trig v(out) val=$&half rise=6 targ v(out) val=$&half fall=9
meas tran out_period trig v(out) val=$&half rise=6 targ v(out) val=$&half rise=9
meas tran out_rise trig v(out) val=$&low rise=6 targ v(out) val=$&high rise=6
meas tran out_fall trig v(out) val=$&high fall=6 targ v(out) val=$&low fall=6
meas tran active_current avg ibuf from=1250p to=3250p

* power-down, input held high and then low
meas tran pd_level_high max v(out) from=5000p to=6000p
meas tran pd_level_low max v(out) from=6500p to=7500p
meas tran pd_current_high avg ibuf from=5000p to=6000p
meas tran pd_current_low avg ibuf from=6500p to=7500p

let delay_ps = 0.5e12 * (delay_rise + delay_fall)
let skew_ps = 1e12 * (delay_rise - delay_fall)
* span is three periods and one high time
let duty_pct = 300 * (out_span - out_period) / out_period
let in_duty_pct = 300 * (in_span - in_period) / in_period
let duty_error_pct = abs(duty_pct - in_duty_pct)
let edge_ps = 0.5e12 * (out_rise + out_fall)
let power_uw = 1e6 * active_current * supply
let levels = vector(2)
let levels[0] = pd_level_high
let levels[1] = pd_level_low
let pd_level_mv = 1e3 * vecmax(levels)
* Magnitudes, so that a current flowing back into the supply can't read as a small one. Its
* size costs the same leakage whichever way it flows.
let currents = vector(2)
let currents[0] = abs(pd_current_high)
let currents[1] = abs(pd_current_low)
let pd_current_ua = 1e6 * vecmax(currents)
print delay_ps skew_ps duty_pct duty_error_pct edge_ps power_uw pd_level_mv pd_current_ua

* Mismatch, linear estimate: each device of the buffer in turn gets a 30 mV threshold step,
* and the edge shifts, scaled to 10 mV sigma, add in squares. The list must hold every device.
set level = "$&half"
set sum_rise = 0
set sum_fall = 0
set sum_width = 0
tran 0.5p 750p 0 1p
meas tran base_rise trig v(in) val=$level rise=3 targ v(out) val=$level rise=3
meas tran base_fall trig v(in) val=$level fall=3 targ v(out) val=$level fall=3
set rise0 = "$&base_rise"
set fall0 = "$&base_fall"
set devices = ( n.xdut.nm1p[1] n.xdut.nm1n[1] n.xdut.nm1p[2] n.xdut.nm1n[2] n.xdut.nm1p[3] n.xdut.nm1n[3] n.xdut.nm1p[4] n.xdut.nm1n[4] n.xdut.nm1p[5] n.xdut.nm1n[5] n.xdut.nm1p[6] n.xdut.nm1n[6] n.xdut.nm1p[7] n.xdut.nm1n[7] n.xdut.nnm1p[8] n.xdut.nnm1n[8] n.xdut.nm2e[1] n.xdut.nm2p[1] n.xdut.nm2n[1] n.xdut.nm2e[2] n.xdut.nm2p[2] n.xdut.nm2n[2] n.xdut.nm2e[3] n.xdut.nm2p[3] n.xdut.nm2n[3] n.xdut.nm2e[4] n.xdut.nm2p[4] n.xdut.nm2n[4] n.xdut.nm2e[5] n.xdut.nm2p[5] n.xdut.nm2n[5] n.xdut.nnm2e[6] n.xdut.nnm2p[6] n.xdut.nnm2n[6] n.xdut.nm2d )
foreach dev $devices
  alter $dev delvtrand=0.03
  tran 0.5p 1000p 0 1p
  meas tran step_rise trig v(in) val=$level rise=3 targ v(out) val=$level rise=3
  meas tran step_fall trig v(in) val=$level fall=3 targ v(out) val=$level fall=3
  let shift_rise = (step_rise - $rise0) / 3
  let shift_fall = (step_fall - $fall0) / 3
  let total_rise = $sum_rise + shift_rise^2
  let total_fall = $sum_fall + shift_fall^2
  let total_width = $sum_width + (shift_fall - shift_rise)^2
  set sum_rise = "$&total_rise"
  set sum_fall = "$&total_fall"
  set sum_width = "$&total_width"
  alter $dev delvtrand=0
end
let sigma_edge = vector(2)
let sigma_edge[0] = sqrt($sum_rise)
let sigma_edge[1] = sqrt($sum_fall)
* two buffers set one spacing
let spacing_sigma_ps = 1e12 * sqrt(2) * vecmax(sigma_edge)
let duty_sigma_pct = 100 * sqrt($sum_width) / 250p
let devices_stepped = $#devices
print spacing_sigma_ps duty_sigma_pct devices_stepped
echo datring_run_complete
.endc
.end
