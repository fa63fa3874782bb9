.subckt clkbuf in ref bypass out vdd vss

* select
Nselp bypassb bypass vdd vdd pmos_rvt l=20n nfin=1 ; static control, minimum
Nseln bypassb bypass vss vss nmos_rvt l=20n nfin=1 ; static control, minimum

* ring gate
* the input pair is held to one fin each so that ring2 is loaded like ring1, and the
* lower device is wider so that the gate switches near mid-supply at every corner
Nringp ringb in vdd vdd pmos_rvt l=20n nfin=1 ; one fin, sets the load on ring2
Nringps ringb bypassb vdd vdd pmos_rvt l=20n nfin=1 ; mirrors the input device
Nringn ringb in ring_mid vss nmos_rvt l=20n nfin=1 ; one fin, sets the load on ring2
Nringns ring_mid bypassb vss vss nmos_rvt l=20n nfin=2 ; two fins put the threshold within about 10 mV of mid-supply

* reference gate, sized as the ring gate so that both merge inputs see the same edges
Nrefp refb ref vdd vdd pmos_rvt l=20n nfin=1 ; as the ring gate
Nrefps refb bypass vdd vdd pmos_rvt l=20n nfin=1 ; as the ring gate
Nrefn refb ref ref_mid vss nmos_rvt l=20n nfin=1 ; as the ring gate
Nrefns ref_mid bypass vss vss nmos_rvt l=20n nfin=2 ; as the ring gate

* load match
* this inverter only adds gate load, which brings in close to the div2 clk load
* a gate with drain, source and bulk tied leaves the model's internal nodes singular at ss and ff
Nloadn load in vss vss nmos_rvt l=20n nfin=1 ; one fin, the smallest gate
Nloadp load in vdd vdd pmos_rvt l=20n nfin=1 ; one fin, the smallest gate

* merge
* three times the ring gate with the same stack ratio, so that its rise and fall skew
* tracks the ring gate over corners and the two cancel
Nmergep1 mux ringb vdd vdd pmos_rvt l=20n nfin=3 ; fanout 3 from the ring gate
Nmergep2 mux refb vdd vdd pmos_rvt l=20n nfin=3 ; fanout 3 from the reference gate
Nmergen1 mux ringb mux_mid vss nmos_rvt l=20n nfin=3 ; same ratio as the ring gate
Nmergen2 mux_mid refb vss vss nmos_rvt l=20n nfin=6 ; same ratio as the ring gate

* first inverter
Nfirstn1 drive mux vss vss nmos_rvt l=20n nfin=1 ; nine single-fin units average threshold mismatch
Nfirstn2 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn3 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn4 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn5 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn6 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn7 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn8 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstn9 drive mux vss vss nmos_rvt l=20n nfin=1
Nfirstp1 drive mux vdd vdd pmos_rvt l=20n nfin=1 ; nine single-fin units average threshold mismatch
Nfirstp2 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp3 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp4 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp5 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp6 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp7 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp8 drive mux vdd vdd pmos_rvt l=20n nfin=1
Nfirstp9 drive mux vdd vdd pmos_rvt l=20n nfin=1

* output inverter
* drives 21 fF with 10 to 26 ps edges, and the p/n ratio of 1.08 centres the duty
Noutn out drive vss vss nmos_rvt l=20n nfin=39 ; one device, since its 20 mV offset moves the duty by under 1% at 7 GHz (hand estimate) and every instance costs loop simulation time
Noutp out drive vdd vdd pmos_rvt l=20n nfin=42 ; 42 against 39 balances rise and fall into 21 fF

* wire loads
Cw_load load vss {0.15f*cscale*wire}
Cw_bypassb bypassb vss {0.15f*cscale*wire}
Cw_ringb ringb vss {0.15f*cscale*wire}
Cw_ring_mid ring_mid vss {0.15f*cscale*wire}
Cw_refb refb vss {0.15f*cscale*wire}
Cw_ref_mid ref_mid vss {0.15f*cscale*wire}
Cw_mux mux vss {0.15f*cscale*wire}
Cw_mux_mid mux_mid vss {0.15f*cscale*wire}
Cw_drive drive vss {0.15f*cscale*wire}
.ends clkbuf
