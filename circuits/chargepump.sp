.subckt chargepump up upb dn dnb preset slope trim0 trim1 trim2 vc vdd vss

* reference voltage
rreferencehigh vdd reference {41.4k*rscale} ; 0.4825 vdd puts the master's drain at the middle of the control window
rreferencelow reference vss {38.6k*rscale}

* amplifier
* The amplifier holds the source master's drain at the reference, so the master carries 0.4825 vdd
* over rsense and icp r follows vdd alone. The pair's offset adds straight to that voltage, hence
* 32 units a side. The tail is a resistor, which carries no offset into the pair's balance.
rtail vdd tail {15k*rscale} ; 3.5 to 9 uA over the corners, 8 uA at tt
Nsense1 mirror sense tail vdd pmos_lvt l=160n nfin=1 ; lvt lifts the tail so that the output side stays saturated at ss, 160n for gain
Nsense2 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense3 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense4 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense5 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense6 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense7 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense8 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense9 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense10 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense11 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense12 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense13 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense14 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense15 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense16 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense17 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense18 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense19 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense20 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense21 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense22 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense23 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense24 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense25 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense26 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense27 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense28 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense29 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense30 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense31 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nsense32 mirror sense tail vdd pmos_lvt l=160n nfin=1
Nreference1 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference2 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference3 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference4 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference5 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference6 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference7 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference8 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference9 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference10 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference11 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference12 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference13 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference14 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference15 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference16 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference17 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference18 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference19 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference20 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference21 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference22 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference23 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference24 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference25 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference26 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference27 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference28 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference29 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference30 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference31 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nreference32 pbias reference tail vdd pmos_lvt l=160n nfin=1
Nmirror1 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1 ; load diode, degenerated so that its offset reaches the input a quarter as large as the pair's
Nmirror2 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror3 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror4 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror5 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror6 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror7 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror8 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror9 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror10 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror11 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror12 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror13 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror14 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror15 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirror16 mirror mirror mirrorfoot vss nmos_slvt l=40n nfin=1
Nmirrorout1 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout2 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout3 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout4 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout5 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout6 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout7 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout8 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout9 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout10 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout11 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout12 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout13 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout14 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout15 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
Nmirrorout16 pbias mirror outfoot vss nmos_slvt l=40n nfin=1
rmirror mirrorfoot vss {50k*rscale} ; 0.2 V at 4 uA, which also puts the diode near pbias at every corner
rmirrorout outfoot vss {50k*rscale}
ccomp pbias vdd {80f*cscale} ; dominant pole of the reference loop, under 0.2% overshoot at ff after the pump hold

* source master
Npbias1 sense pbias vdd vdd pmos_slvt l=30n nfin=1 ; master of the source segments at their 4.8 uA per fin, 64 units
Npbias2 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias3 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias4 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias5 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias6 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias7 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias8 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias9 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias10 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias11 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias12 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias13 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias14 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias15 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias16 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias17 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias18 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias19 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias20 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias21 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias22 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias23 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias24 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias25 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias26 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias27 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias28 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias29 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias30 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias31 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias32 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias33 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias34 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias35 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias36 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias37 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias38 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias39 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias40 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias41 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias42 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias43 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias44 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias45 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias46 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias47 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias48 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias49 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias50 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias51 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias52 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias53 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias54 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias55 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias56 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias57 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias58 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias59 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias60 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias61 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias62 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias63 sense pbias vdd vdd pmos_slvt l=30n nfin=1
Npbias64 sense pbias vdd vdd pmos_slvt l=30n nfin=1
rsense sense vss {1055*rscale} ; 0.32 mA at tt, of which the reset current is 13/64

* trim inverters
Ntriminvp0 trimb0 trim0 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn0 trimb0 trim0 vss vss nmos_rvt l=20n nfin=2 ; static input
Ntriminvp1 trimb1 trim1 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn1 trimb1 trim1 vss vss nmos_rvt l=20n nfin=2 ; static input
Ntriminvp2 trimb2 trim2 vdd vdd pmos_rvt l=20n nfin=2 ; static input
Ntriminvn2 trimb2 trim2 vss vss nmos_rvt l=20n nfin=2 ; static input

* pump bias
* the replica switches give ncopyn and nnbias the drains of nsource and nsink at vc = v(nbias), where up and down then match
Ncopyn1 preplica pbias vdd vdd pmos_slvt l=30n nfin=1 ; hands the master's current to the nmos side, 64 units
Ncopyn2 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn3 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn4 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn5 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn6 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn7 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn8 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn9 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn10 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn11 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn12 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn13 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn14 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn15 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn16 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn17 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn18 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn19 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn20 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn21 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn22 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn23 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn24 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn25 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn26 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn27 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn28 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn29 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn30 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn31 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn32 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn33 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn34 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn35 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn36 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn37 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn38 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn39 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn40 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn41 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn42 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn43 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn44 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn45 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn46 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn47 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn48 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn49 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn50 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn51 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn52 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn53 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn54 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn55 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn56 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn57 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn58 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn59 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn60 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn61 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn62 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn63 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Ncopyn64 preplica pbias vdd vdd pmos_slvt l=30n nfin=1
Npreplica nbias vss preplica vdd pmos_slvt l=20n nfin=486 ; nupon scaled by the copy's current over the reset current
Nnbias1 nreplica nbias vss vss nmos_slvt l=70n nfin=1 ; master of the sink segments at their 4.8 uA per fin, 64 units
Nnbias2 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias3 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias4 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias5 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias6 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias7 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias8 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias9 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias10 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias11 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias12 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias13 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias14 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias15 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias16 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias17 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias18 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias19 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias20 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias21 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias22 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias23 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias24 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias25 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias26 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias27 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias28 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias29 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias30 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias31 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias32 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias33 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias34 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias35 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias36 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias37 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias38 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias39 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias40 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias41 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias42 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias43 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias44 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias45 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias46 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias47 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias48 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias49 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias50 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias51 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias52 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias53 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias54 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias55 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias56 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias57 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias58 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias59 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias60 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias61 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias62 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias63 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnbias64 nreplica nbias vss vss nmos_slvt l=70n nfin=1
Nnreplica nbias vdd nreplica vss nmos_slvt l=20n nfin=294 ; ndnon scaled as npreplica

* source segments
* the trim switches each segment at its gate, so every segment runs at the master's current density at every code.
* one fin is 1/13 of the reset current. Every segment has the main one's length, because a longer
* half-current fin needed 20 mV more drain voltage at 125 C than a 30n fin and set the window's top
Nsource1 psource pbias vdd vdd pmos_slvt l=30n nfin=1 ; 69% in nine units, 30n is the shortest channel with 0.1 V of overdrive at ff at 4.8 uA per fin
Nsource2 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource3 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource4 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource5 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource6 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource7 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource8 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsource9 psource pbias vdd vdd pmos_slvt l=30n nfin=1
Nsourcebit0 psource sourcegate0 vdd vdd pmos_slvt l=30n nfin=1 ; 7.7% step
Nsourcebit1_1 psource sourcegate1 vdd vdd pmos_slvt l=30n nfin=1 ; 15.4% step
Nsourcebit1_2 psource sourcegate1 vdd vdd pmos_slvt l=30n nfin=1
Nsourcebit2_1 psource sourcegate2 vdd vdd pmos_slvt l=30n nfin=1 ; 30.8% step
Nsourcebit2_2 psource sourcegate2 vdd vdd pmos_slvt l=30n nfin=1
Nsourcebit2_3 psource sourcegate2 vdd vdd pmos_slvt l=30n nfin=1
Nsourcebit2_4 psource sourcegate2 vdd vdd pmos_slvt l=30n nfin=1
Nupgate0 sourcegate0 trimb0 pbias vdd pmos_lvt l=20n nfin=2 ; pmos so that the pump hold's vdd on pbias also reaches the segment
Nupgate1 sourcegate1 trimb1 pbias vdd pmos_lvt l=20n nfin=2 ; as nupgate0
Nupgate2 sourcegate2 trimb2 pbias vdd pmos_lvt l=20n nfin=2 ; as nupgate0
Nupgateoff0 sourcegate0 trim0 vdd vdd pmos_rvt l=20n nfin=2 ; static
Nupgateoff1 sourcegate1 trim1 vdd vdd pmos_rvt l=20n nfin=2 ; static
Nupgateoff2 sourcegate2 trim2 vdd vdd pmos_rvt l=20n nfin=2 ; static

* sink segments
Nsink1 nsink nbias vss vss nmos_slvt l=70n nfin=1 ; 69% in nine units, 70n is the shortest channel with 0.1 V of overdrive cold at 4.8 uA per fin
Nsink2 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink3 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink4 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink5 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink6 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink7 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink8 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsink9 nsink nbias vss vss nmos_slvt l=70n nfin=1
Nsinkbit0 nsink sinkgate0 vss vss nmos_slvt l=70n nfin=1 ; 7.7% step
Nsinkbit1_1 nsink sinkgate1 vss vss nmos_slvt l=70n nfin=1 ; 15.4% step
Nsinkbit1_2 nsink sinkgate1 vss vss nmos_slvt l=70n nfin=1
Nsinkbit2_1 nsink sinkgate2 vss vss nmos_slvt l=70n nfin=1 ; 30.8% step
Nsinkbit2_2 nsink sinkgate2 vss vss nmos_slvt l=70n nfin=1
Nsinkbit2_3 nsink sinkgate2 vss vss nmos_slvt l=70n nfin=1
Nsinkbit2_4 nsink sinkgate2 vss vss nmos_slvt l=70n nfin=1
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
Npumpholdp pbias presetb vdd vdd pmos_rvt l=20n nfin=8 ; outruns the amplifier's output current and holds the slvt source segments off at 125 C
Npumpholdn nbias preset vss vss nmos_rvt l=20n nfin=4 ; outruns the replica current into nbias

* wire loads
cw_reference reference vss {0.15f*cscale*wire}
cw_tail tail vss {0.15f*cscale*wire}
cw_mirror mirror vss {0.15f*cscale*wire}
cw_mirrorfoot mirrorfoot vss {0.15f*cscale*wire}
cw_outfoot outfoot vss {0.15f*cscale*wire}
cw_sense sense vss {0.15f*cscale*wire}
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

