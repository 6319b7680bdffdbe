* yardstick: 31-stage inverter ring of fixed work, for scaling CPU times between machines
.include $MODELS/7nm_TT.pm
.temp 25

.subckt inverter in out vdd
Nn out in 0 0 nmos_lvt l=20n nfin=3
Np out in vdd vdd pmos_lvt l=20n nfin=3
Cload out 0 1f
.ends

Vdd vdd 0 0.7
X0 n0 n1 vdd inverter
X1 n1 n2 vdd inverter
X2 n2 n3 vdd inverter
X3 n3 n4 vdd inverter
X4 n4 n5 vdd inverter
X5 n5 n6 vdd inverter
X6 n6 n7 vdd inverter
X7 n7 n8 vdd inverter
X8 n8 n9 vdd inverter
X9 n9 n10 vdd inverter
X10 n10 n11 vdd inverter
X11 n11 n12 vdd inverter
X12 n12 n13 vdd inverter
X13 n13 n14 vdd inverter
X14 n14 n15 vdd inverter
X15 n15 n16 vdd inverter
X16 n16 n17 vdd inverter
X17 n17 n18 vdd inverter
X18 n18 n19 vdd inverter
X19 n19 n20 vdd inverter
X20 n20 n21 vdd inverter
X21 n21 n22 vdd inverter
X22 n22 n23 vdd inverter
X23 n23 n24 vdd inverter
X24 n24 n25 vdd inverter
X25 n25 n26 vdd inverter
X26 n26 n27 vdd inverter
X27 n27 n28 vdd inverter
X28 n28 n29 vdd inverter
X29 n29 n30 vdd inverter
X30 n30 n0 vdd inverter

.ic v(n0)=0
.options method=trap

.control
tran 1p 20n
meas tran period trig v(n0) val=0.35 rise=3 targ v(n0) val=0.35 rise=4
echo datring_run_complete
.endc
.end
