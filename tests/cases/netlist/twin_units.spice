** two alike switched units, which only a trial match can pair
**.subckt twin vdd vss out b0
NW0 out b0 k0 vss nmos_rvt l=20n nfin=2
NK0 k0 vbn vss vss nmos_rvt l=40n nfin=2
NW1 out b0 k1 vss nmos_rvt l=20n nfin=2
NK1 k1 vbn vss vss nmos_rvt l=40n nfin=2
NB vbn vbn vss vss nmos_rvt l=40n nfin=2
R1 vdd vbn {10k*res_scale}
**.ends
.end
