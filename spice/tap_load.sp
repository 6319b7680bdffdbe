* load for the dummy tap buffers on p1 to p7

* A spare tspc_div2 is the exact clock-pin load of the real divider, state by state.
* Its outputs carry their own wire loads but not div678's clock input.
.subckt tap_load vdd vss in
Xdiv vdd vss in q qb tspc_div2
.ends tap_load
