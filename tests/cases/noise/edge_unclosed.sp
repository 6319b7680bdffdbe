* a subcircuit that never ends
.subckt inv vdd vss a y
NMp y a vdd vdd pmos_lvt l=20n nfin=2
