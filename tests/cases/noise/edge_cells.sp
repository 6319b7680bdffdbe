* two inverters behind a NAND, and a cell that holds them, for the edge tracer
.subckt inv vdd vss a y
NMp y a vdd vdd pmos_lvt l=20n nfin=2
NMn y a vss vss nmos_lvt l=20n nfin=2
Cw_y y vss {0.15f*wire_scale}
.ends inv
.subckt nand2 vdd vss a b y
NMpa y a vdd vdd pmos_lvt l=20n nfin=2
NMpb y b vdd vdd pmos_lvt l=20n nfin=2
NMna y a mid vss nmos_lvt l=20n nfin=2
NMnb mid b vss vss nmos_lvt l=20n nfin=2
.ends nand2
.subckt chain vdd vss in en out
Xg vdd vss in en g nand2
Rd g gd {1k*res_scale}
X1 vdd vss gd
+ m inv
X2 vdd vss m out inv
.ends chain
