.subckt mirror in out vdd vss
Nref in in vss vss nmos_rvt l=20n nfin=4 ; reference diode
Ncopy out in vss vss nmos_rvt l=20n nfin=4
Nload out out vdd vdd pmos_lvt l=20n
+ nfin=4
.ends mirror

.subckt pair in out vdd vss
xleft in mid vdd vss mirror
Nunit_1 out mid vdd vdd pmos_rvt l=20n nfin=2
Nunit_2 out mid vdd vdd pmos_rvt l=20n nfin=2
Rload out vss 1k
.ends pair
