.subckt clkbuf in ref bypass out vdd vss

* select
Nsp bypassb bypass vdd vdd pmos_rvt l=20n nfin=1
Nsn bypassb bypass vss vss nmos_rvt l=20n nfin=1

* ring path
Nap1 ina in vdd vdd pmos_rvt l=20n nfin=1
Naps ina bypassb vdd vdd pmos_rvt l=20n nfin=1
Nan1 ina in ina_mid vss nmos_rvt l=20n nfin=2
Nans ina_mid bypassb vss vss nmos_rvt l=20n nfin=2

* reference path
Nbp1 refa ref vdd vdd pmos_rvt l=20n nfin=1
Nbps refa bypass vdd vdd pmos_rvt l=20n nfin=1
Nbn1 refa ref refa_mid vss nmos_rvt l=20n nfin=2
Nbns refa_mid bypass vss vss nmos_rvt l=20n nfin=2

* merge
Ncp1 mux ina vdd vdd pmos_rvt l=20n nfin=2
Ncp2 mux refa vdd vdd pmos_rvt l=20n nfin=2
Ncn1 mux ina mux_mid vss nmos_rvt l=20n nfin=4
Ncn2 mux_mid refa vss vss nmos_rvt l=20n nfin=4

* first inverter
Nd1n1 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n2 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n3 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n4 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n5 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n6 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n7 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n8 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1n9 drive mux vss vss nmos_rvt l=20n nfin=1
Nd1p1 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p2 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p3 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p4 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p5 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p6 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p7 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p8 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nd1p9 drive mux vdd vdd pmos_rvt l=20n nfin=1

* output inverter
Nd2n1 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n2 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n3 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n4 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n5 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n6 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n7 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n8 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n9 out drive vss vss nmos_rvt l=20n nfin=4
Nd2n10 out drive vss vss nmos_rvt l=20n nfin=4
Nd2p1 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p2 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p3 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p4 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p5 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p6 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p7 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p8 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p9 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p10 out drive vdd vdd pmos_rvt l=20n nfin=4
Nd2p11 out drive vdd vdd pmos_rvt l=20n nfin=4

Cw_bypassb bypassb vss {0.15f*cscale*wire}
Cw_ina ina vss {0.15f*cscale*wire}
Cw_ina_mid ina_mid vss {0.15f*cscale*wire}
Cw_refa refa vss {0.15f*cscale*wire}
Cw_refa_mid refa_mid vss {0.15f*cscale*wire}
Cw_mux mux vss {0.15f*cscale*wire}
Cw_mux_mid mux_mid vss {0.15f*cscale*wire}
Cw_drive drive vss {0.15f*cscale*wire}
.ends clkbuf
