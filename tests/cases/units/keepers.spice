* the binary stage with a keeper on every leg node, as ring_stage has
.subckt other_cell vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends other_cell

.subckt ring_stage vdd vss inp outn vbn vbp b0 b1 bb0 bb1
Np outn inp rp vdd pmos_lvt l=20n nfin=8
Nn outn inp rn vss nmos_lvt l=20n nfin=8
* always-on units, three on each rail
Nsp[2] rp vbp vdd vdd pmos_rvt l=40n nfin=2
Nsp[1] rp vbp vdd vdd pmos_rvt l=40n nfin=2
Nsp[0] rp vbp vdd vdd pmos_rvt l=40n nfin=2
Nsn[2] rn vbn vss vss nmos_rvt l=40n nfin=2
Nsn[1] rn vbn vss vss nmos_rvt l=40n nfin=2
Nsn[0] rn vbn vss vss nmos_rvt l=40n nfin=2
* bit 0, one unit a rail
Nwp0 rp bb0 kp0 vdd pmos_rvt l=20n nfin=2
Nkp0 kp0 vbp vdd vdd pmos_rvt l=40n nfin=2
Nwn0 rn b0 kn0 vss nmos_rvt l=20n nfin=2
Nkn0 kn0 vbn vss vss nmos_rvt l=40n nfin=2
* bit 1, two units a rail
Nwp1[1] rp bb1 kp1[1] vdd pmos_rvt l=20n nfin=2
Nwp1[0] rp bb1 kp1[0] vdd pmos_rvt l=20n nfin=2
Nkp1[1] kp1[1] vbp vdd vdd pmos_rvt l=40n nfin=2
Nkp1[0] kp1[0] vbp vdd vdd pmos_rvt l=40n nfin=2
Nwn1[1] rn b1 kn1[1] vss nmos_rvt l=20n nfin=2
Nwn1[0] rn b1 kn1[0] vss nmos_rvt l=20n nfin=2
Nkn1[1] kn1[1] vbn vss vss nmos_rvt l=40n nfin=2
Nkn1[0] kn1[0] vbn vss vss nmos_rvt l=40n nfin=2
* keepers, on while the leg is open
Nkeep_p0 kp0 b0 vdd vdd pmos_rvt l=20n nfin=1
Nkeep_n0 kn0 bb0 vss vss nmos_rvt l=20n nfin=1
Nkeep_p1[1] kp1[1] b1 vdd vdd pmos_rvt l=20n nfin=1
Nkeep_p1[0] kp1[0] b1 vdd vdd pmos_rvt l=20n nfin=1
Nkeep_n1[1] kn1[1] bb1 vss vss nmos_rvt l=20n nfin=1
Nkeep_n1[0] kn1[0] bb1 vss vss nmos_rvt l=20n nfin=1
Cw_rn rn vss {0.15f*wire_scale}
Cw_kn0 kn0 vss {0.15f*wire_scale}
.ends ring_stage
