* cgm_bias start-up from the zero-current state
xbias vdd 0 pd iref nbias pbias cgm_bias
vsup vdd 0 {vdd}

* pd released at 20 ns through an inverter, low for the operating point
vpdb pdb 0 dc {vdd} pwl(0 0 20n 0 20.05n {vdd})
Npdp pd pdb vdd vdd pmos_rvt l=20n nfin=2
Npdn pd pdb 0 0 nmos_rvt l=20n nfin=2

* receivers: pump at code 16 with its filter, cp_buffer, vi_stage mirror gates
xcp vdd 0 pd 0 0 0 vdd 0 vdd iref vctrl vdum 0 0 0 0 vdd charge_pump
xbuf vdd 0 pd nbias pbias vctrl vdum cp_buffer
xlf vctrl 0 loop_filter
Nring1 vdd iref 0 0 nmos_rvt l=40n nfin=16
Nring2 vdd iref 0 0 nmos_rvt l=40n nfin=16

* unit current probe
Nunit out iref 0 0 nmos_rvt l=40n nfin=4
vout out 0 {vdd/2}

.control
* running reference from the operating point with pd low
op
let iref_dc = -1e6 * i(vout)
set running = $&iref_dc
echo "iref_running_ua = $running"

* Start-up transient from all nodes at zero, pd high until 20 ns. The run ends 220 ns after
* the release, so a current that never settles reads above the 200 ns limit. At a 100 ps
* step the release stopped with "timestep too small".
tran 20p 240n uic
let unit = -1e6 * i(vout)
let final = unit[length(unit) - 1]
let outside = abs(unit - $running) gt (0.02 * $running)
let late = vecmax(time * outside)
let settle = 1e9 * late - 20
echo "iref_final_ua = $&final"
if $running gt 0.5
  echo "settle_ns = $&settle"
end
echo datring_run_complete
.endc
.end
