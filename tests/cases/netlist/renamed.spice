** the base cell redrawn: other device and internal net names, other order, a vector unit
**.subckt unit_leg vdd vss in out b0 b1
NNK[1] leg[1] vbn vss vss nmos_rvt nfin=4 l=40n
NW[1] rail b1 leg[1] vss nmos_rvt l=20n nfin=2
NW[0] rail b0 leg[0] vss nmos_rvt l=20n nfin=2
NK[0] leg[0] vbn vss vss nmos_rvt l=40n nfin=2
Nbase rail vbn vss vss nmos_rvt l=40n nfin=2
Ndiode vbn vbn vss vss nmos_rvt l=40n nfin=2
Npull out in vdd vdd pmos_lvt l=20n nfin=4
Npush out in rail vss
+ nmos_lvt l=20n nfin=4
Rbias vbn vdd {10k * res_scale}
**** begin user architecture code
Cw_leg1 vss leg[1] {0.15f*wire_scale}
Cw_leg0 leg[0] vss {0.15f*wire_scale}
Cw_rail rail vss {0.15f*wire_scale}
**** end user architecture code
**.ends
.end
