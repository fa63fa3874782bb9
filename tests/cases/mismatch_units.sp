.subckt mirror in out vdd vss
Nref in in vss vss nmos_rvt l=40n nfin=4 ; reference unit
Nref2 in in vss vss nmos_rvt l=40n nfin=4
Nref3 IN in vss vss nmos_rvt l=40n nfin=4
Ncopy out in vss vss nmos_rvt l=40n nfin=4 ; other drain
Nlong in in vss vss nmos_rvt l=80n nfin=4 ; other length
Nload out out vdd vdd pmos_rvt l=40n nfin=2
Nload2 out out vdd vdd pmos_lvt l=40n nfin=2 ; other model
.ends mirror
.subckt other in vss
Nref in in vss vss nmos_rvt l=40n nfin=4 ; same line, other cell
.ends other
