* eight-phase ring oscillator with its V-to-I stage
.subckt vco vdd vss pd vctrl iref preset b0 b1 b2 b3 bb0 bb1 bb2 bb3 p0 p1 p2 p3 p4 p5 p6 p7

* starving bias
xvi vdd vss pd vctrl iref preset vbn vbp vi_stage

* four stages, p(k+1) lags p(k) by 45 degrees
* stage k drives p(k) and p(k+4); the last pair enters stage 0 crossed
xs0 vdd vss p7 p3 p0 p4 vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage
xs1 vdd vss p0 p4 p1 p5 vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage
xs2 vdd vss p1 p5 p2 p6 vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage
xs3 vdd vss p2 p6 p3 p7 vbn vbp b0 b1 b2 b3 bb0 bb1 bb2 bb3 ring_stage

.ends vco
