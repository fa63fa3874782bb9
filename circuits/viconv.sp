.subckt viconv vc band0 band1 band2 en vbn vp vn vdd vss

* enable
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 ; logic only
Nnen enb en vss vss nmos_rvt l=20n nfin=1

* bias filter
Rf vbn vbf {50k*rscale} ; with cf a 1.6 MHz pole keeps the bias noise out of the loop band
Cf vbf vss {2p*cscale}

* follower amplifier
Ntail tail vbf vss vss nmos_rvt l=20n nfin=20 ; ten times the bias diode, 100 uA for a stiff input pair
Nia da s tail vss nmos_slvt l=20n nfin=16 ; slvt keeps the pair in saturation down to vc = 0.25 V
Nib g1 vc tail vss nmos_slvt l=20n nfin=16
Npa da da vdd vdd pmos_lvt l=20n nfin=8 ; mirror load
Npb g1 da vdd vdd pmos_lvt l=20n nfin=8
Cc g1 vdd {200f*cscale} ; dominant pole, keeps the loop through the s node stable
Npoff g1 en vdd vdd pmos_rvt l=20n nfin=2 ; turns the converter off with en low

* vc/r1 source and its copy
Nps1 s g1 vdd vdd pmos_lvt l=20n nfin=12 ; nine 12-fin units carry 0.9 mA with 0.25 V of headroom
Nps2 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps3 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps4 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps5 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps6 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps7 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps8 s g1 vdd vdd pmos_lvt l=20n nfin=12
Nps9 s g1 vdd vdd pmos_lvt l=20n nfin=12
Npc1 vn g1 vdd vdd pmos_lvt l=20n nfin=12 ; matched copy of the source into vn
Npc2 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc3 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc4 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc5 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc6 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc7 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc8 vn g1 vdd vdd pmos_lvt l=20n nfin=12
Npc9 vn g1 vdd vdd pmos_lvt l=20n nfin=12

* r1, selected by band
R1 s r1 {1.43k*rscale} ; base line, band 0
R1b0 s r1b0 {5.0k*rscale} ; adds 2/7 of the base conductance
R1b1 s r1b1 {2.5k*rscale} ; adds 4/7
R1b2 s r1b2 {1.25k*rscale} ; adds 8/7
Nsw r1 en vss vss nmos_rvt l=20n nfin=56 ; every branch has the same switch-to-resistor ratio so the lines stay scaled copies
Nswb0 r1b0 band0 vss vss nmos_rvt l=20n nfin=16
Nswb1 r1b1 band1 vss vss nmos_rvt l=20n nfin=32
Nswb2 r1b2 band2 vss vss nmos_rvt l=20n nfin=64

* i_r2, scaled with r1 so every band passes through the pin
Nqa vn en q vss nmos_rvt l=20n nfin=8 ; series switch, sized for under 20 mV drop
Nr2_1 q vbf vss vss nmos_rvt l=20n nfin=2 ; seven units of the bias diode, 66 uA, put the pin at vc = 0.1 V
Nr2_2 q vbf vss vss nmos_rvt l=20n nfin=2
Nr2_3 q vbf vss vss nmos_rvt l=20n nfin=2
Nr2_4 q vbf vss vss nmos_rvt l=20n nfin=2
Nr2_5 q vbf vss vss nmos_rvt l=20n nfin=2
Nr2_6 q vbf vss vss nmos_rvt l=20n nfin=2
Nr2_7 q vbf vss vss nmos_rvt l=20n nfin=2
Nqb0 vn band0 qb0 vss nmos_rvt l=20n nfin=4
Nr2b0_1 qb0 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b0_2 qb0 vbf vss vss nmos_rvt l=20n nfin=2
Nqb1 vn band1 qb1 vss nmos_rvt l=20n nfin=6
Nr2b1_1 qb1 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b1_2 qb1 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b1_3 qb1 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b1_4 qb1 vbf vss vss nmos_rvt l=20n nfin=2
Nqb2 vn band2 qb2 vss nmos_rvt l=20n nfin=10
Nr2b2_1 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_2 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_3 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_4 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_5 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_6 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_7 qb2 vbf vss vss nmos_rvt l=20n nfin=2
Nr2b2_8 qb2 vbf vss vss nmos_rvt l=20n nfin=2

* i_min
Nmin1 pm vbf vss vss nmos_rvt l=20n nfin=2 ; two bias units, about 20 uA, keep the ring near 0.5 GHz at the pin
Nmin2 pm vbf vss vss nmos_rvt l=20n nfin=2
Npm pm pm vdd vdd pmos_rvt l=20n nfin=4
Npmc vn pm vdd vdd pmos_rvt l=20n nfin=4

* ring bias
Ndn1 vn vn vss vss nmos_rvt l=20n nfin=12 ; 18 units of 12 fins, six times the ring's starving device
Ndn2 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn3 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn4 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn5 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn6 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn7 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn8 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn9 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn10 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn11 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn12 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn13 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn14 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn15 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn16 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn17 vn vn vss vss nmos_rvt l=20n nfin=12
Ndn18 vn vn vss vss nmos_rvt l=20n nfin=12
Nvc1 vp vn vss vss nmos_rvt l=20n nfin=4 ; nine units match the ring's starving nmos
Nvc2 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc3 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc4 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc5 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc6 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc7 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc8 vp vn vss vss nmos_rvt l=20n nfin=4
Nvc9 vp vn vss vss nmos_rvt l=20n nfin=4
Ndp1 vp vp vdd vdd pmos_rvt l=20n nfin=4 ; nine units match the ring's starving pmos
Ndp2 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp3 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp4 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp5 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp6 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp7 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp8 vp vp vdd vdd pmos_rvt l=20n nfin=4
Ndp9 vp vp vdd vdd pmos_rvt l=20n nfin=4
Nxoff vn enb vss vss nmos_rvt l=20n nfin=2 ; stops the ring with en low
Nvpoff vp en vdd vdd pmos_rvt l=20n nfin=2

cw_enb enb vss {0.15f*cscale*wire}
cw_vbf vbf vss {0.15f*cscale*wire}
cw_tail tail vss {0.15f*cscale*wire}
cw_da da vss {0.15f*cscale*wire}
cw_g1 g1 vss {0.15f*cscale*wire}
cw_s s vss {0.15f*cscale*wire}
cw_r1 r1 vss {0.15f*cscale*wire}
cw_r1b0 r1b0 vss {0.15f*cscale*wire}
cw_r1b1 r1b1 vss {0.15f*cscale*wire}
cw_r1b2 r1b2 vss {0.15f*cscale*wire}
cw_q q vss {0.15f*cscale*wire}
cw_qb0 qb0 vss {0.15f*cscale*wire}
cw_qb1 qb1 vss {0.15f*cscale*wire}
cw_qb2 qb2 vss {0.15f*cscale*wire}
cw_pm pm vss {0.15f*cscale*wire}
.ends viconv
