* one lane's load on a phase buffer output

* The interpolator inputs are plain capacitors because the cell has no supply pin. A gate
* tied to vss would load only the upper half of the swing and skew the duty cycle, which
* a complementary interpolator input does not.
.subckt lane_load in vss
Croute in vss {5f*wire_scale}
Cpi0 in vss {2f*cap_scale}
Cpi1 in vss {2f*cap_scale}
Cpi2 in vss {2f*cap_scale}
Cpi3 in vss {2f*cap_scale}
.ends lane_load
