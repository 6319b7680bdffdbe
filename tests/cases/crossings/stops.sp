* a deck that never reaches its end mark
Vsource in 0 1
Rprobe in 0 {1k*res_scale}
.control
op
echo "current_ma = 1.0"
.endc
.end
