* one device already offset
.subckt inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 delvtrand=0.01
Np out in vdd vdd pmos_rvt l=20n nfin=2
.ends inv
