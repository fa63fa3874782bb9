.subckt div2 clk q qb vdd vss

* input latch, open while clk is low
Np1 s1p fb vdd vdd pmos_rvt l=20n nfin=1
Np2 s1 clk s1p vdd pmos_rvt l=20n nfin=1
Nn1 s1 fb vss vss nmos_rvt l=20n nfin=1

* precharge stage
Np3 s2 clk vdd vdd pmos_rvt l=20n nfin=1
Nn2 s2 s1 s2n vss nmos_rvt l=20n nfin=1
Nn3 s2n clk vss vss nmos_rvt l=20n nfin=1

* output stage
Np4 fb s2 vdd vdd pmos_rvt l=20n nfin=1
Nn4 fb clk s3n vss nmos_rvt l=20n nfin=1
Nn5 s3n s2 vss vss nmos_rvt l=20n nfin=1

* output buffers
Nn6 q fb vss vss nmos_rvt l=20n nfin=2
Np6 q fb vdd vdd pmos_rvt l=20n nfin=2
Nn7 qb q vss vss nmos_rvt l=20n nfin=1
Np7 qb q vdd vdd pmos_rvt l=20n nfin=1

Cw_s1p s1p vss {0.15f*cscale*wire}
Cw_s1 s1 vss {0.15f*cscale*wire}
Cw_s2 s2 vss {0.15f*cscale*wire}
Cw_s2n s2n vss {0.15f*cscale*wire}
Cw_fb fb vss {0.15f*cscale*wire}
Cw_s3n s3n vss {0.15f*cscale*wire}
.ends div2
