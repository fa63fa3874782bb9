* two cells
.subckt inv in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=2 ; pull-down
Np out in vdd vdd pmos_rvt l=20n nfin=2
Cw_out out vss {0.15f*cscale*wire}
.ends inv

.subckt pair a b vdd vss
xfirst a mid vdd vss inv
Nn b mid vss vss nmos_lvt l=20n nfin=4
.ends pair
