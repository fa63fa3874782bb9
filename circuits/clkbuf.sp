.subckt clkbuf in ref bypass en out vdd vss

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
Nmergep1 mux ringb mux_head vdd pmos_rvt l=20n nfin=3 ; fanout 3 from the ring gate
Nmergep2 mux refb mux_head vdd pmos_rvt l=20n nfin=3 ; fanout 3 from the reference gate
Nmergen1 mux ringb mux_mid vss nmos_rvt l=20n nfin=3 ; same ratio as the ring gate
Nmergen2 mux_mid refb mux_foot vss nmos_rvt l=20n nfin=6 ; same ratio as the ring gate

* trimmed edges
* trim starves the merge gate from both rails, so a rise in trim delays the rise of mux and
* hastens its fall; where the two sides are about equal the duty sits near 50%
* each side is a set of units, since a single device near threshold when slow and cold moved
* its current about twofold on one 20 mV offset, and a seed with both sides weak dropped edges
Nheadp1 mux_head trim vdd vdd pmos_slvt l=20n nfin=1 ; six single-fin units: slvt keeps the rise alive with trim near 0.47 V; six fins rather than four let mux swing within a 7 GHz half period when slow and cold, and six units average one 20 mV offset to 8 mV
Nheadp2 mux_head trim vdd vdd pmos_slvt l=20n nfin=1
Nheadp3 mux_head trim vdd vdd pmos_slvt l=20n nfin=1
Nheadp4 mux_head trim vdd vdd pmos_slvt l=20n nfin=1
Nheadp5 mux_head trim vdd vdd pmos_slvt l=20n nfin=1
Nheadp6 mux_head trim vdd vdd pmos_slvt l=20n nfin=1
Ntrimn1 mux_foot trim vss vss nmos_lvt l=20n nfin=1 ; three single-fin units: lvt, and three fins against the head's six, put the trim range at 0.28 to 0.47 V at ss, where the integrator keeps its gain; three units average one 20 mV offset to 12 mV
Ntrimn2 mux_foot trim vss vss nmos_lvt l=20n nfin=1
Ntrimn3 mux_foot trim vss vss nmos_lvt l=20n nfin=1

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

* corrector control
* the integrator runs only with en high and bypass low, and is otherwise held at its reset state
Nholdp1 hold en vdd vdd pmos_rvt l=20n nfin=1 ; static control, minimum
Nholdp2 hold bypassb vdd vdd pmos_rvt l=20n nfin=1 ; static control, minimum
Nholdn1 hold en hold_mid vss nmos_rvt l=20n nfin=1 ; static control, minimum
Nholdn2 hold_mid bypassb vss vss nmos_rvt l=20n nfin=1 ; static control, minimum
Nrunp run hold vdd vdd pmos_rvt l=20n nfin=1 ; static control, minimum
Nrunn run hold vss vss nmos_rvt l=20n nfin=1 ; static control, minimum

* duty sense
Raverage out average {100k*rscale} ; with caverage a 1 ns mean, about 40 mV of ripple at 4 GHz
Caverage average vss {10f*cscale}
Rupper vdd half {40.195k*rscale} ; 0.4976 VDD: with an equal pair and the six-fin head the nominal read 49.69 to 50.97% at ss over inputs of 34% and 62%, and a quarter point lower centres it between ss and ff
Rlower half vss {39.805k*rscale}
Chalf half vss {10f*cscale} ; as caverage, so both inputs see the same filter

* integrator
* every pair and load device is 25 single-fin units, so one 20 mV threshold offset a unit
* averages to 4 mV a device; the pair runs below threshold for gain, and the load above it,
* so that the pair's own offset sets the error (about 7 mV sigma in all, 1.1% of duty at 0.665 V)
Npairavg1 mirror average common vss nmos_slvt l=40n nfin=1 ; 25 units, slvt at l=40n, 20 mV below threshold at tt for gm/gds near 60
Npairavg2 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg3 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg4 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg5 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg6 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg7 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg8 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg9 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg10 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg11 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg12 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg13 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg14 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg15 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg16 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg17 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg18 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg19 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg20 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg21 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg22 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg23 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg24 mirror average common vss nmos_slvt l=40n nfin=1
Npairavg25 mirror average common vss nmos_slvt l=40n nfin=1
Npairhalf1 trim half common vss nmos_slvt l=40n nfin=1 ; as the average side
Npairhalf2 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf3 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf4 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf5 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf6 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf7 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf8 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf9 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf10 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf11 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf12 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf13 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf14 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf15 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf16 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf17 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf18 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf19 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf20 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf21 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf22 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf23 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf24 trim half common vss nmos_slvt l=40n nfin=1
Npairhalf25 trim half common vss nmos_slvt l=40n nfin=1
Nloaddiode1 mirror mirror vdd vdd pmos_rvt l=40n nfin=1 ; 25 units, rvt sits 20 mV above threshold at tt, so its offset counts at 0.77 of the pair's
Nloaddiode2 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode3 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode4 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode5 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode6 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode7 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode8 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode9 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode10 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode11 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode12 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode13 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode14 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode15 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode16 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode17 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode18 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode19 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode20 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode21 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode22 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode23 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode24 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloaddiode25 mirror mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout1 trim mirror vdd vdd pmos_rvt l=40n nfin=1 ; as the diode side
Nloadout2 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout3 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout4 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout5 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout6 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout7 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout8 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout9 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout10 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout11 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout12 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout13 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout14 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout15 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout16 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout17 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout18 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout19 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout20 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout21 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout22 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout23 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout24 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Nloadout25 trim mirror vdd vdd pmos_rvt l=40n nfin=1
Rtail common sink {2.4k*rscale} ; about 38 uA at tt, 0.75 uA a unit, from the 0.14 V under the pair
Ntail sink run vss vss nmos_slvt l=20n nfin=4 ; switch, drops about 50 mV
Cintegrator trim zero {1.3p*cscale} ; settles from reset in 7.8 ns at tt and 13.8 ns at ss over the wider trim range that the six-fin head needs
Rzero zero vss {200*rscale} ; a zero near 600 MHz: without it a slow-cold seed whose trim gain is steep rang at 250 MHz for over 40 ns, and 200 ohm damps it within 10 ns while its ripple moves the duty by under 0.01%

* reset
Nreset trim hold half vss nmos_slvt l=20n nfin=2 ; passes VDD/2 with its gate at VDD

* wire loads
Cw_load load vss {0.15f*cscale*wire}
Cw_bypassb bypassb vss {0.15f*cscale*wire}
Cw_ringb ringb vss {0.15f*cscale*wire}
Cw_ring_mid ring_mid vss {0.15f*cscale*wire}
Cw_refb refb vss {0.15f*cscale*wire}
Cw_ref_mid ref_mid vss {0.15f*cscale*wire}
Cw_mux mux vss {0.15f*cscale*wire}
Cw_mux_mid mux_mid vss {0.15f*cscale*wire}
Cw_mux_head mux_head vss {0.15f*cscale*wire}
Cw_mux_foot mux_foot vss {0.15f*cscale*wire}
Cw_drive drive vss {0.15f*cscale*wire}
Cw_hold hold vss {0.15f*cscale*wire}
Cw_hold_mid hold_mid vss {0.15f*cscale*wire}
Cw_run run vss {0.15f*cscale*wire}
Cw_average average vss {0.15f*cscale*wire}
Cw_half half vss {0.15f*cscale*wire}
Cw_common common vss {0.15f*cscale*wire}
Cw_sink sink vss {0.15f*cscale*wire}
Cw_mirror mirror vss {0.15f*cscale*wire}
Cw_trim trim vss {0.15f*cscale*wire}
Cw_zero zero vss {0.15f*cscale*wire}
.ends clkbuf
