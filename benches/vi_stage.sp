* vi_stage slope over the control window, ring stages as its load
Vdd vdd 0 {vdd}
Vpd pdin 0 0
Rpd pdin pd 1k

* bias
Xbias vdd 0 pd iref nbias pbias cgm_bias

* vctrl from a low-impedance driver
Vctrl vsrc 0 0.35
Rctrl vsrc vctrl 100
Vpreset preset 0 0
Xdut vdd 0 pd vctrl iref preset vbn vbp vi_stage

* the four ring stages on vbn and vbp, band 8
Vb0 bl 0 0
Vb1 bh 0 {vdd}
Xs0 vdd 0 p7 p3 p0 p4 vbn vbp bl bl bl bh bh bh bh bl ring_stage
Xs1 vdd 0 p0 p4 p1 p5 vbn vbp bl bl bl bh bh bh bh bl ring_stage
Xs2 vdd 0 p1 p5 p2 p6 vbn vbp bl bl bl bh bh bh bh bl ring_stage
Xs3 vdd 0 p2 p6 p3 p7 vbn vbp bl bl bl bh bh bh bh bl ring_stage

* one ring starving unit of each kind, drain held at mid-supply
Nprobe_n dn vbn 0 0 nmos_rvt l=40n nfin=2
Vprobe_n dn 0 {vdd/2}
Nprobe_p dp vbp vdd vdd pmos_rvt l=40n nfin=2
Vprobe_p dp 0 {vdd/2}

.control
* swept downward: the operating point at 0.15 V failed to converge at ff_cold
dc Vctrl 0.6 0.15 -0.005
let in = -i(Vprobe_n)
let ip = i(Vprobe_p)
let sn = deriv(in)
let sp = deriv(ip)

* window 0.2 V to vdd - 0.2 V, its central 60% and its middle
let sweep = v(vsrc)
let supply = v(vdd)[0]
let top = supply - 0.2
let clo = 0.2 + 0.2 * (top - 0.2)
let chi = top - 0.2 * (top - 0.2)
let inwin = (sweep ge 0.2 - 1e-6) * (sweep le top + 1e-6)
let incen = (sweep ge clo) * (sweep le chi)
let atmid = abs(sweep - supply / 2) lt 0.0026
let n_mid = mean(sn * atmid) / mean(atmid)
let p_mid = mean(sp * atmid) / mean(atmid)

* worst relative departure from the mid-window slope, either unit
let rn = sn / n_mid - 1
let rp = sp / p_mid - 1
let dev = abs(rn) * (abs(rn) ge abs(rp)) + abs(rp) * (abs(rn) lt abs(rp))
let window = 100 * vecmax(dev * inwin)
let center = 100 * vecmax(dev * incen)
let slope = n_mid * 1e6
echo "slope_spread_window_pct = $&window"
echo "slope_spread_center_pct = $&center"
echo "slope_mid_ua_per_v = $&slope"
echo datring_run_complete
.endc
.end
