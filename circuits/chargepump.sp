.subckt chargepump up upb dn dnb preset slope trim0 trim1 trim2 vc vdd vss

* quarter-supply reference
rquarterhigh vdd quarter {60k*rscale} ; 9 uA through the divider
rquarterlow quarter vss {20k*rscale}

* amplifier bias
rbias biasp vss {150k*rscale} ; about 2 uA
Nbias biasp biasp vdd vdd pmos_rvt l=40n nfin=2 ; resistor-fed, so the bias needs no start-up circuit
Ntail tail biasp vdd vdd pmos_rvt l=40n nfin=2 ; copies the bias into the pair

* amplifier
Nsense mirror sense tail vdd pmos_rvt l=40n nfin=1 ; pmos pair because the inputs sit at vdd/4, one fin lifts the tail for output swing
Nquarter pgate quarter tail vdd pmos_rvt l=40n nfin=1 ; matches nsense
Nmirror mirror mirror vss vss nmos_rvt l=40n nfin=2 ; load diode
Nmirrorout pgate mirror vss vss nmos_rvt l=40n nfin=2 ; matches nmirror
ccomp pgate vdd {10f*cscale} ; dominant pole of the reference loop, no overshoot at any corner

* reference current
* rrefhigh lifts the pass drain to vdd/2, close to the drain of ncopy, to keep the copy ratio flat over corners
Npass passdrain pgate vdd vdd pmos_slvt l=80n nfin=2 ; about 6 uA at 0.12 V or more of overdrive, slvt keeps pgate near v(mirror) for a low amplifier offset
rrefhigh passdrain sense {29.2k*rscale}
rreflow sense vss {29.2k*rscale} ; vdd/4 across it sets 6.0 uA, and 62.4 uA at code 4 through the 1:4, 1:1 and 1:2.6 mirrors
Ncopy nref pgate vdd vdd pmos_slvt l=80n nfin=2 ; copies npass 1:1
Nref nref nref vss vss nmos_slvt l=400n nfin=5 ; 1.2 uA per fin like nfeed, 400n for 0.11 V of overdrive at that density, slvt leaves ncopy its headroom

* pump master feed
Nfeed pbias nref vss vss nmos_slvt l=400n nfin=20 ; 24 uA at every code, 1.2 uA per fin like nref

* trim inverters
Ntriminvp0 trimb0 trim0 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn0 trimb0 trim0 vss vss nmos_rvt l=20n nfin=2 ; static input
Ntriminvp1 trimb1 trim1 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn1 trimb1 trim1 vss vss nmos_rvt l=20n nfin=2 ; static input
Ntriminvp2 trimb2 trim2 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn2 trimb2 trim2 vss vss nmos_rvt l=20n nfin=2 ; static input

* pump bias
* the replica switches give ncopyn and nnbias the drains of nsource and nsink at vc = v(nbias), where up and down then match
Npbias pbias pbias vdd vdd pmos_slvt l=30n nfin=5 ; master of the source segments, 4.8 uA per fin, 30n as the segments
Ncopyn preplica pbias vdd vdd pmos_slvt l=30n nfin=5 ; same as npbias, hands the fixed current to the nmos side
Npreplica nbias vss preplica vdd pmos_slvt l=20n nfin=38 ; 0.38 of nupon at 0.38 of its code 4 current
Nnbias nreplica nbias vss vss nmos_slvt l=70n nfin=5 ; master of the sink segments, 4.8 uA per fin for 0.1 V of overdrive cold
Nnreplica nbias vdd nreplica vss nmos_slvt l=20n nfin=23 ; 0.38 of ndnon at 0.38 of its code 4 current

* source segments
* the trim switches each segment at its gate, so every segment runs at the master's current density at every code.
* one fin is 1/13 of the reset current. Every segment has the main one's length, because a longer
* half-current fin needed 20 mV more drain voltage at 125 C than a 30n fin and set the window's top
Nsource psource pbias vdd vdd pmos_slvt l=30n nfin=9 ; 69%, 30n is the shortest channel with 0.1 V of overdrive at ff at 4.8 uA per fin
Nsourcebit0 psource sourcegate0 vdd vdd pmos_slvt l=30n nfin=1 ; 7.7% step
Nsourcebit1 psource sourcegate1 vdd vdd pmos_slvt l=30n nfin=2 ; 15.4% step
Nsourcebit2 psource sourcegate2 vdd vdd pmos_slvt l=30n nfin=4 ; 30.8% step
Nupgate0 sourcegate0 trimb0 pbias vdd pmos_lvt l=20n nfin=2 ; pmos so that the pump hold's vdd on pbias also reaches the segment
Nupgate1 sourcegate1 trimb1 pbias vdd pmos_lvt l=20n nfin=2 ; as nupgate0
Nupgate2 sourcegate2 trimb2 pbias vdd pmos_lvt l=20n nfin=2 ; as nupgate0
Nupgateoff0 sourcegate0 trim0 vdd vdd pmos_rvt l=20n nfin=2 ; static
Nupgateoff1 sourcegate1 trim1 vdd vdd pmos_rvt l=20n nfin=2 ; static
Nupgateoff2 sourcegate2 trim2 vdd vdd pmos_rvt l=20n nfin=2 ; static

* sink segments
Nsink nsink nbias vss vss nmos_slvt l=70n nfin=9 ; 69%, 70n is the shortest channel with 0.1 V of overdrive cold at 4.8 uA per fin
Nsinkbit0 nsink sinkgate0 vss vss nmos_slvt l=70n nfin=1 ; 7.7% step
Nsinkbit1 nsink sinkgate1 vss vss nmos_slvt l=70n nfin=2 ; 15.4% step
Nsinkbit2 nsink sinkgate2 vss vss nmos_slvt l=70n nfin=4 ; 30.8% step
Ndngate0 sinkgate0 trim0 nbias vss nmos_lvt l=20n nfin=2 ; nmos so that the pump hold's vss on nbias also reaches the segment
Ndngate1 sinkgate1 trim1 nbias vss nmos_lvt l=20n nfin=2 ; as ndngate0
Ndngate2 sinkgate2 trim2 nbias vss nmos_lvt l=20n nfin=2 ; as ndngate0
Ndngateoff0 sinkgate0 trimb0 vss vss nmos_rvt l=20n nfin=2 ; static
Ndngateoff1 sinkgate1 trimb1 vss vss nmos_rvt l=20n nfin=2 ; static
Ndngateoff2 sinkgate2 trimb2 vss vss nmos_rvt l=20n nfin=2 ; static

* steering
Nupon vc upb psource vdd pmos_slvt l=20n nfin=100 ; 14 mV drop at code 7 with resistors 20% low at ss, where every millivolt of it comes off the window's top
Nupoff dump up psource vdd pmos_slvt l=20n nfin=100 ; matches nupon
Ndnon vc dn nsink vss nmos_slvt l=20n nfin=60 ; 12 mV drop at code 7 with resistors 20% low at ss, for the sink's room at the window's bottom
Ndnoff dump dnb nsink vss nmos_slvt l=20n nfin=60 ; matches ndnon

* dump node at mid-supply
rdumphigh vdd dump {5k*rscale} ; 2.5 kohm Thevenin keeps dump near mid-supply with only one side steered into it
rdumplow dump vss {5k*rscale}
cdump dump vss {1p*cscale} ; holds dump within 35 mV over a 400 ps one-sided pulse

* preset divider
Npresetinvp presetb preset vdd vdd pmos_rvt l=20n nfin=2 ; static input
Npresetinvn presetb preset vss vss nmos_rvt l=20n nfin=2 ; static input
Npresethigh presethigh presetb vdd vdd pmos_rvt l=40n nfin=140 ; 40n cuts the 125 C off-state leakage 2.2 times for 1.4 times the on-resistance
Npresetlow presetlow preset vss vss nmos_rvt l=40n nfin=95 ; on-resistance matched to npresethigh so the tap sits near vdd/2
rpresethigh presethigh vc {250*rscale} ; with the switches, 240 ohm or less seen from vc
rpresetlow vc presetlow {250*rscale}

* slope tap
* a third leg to vdd lifts the tie by about 45 mV for the controller's second count; its switch
* carries the same share of the leg as npresethigh does of its own, so the step tracks the divider
Nslopenandp1 slopegate preset vdd vdd pmos_rvt l=20n nfin=2 ; static input
Nslopenandp2 slopegate slope vdd vdd pmos_rvt l=20n nfin=2 ; static input
Nslopenandn1 slopegate preset slopestack vss nmos_rvt l=20n nfin=2 ; static input
Nslopenandn2 slopestack slope vss vss nmos_rvt l=20n nfin=2 ; static input
Nslopehigh slopehigh slopegate vdd vdd pmos_rvt l=40n nfin=42 ; 140 fins scaled by 250/836
rslopehigh slopehigh vc {836*rscale} ; 250/836 of the high leg's conductance lifts the tap to 0.565 vdd, inside the window's top at 0.665 V

* pump hold
* the pfd keeps steering while preset ties vc, and 60 uA through the tie moved vc by 11 mV at ss,
* so both mirror gates are pulled off for as long as preset is asserted
Npumpholdp pbias presetb vdd vdd pmos_rvt l=20n nfin=8 ; outruns nfeed's 31 uA at ff with under 0.1 V, so the slvt source segments leak little at 125 C
Npumpholdn nbias preset vss vss nmos_rvt l=20n nfin=4 ; outruns the replica current into nbias

* wire loads
cw_quarter quarter vss {0.15f*cscale*wire}
cw_biasp biasp vss {0.15f*cscale*wire}
cw_tail tail vss {0.15f*cscale*wire}
cw_mirror mirror vss {0.15f*cscale*wire}
cw_sense sense vss {0.15f*cscale*wire}
cw_passdrain passdrain vss {0.15f*cscale*wire}
cw_pgate pgate vss {0.15f*cscale*wire}
cw_nref nref vss {0.15f*cscale*wire}
cw_trimb0 trimb0 vss {0.15f*cscale*wire}
cw_trimb1 trimb1 vss {0.15f*cscale*wire}
cw_trimb2 trimb2 vss {0.15f*cscale*wire}
cw_sourcegate0 sourcegate0 vss {0.15f*cscale*wire}
cw_sourcegate1 sourcegate1 vss {0.15f*cscale*wire}
cw_sourcegate2 sourcegate2 vss {0.15f*cscale*wire}
cw_sinkgate0 sinkgate0 vss {0.15f*cscale*wire}
cw_sinkgate1 sinkgate1 vss {0.15f*cscale*wire}
cw_sinkgate2 sinkgate2 vss {0.15f*cscale*wire}
cw_pbias pbias vss {0.15f*cscale*wire}
cw_nbias nbias vss {0.15f*cscale*wire}
cw_preplica preplica vss {0.15f*cscale*wire}
cw_nreplica nreplica vss {0.15f*cscale*wire}
cw_psource psource vss {0.15f*cscale*wire}
cw_nsink nsink vss {0.15f*cscale*wire}
cw_dump dump vss {0.15f*cscale*wire}
cw_presetb presetb vss {0.15f*cscale*wire}
cw_presethigh presethigh vss {0.15f*cscale*wire}
cw_presetlow presetlow vss {0.15f*cscale*wire}
cw_slopegate slopegate vss {0.15f*cscale*wire}
cw_slopestack slopestack vss {0.15f*cscale*wire}
cw_slopehigh slopehigh vss {0.15f*cscale*wire}
.ends chargepump
