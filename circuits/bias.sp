.subckt bias en vbn vbp vdd vss

* enable
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 ; logic only
Nnen enb en vss vss nmos_rvt l=20n nfin=1

* beta multiplier
* each core device is four units, because an offset of one adds to the 75 mV across rb
Nn1_1 vbn vbn vss vss nmos_rvt l=20n nfin=2 ; diode that viconv mirrors, 8 fins at about 36 uA to keep the relative noise of I_R2 low
Nn1_2 vbn vbn vss vss nmos_rvt l=20n nfin=2
Nn1_3 vbn vbn vss vss nmos_rvt l=20n nfin=2
Nn1_4 vbn vbn vss vss nmos_rvt l=20n nfin=2
Nn2_1 vbp vbn ns vss nmos_rvt l=20n nfin=16 ; k = 8 sets the delta vgs across rb
Nn2_2 vbp vbn ns vss nmos_rvt l=20n nfin=16
Nn2_3 vbp vbn ns vss nmos_rvt l=20n nfin=16
Nn2_4 vbp vbn ns vss nmos_rvt l=20n nfin=16
Rb ns vss {2.5k*rscale} ; sets about 40 uA at every corner
Np1_1 vbn vbp vdd vdd pmos_rvt l=20n nfin=4 ; equal pmos pair holds both branches at one current
Np1_2 vbn vbp vdd vdd pmos_rvt l=20n nfin=4
Np1_3 vbn vbp vdd vdd pmos_rvt l=20n nfin=4
Np1_4 vbn vbp vdd vdd pmos_rvt l=20n nfin=4
Np2_1 vbp vbp vdd vdd pmos_rvt l=20n nfin=4 ; four units, as for np1
Np2_2 vbp vbp vdd vdd pmos_rvt l=20n nfin=4
Np2_3 vbp vbp vdd vdd pmos_rvt l=20n nfin=4
Np2_4 vbp vbp vdd vdd pmos_rvt l=20n nfin=4

* start-up
Npst1 st vbn nst vdd pmos_rvt l=20n nfin=1 ; nor of vbn and enb, weak so it never fights the loop
Npst2 nst enb vdd vdd pmos_rvt l=20n nfin=1
Nnst1 st vbn vss vss nmos_rvt l=20n nfin=1
Nnst2 st enb vss vss nmos_rvt l=20n nfin=1
Nkick vbp st vbn vss nmos_rvt l=20n nfin=1 ; pulls current from the pmos side into vbn until vbn rises

* power-down clamps
Nclampn vbn enb vss vss nmos_rvt l=20n nfin=1
Nclampp vbp en vdd vdd pmos_rvt l=20n nfin=1

cw_enb enb vss {0.15f*cscale*wire}
cw_ns ns vss {0.15f*cscale*wire}
cw_st st vss {0.15f*cscale*wire}
cw_nst nst vss {0.15f*cscale*wire}
.ends bias
