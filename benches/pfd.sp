* pfd bench: aligned, ref leading and lagging by 100 ps and by 10 ps, then a ref and an fb
* edge with enable low, and an aligned cycle after enable rises again
Vdd vdd 0 {vdd}

* ref and fb edges through a source resistance; fb lags ref by the offsets
* 0 0 0, +100 +100, -100 -100, +10 +10, -10 -10 ps in cycles 1 to 11
Vref_src ref_src 0 pwl(0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13000p 0 13020p {vdd} 15000p {vdd} 15020p 0
+ 17000p 0 17020p {vdd} 19000p {vdd} 19020p 0 21000p 0 21020p {vdd} 23000p {vdd} 23020p 0 25000p 0
+ 25020p {vdd} 27000p {vdd} 27020p 0 29000p 0 29020p {vdd} 31000p {vdd} 31020p 0 33000p 0 33020p {vdd}
+ 35000p {vdd} 35020p 0 37000p 0 37020p {vdd} 39000p {vdd} 39020p 0 41000p 0 41020p {vdd} 43000p {vdd}
+ 43020p 0 45000p 0 45020p {vdd} 47000p {vdd} 47020p 0 51000p 0 51020p {vdd} 53000p {vdd} 53020p 0)
Vfb_src fb_src 0 pwl(0 0 1000p 0 1020p {vdd} 3000p {vdd} 3020p 0 5000p 0 5020p {vdd} 7000p {vdd}
+ 7020p 0 9000p 0 9020p {vdd} 11000p {vdd} 11020p 0 13100p 0 13120p {vdd} 15100p {vdd} 15120p 0
+ 17100p 0 17120p {vdd} 19100p {vdd} 19120p 0 20900p 0 20920p {vdd} 22900p {vdd} 22920p 0 24900p 0
+ 24920p {vdd} 26900p {vdd} 26920p 0 29010p 0 29030p {vdd} 31010p {vdd} 31030p 0 33010p 0 33030p {vdd}
+ 35010p {vdd} 35030p 0 36990p 0 37010p {vdd} 38990p {vdd} 39010p 0 40990p 0 41010p {vdd} 42990p {vdd}
+ 43010p 0 46000p 0 46020p {vdd} 48000p {vdd} 48020p 0 51000p 0 51020p {vdd} 53000p {vdd} 53020p 0)
Rref ref_src ref {1k*res_scale}
Rfb fb_src fb {1k*res_scale}
Cref ref 0 {1f*cap_scale}
Cfb fb 0 {1f*cap_scale}

* enable high for cycles 1 to 11, low from 44 to 49 ns over a ref rise at 45 ns and an fb rise
* at 46 ns (1 ns of up if enabled), high again for an aligned cycle at 51 ns
Ven en 0 pwl(0 {vdd} 44000p {vdd} 44020p 0 49000p 0 49020p {vdd})

Xdut vdd 0 en ref fb up upb dn dnb pfd

* next stage as in the macro: the pump on cgm_bias, with its dummy buffer and the loop filter.
* The pump's cp_en is the PFD's enable, as the macro drives both from cp_en. vctrl starts
* mid-window from the operating point.
Vlow low 0 0
Vhigh high 0 {vdd}
Xbias vdd 0 low iref nbias pbias cgm_bias
Xpump vdd 0 low en low up upb dn dnb iref vctrl vdum low low high high low charge_pump
Xbuf vdd 0 low nbias pbias vctrl vdum cp_buffer
Xlf vctrl 0 loop_filter
.ic v(vctrl)={vdd/2} v(xlf.zero)={vdd/2} v(vdum)={vdd/2}

.tran 1p 54000p 0 2p

.control
run
let half = v(vdd)[0] / 2

* cycle 3 aligned, 5 ref leads, 7 ref lags, 9 and 11 by 10 ps; the first cycles clear
* whatever state the latches start in
meas tran up_aligned trig v(up) val=$&half td=8.5n rise=1 targ v(up) val=$&half td=8.5n fall=1
meas tran dn_aligned trig v(dn) val=$&half td=8.5n rise=1 targ v(dn) val=$&half td=8.5n fall=1
meas tran up_lead trig v(up) val=$&half td=16.5n rise=1 targ v(up) val=$&half td=16.5n fall=1
meas tran dn_lead trig v(dn) val=$&half td=16.5n rise=1 targ v(dn) val=$&half td=16.5n fall=1
meas tran up_lag trig v(up) val=$&half td=24.5n rise=1 targ v(up) val=$&half td=24.5n fall=1
meas tran dn_lag trig v(dn) val=$&half td=24.5n rise=1 targ v(dn) val=$&half td=24.5n fall=1
meas tran up_lead_small trig v(up) val=$&half td=32.5n rise=1 targ v(up) val=$&half td=32.5n fall=1
meas tran dn_lead_small trig v(dn) val=$&half td=32.5n rise=1 targ v(dn) val=$&half td=32.5n fall=1
meas tran up_lag_small trig v(up) val=$&half td=40.5n rise=1 targ v(up) val=$&half td=40.5n fall=1
meas tran dn_lag_small trig v(dn) val=$&half td=40.5n rise=1 targ v(dn) val=$&half td=40.5n fall=1

* enable low: the highest level of up or dn, and the deepest drop of upb or dnb, from the
* fall of enable to its rise
meas tran off_up max v(up) from=44.02n to=49n
meas tran off_dn max v(dn) from=44.02n to=49n
meas tran off_upb min v(upb) from=44.02n to=49n
meas tran off_dnb min v(dnb) from=44.02n to=49n
* the aligned cycle after enable rises, against the aligned cycle 3
meas tran up_reenabled trig v(up) val=$&half td=50.5n rise=1 targ v(up) val=$&half td=50.5n fall=1
meas tran dn_reenabled trig v(dn) val=$&half td=50.5n rise=1 targ v(dn) val=$&half td=50.5n fall=1

* complements against their outputs, aligned cycle
meas tran up_skew_on trig v(up) val=$&half td=8.5n rise=1 targ v(upb) val=$&half td=8.5n fall=1
meas tran up_skew_off trig v(up) val=$&half td=8.5n fall=1 targ v(upb) val=$&half td=8.5n rise=1
meas tran dn_skew_on trig v(dn) val=$&half td=8.5n rise=1 targ v(dnb) val=$&half td=8.5n fall=1
meas tran dn_skew_off trig v(dn) val=$&half td=8.5n fall=1 targ v(dnb) val=$&half td=8.5n rise=1

let widths = vector(2)
let widths[0] = up_aligned
let widths[1] = dn_aligned
let width_min_ps = 1e12 * vecmin(widths)
let width_max_ps = 1e12 * vecmax(widths)
let lead_diff_ps = 1e12 * (up_lead - dn_lead)
let lag_diff_ps = 1e12 * (up_lag - dn_lag)
* slope of the width difference across +-10 ps, 1 with no dead zone
let small_gain = 1e12 * ((up_lead_small - dn_lead_small) - (up_lag_small - dn_lag_small)) / 20
let skews = vector(4)
let skews[0] = abs(up_skew_on)
let skews[1] = abs(up_skew_off)
let skews[2] = abs(dn_skew_on)
let skews[3] = abs(dn_skew_off)
let complement_skew_ps = 1e12 * vecmax(skews)
let offs = vector(4)
let offs[0] = off_up
let offs[1] = off_dn
let offs[2] = v(vdd)[0] - off_upb
let offs[3] = v(vdd)[0] - off_dnb
let disabled_peak_mv = 1e3 * vecmax(offs)
let changes = vector(2)
let changes[0] = abs(up_reenabled - up_aligned)
let changes[1] = abs(dn_reenabled - dn_aligned)
let reenabled_change_ps = 1e12 * vecmax(changes)

* load pump alive: vctrl jumps up across the lead cycle's extra 100 ps of up and down across
* the lag cycle's extra dn. A dead bias or swapped outputs give no figures, so every row fails.
meas tran vctrl_lead_before find v(vctrl) at=16.9n
meas tran vctrl_lead_after find v(vctrl) at=17.4n
meas tran vctrl_lag_before find v(vctrl) at=24.9n
meas tran vctrl_lag_after find v(vctrl) at=25.4n
let pump_lead_mv = 1e3 * (vctrl_lead_after - vctrl_lead_before)
let pump_lag_mv = 1e3 * (vctrl_lag_after - vctrl_lag_before)
echo "load pump step: lead $&pump_lead_mv mV, lag $&pump_lag_mv mV"
* A dead or reversed load pump moves vctrl by well under 1 mV. The pump at 13.6 uA moves it
* by about 2 to 4 mV per pulse pair, a quarter of what it did at 50 uA.
if (pump_lead_mv gt 1) & (pump_lag_mv lt -1)
  print width_min_ps width_max_ps lead_diff_ps lag_diff_ps small_gain complement_skew_ps
  print disabled_peak_mv reenabled_change_ps
  print pump_lead_mv pump_lag_mv
else
  echo "the load pump did not move vctrl both ways, no figures"
end
echo datring_run_complete
.endc
.end
