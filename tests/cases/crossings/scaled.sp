* crossing header check: a resistor scaled by the case and the filter cell
.include $ROOT/tests/cases/crossings/probe.sp
Vsource in 0 1
Rprobe in 0 {1k*res_scale}
Xfilter in 0 loop_filter
.control
op
let current = -1000 * i(Vsource)
echo "current_ma = $&current"
print current
echo datring_run_complete
.endc
.end
