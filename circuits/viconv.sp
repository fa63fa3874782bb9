.subckt viconv vc band0 band1 band2 en vbn vp vn vdd vss

* enable
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 ; logic only
Nnen enb en vss vss nmos_rvt l=20n nfin=1

* bias filter
Rf vbn vbf {20k*rscale} ; with cf a 0.8 MHz pole keeps the bias noise out of the loop band
Cf vbf vss {10p*cscale}

* follower amplifier
Ntail tail vbf vss vss nmos_rvt l=20n nfin=40 ; twenty times the bias diode, 200 uA for a stiff, quiet input pair
Nia da s tail vss nmos_slvt l=40n nfin=48 ; slvt keeps the pair in saturation down to vc = 0.25 V, large for low flicker noise
Nib g1 vc tail vss nmos_slvt l=40n nfin=48
Npa da da vdd vdd pmos_lvt l=40n nfin=24 ; mirror load
Npb g1 da vdd vdd pmos_lvt l=40n nfin=24
Cc g1 vdd {200f*cscale} ; dominant pole, keeps the loop through the s node stable
Npoff g1 en vdd vdd pmos_rvt l=20n nfin=2 ; turns the converter off with en low

* vc/r1 source and its copy
Rps vdd ps {33*rscale} ; 30 mV at full current lowers the noise of the pair
Nps s g1 ps vdd pmos_lvt l=20n nfin=108 ; 0.9 mA with 0.25 V of headroom at vc = 0.45 V
Rpc vdd pc {33*rscale}
Npc vn g1 pc vdd pmos_lvt l=20n nfin=108 ; matched copy of the source into vn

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
Nqa vn en q vss nmos_rvt l=20n nfin=8 ; series switches, sized for under 20 mV drop
Nr2 q vbf vss vss nmos_rvt l=20n nfin=14 ; seven bias diodes, 66 uA, put the pin at vc = 0.1 V
Nqb0 vn band0 qb0 vss nmos_rvt l=20n nfin=4
Nr2b0 qb0 vbf vss vss nmos_rvt l=20n nfin=4 ; 2/7 of the base
Nqb1 vn band1 qb1 vss nmos_rvt l=20n nfin=6
Nr2b1 qb1 vbf vss vss nmos_rvt l=20n nfin=8 ; 4/7
Nqb2 vn band2 qb2 vss nmos_rvt l=20n nfin=10
Nr2b2 qb2 vbf vss vss nmos_rvt l=20n nfin=16 ; 8/7

* i_min
Nmin pm vbf vss vss nmos_rvt l=20n nfin=4 ; two bias diodes, about 20 uA, keep the ring near 0.5 GHz at the pin
Npm pm pm vdd vdd pmos_rvt l=20n nfin=4
Npmc vn pm vdd vdd pmos_rvt l=20n nfin=4

* ring bias
Ndn1 vn vn vss vss nmos_rvt l=20n nfin=24 ; nine units of 24 fins, six times the ring's starving device
Ndn2 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn3 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn4 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn5 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn6 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn7 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn8 vn vn vss vss nmos_rvt l=20n nfin=24
Ndn9 vn vn vss vss nmos_rvt l=20n nfin=24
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
Nvnoff vn enb vss vss nmos_rvt l=20n nfin=2 ; stops the ring with en low
Nvpoff vp en vdd vdd pmos_rvt l=20n nfin=2

cw_enb enb vss {0.15f*cscale*wire}
cw_vbf vbf vss {0.15f*cscale*wire}
cw_tail tail vss {0.15f*cscale*wire}
cw_da da vss {0.15f*cscale*wire}
cw_g1 g1 vss {0.15f*cscale*wire}
cw_ps ps vss {0.15f*cscale*wire}
cw_pc pc vss {0.15f*cscale*wire}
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
