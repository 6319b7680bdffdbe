** a supply made global by a stock symbol
**.subckt unit_leg vdd vss in out b0 b1
*.iopin vdd
NMp out in vdd vdd pmos_lvt l=20n nfin=4
NMn out in rn vss nmos_lvt l=20n nfin=4
NS0 rn vbn vss vss nmos_rvt l=40n nfin=2
NW0 rn b0 k0 vss nmos_rvt l=20n nfin=2
NK0 k0 vbn vss vss nmos_rvt l=40n nfin=2
NW1 rn b1 k1 vss nmos_rvt l=20n nfin=2
NK1 k1 vbn vss vss nmos_rvt l=40n nfin=4
NB vbn vbn vss vss nmos_rvt l=40n nfin=2
R1 vdd vbn {10k*res_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_k0 k0 vss {0.15f*wire_scale}
Cw_k1 k1 vss {0.15f*wire_scale}
**.ends
.GLOBAL vss
.end
