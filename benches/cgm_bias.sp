* cgm_bias reference current over temperature
xbias vdd 0 pd iref nbias pbias cgm_bias
vsup vdd 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k

* receiver units, as the ring and pump mirror iref
Nunit out iref 0 0 nmos_rvt l=40n nfin=4
vout out 0 {vdd/2}
Nload1 vdd iref 0 0 nmos_rvt l=40n nfin=4
Nload2 vdd iref 0 0 nmos_rvt l=40n nfin=4

.control
dc temp -40 125 5
let unit = -1e6 * i(vout)
let peak = vecmax(unit)
let floor = vecmin(unit)
let cold = unit[0]
let room = unit[13]
let hot = unit[33]
let spread = 100 * (peak - floor) / (peak + floor)
echo "iref_cold_ua = $&cold"
echo "iref_room_ua = $&room"
echo "iref_hot_ua = $&hot"
echo "iref_spread_pct = $&spread"
echo datring_run_complete
.endc
.end
