.subckt chargepump up upb dn dnb preset trim0 trim1 trim2 vc vdd vss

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
rrefhigh passdrain sense {27.6k*rscale}
rreflow sense vss {27.6k*rscale} ; sets 60 uA at code 4 through the 1:5, 1:1 and 1:2 mirrors
Ncopy nref pgate vdd vdd pmos_slvt l=80n nfin=2 ; copies npass 1:1
Nref nref nref vss vss nmos_slvt l=400n nfin=5 ; 1.2 uA per fin like every trim unit, 400n for 0.11 V of overdrive at that density, slvt leaves ncopy its headroom

* trim units
Nbase pbias nref vss vss nmos_slvt l=400n nfin=17 ; 68% of the reset current
Nunit0 unit0 nref vss vss nmos_slvt l=400n nfin=2 ; 8% step
Nunit1 unit1 nref vss vss nmos_slvt l=400n nfin=4 ; 16% step
Nunit2 unit2 nref vss vss nmos_slvt l=400n nfin=8 ; 32% step
Ntrim0 pbias trim0 unit0 vss nmos_slvt l=20n nfin=2 ; slvt because pbias sits near 0.3 V, one fin per unit fin
Ntrim1 pbias trim1 unit1 vss nmos_slvt l=20n nfin=4 ; one fin per unit fin
Ntrim2 pbias trim2 unit2 vss nmos_slvt l=20n nfin=8 ; one fin per unit fin

* pump bias
* the replica switches give ncopyn and nnbias the drains of nsource and nsink at vc = v(nbias), where up and down then match
Npbias pbias pbias vdd vdd pmos_slvt l=24n nfin=4 ; master of nsource, 1:2, 4 uA per fin at code 0 for 0.1 V of overdrive cold
Ncopyn preplica pbias vdd vdd pmos_slvt l=24n nfin=4 ; same as nsource, hands the trimmed current to the nmos side
Npreplica nbias vss preplica vdd pmos_rvt l=20n nfin=32 ; half of nupon at half its current
Nnbias nreplica nbias vss vss nmos_slvt l=20n nfin=2 ; master of nsink, 1:2, 8 uA per fin at code 0 for 0.1 V of overdrive
Nnreplica nbias vdd nreplica vss nmos_rvt l=20n nfin=16 ; half of ndnon at half its current

* sources and steering
Nsource psource pbias vdd vdd pmos_slvt l=24n nfin=8 ; 60 uA at code 4, twice npbias so the filter impedance and its noise can be low, 24n sets 0.1 V of overdrive at code 0 with the least vdsat at code 7
Nsink nsink nbias vss vss nmos_slvt l=20n nfin=4 ; 60 uA at code 4, twice nnbias, 20n for the least vdsat at code 7
Nupon vc upb psource vdd pmos_rvt l=20n nfin=64 ; about 15 mV drop at code 7, because nsource needs about 0.2 V of the 0.215 V left at vc = 0.45 V
Nupoff dump up psource vdd pmos_rvt l=20n nfin=64 ; matches nupon
Ndnon vc dn nsink vss nmos_rvt l=20n nfin=32 ; under 20 mV at code 7
Ndnoff dump dnb nsink vss nmos_rvt l=20n nfin=32 ; matches ndnon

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

* pump hold
* the pfd keeps steering while preset ties vc, and 60 uA through the tie moved vc by 11 mV at ss,
* so both mirror gates are pulled off for as long as preset is asserted
Npumpholdp pbias presetb vdd vdd pmos_rvt l=20n nfin=8 ; outruns the trim units' 50 uA at ff with under 0.1 V, so the slvt nsource leaks little at 125 C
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
cw_unit0 unit0 vss {0.15f*cscale*wire}
cw_unit1 unit1 vss {0.15f*cscale*wire}
cw_unit2 unit2 vss {0.15f*cscale*wire}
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
.ends chargepump
