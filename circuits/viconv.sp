.subckt viconv vc band0 band1 band2 en vbn vp vn vdd vss

* enable
Npen enb en vdd vdd pmos_rvt l=20n nfin=1 ; logic only
Nnen enb en vss vss nmos_rvt l=20n nfin=1

* bias filter
Rf vbn vbf {10k*rscale} ; with cf a 0.4 MHz pole keeps the bias noise out of the loop band, and 10 kohm keeps its own noise low
Cf vbf vss {40p*cscale} ; a longer time constant would still be settling at the first band count

* follower amplifier
Ntail tail vbf vss vss nmos_rvt l=20n nfin=320 ; forty times the bias diode, 1.4 mA for a stiff, quiet input pair
Nia1 da s tail vss nmos_slvt l=40n nfin=96 ; four units a side halve the offset that shifts every band line, slvt keeps the pair in saturation down to vc = 0.25 V
Nia2 da s tail vss nmos_slvt l=40n nfin=96
Nia3 da s tail vss nmos_slvt l=40n nfin=96
Nia4 da s tail vss nmos_slvt l=40n nfin=96
Nib1 g1 vc tail vss nmos_slvt l=40n nfin=96 ; the pair's 384 fins a side keep its flicker noise low
Nib2 g1 vc tail vss nmos_slvt l=40n nfin=96
Nib3 g1 vc tail vss nmos_slvt l=40n nfin=96
Nib4 g1 vc tail vss nmos_slvt l=40n nfin=96
Npa1 da da vdd vdd pmos_lvt l=40n nfin=48 ; mirror load, scaled with the pair
Npa2 da da vdd vdd pmos_lvt l=40n nfin=48
Npa3 da da vdd vdd pmos_lvt l=40n nfin=48
Npa4 da da vdd vdd pmos_lvt l=40n nfin=48
Npb1 g1 da vdd vdd pmos_lvt l=40n nfin=48 ; four units, as for the pair
Npb2 g1 da vdd vdd pmos_lvt l=40n nfin=48
Npb3 g1 da vdd vdd pmos_lvt l=40n nfin=48
Npb4 g1 da vdd vdd pmos_lvt l=40n nfin=48
Cc g1 vdd {1.6p*cscale} ; dominant pole, scaled with the pair's gm and the source's gate so the loop through the s node keeps its margin
Npoff g1 en vdd vdd pmos_rvt l=20n nfin=16 ; turns the converter off with en low

* vc/r1 source and its copy
Rps vdd ps {3.3*rscale} ; about 30 mV at tt's full current lowers the noise of the source
Nps1 s g1 ps vdd pmos_lvt l=20n nfin=34 ; about 12 mA in band 7 at the window's top at ff, 1088 fins in all sized for its headroom there at ss
Nps2 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps3 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps4 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps5 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps6 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps7 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps8 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps9 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps10 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps11 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps12 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps13 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps14 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps15 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps16 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps17 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps18 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps19 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps20 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps21 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps22 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps23 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps24 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps25 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps26 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps27 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps28 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps29 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps30 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps31 s g1 ps vdd pmos_lvt l=20n nfin=34
Nps32 s g1 ps vdd pmos_lvt l=20n nfin=34
Rpc vdd pc {3.3*rscale}
Npc1 vn g1 pc vdd pmos_lvt l=20n nfin=34 ; the copy's ratio to the source sets the ring current with no calibration inside a band, and in band 0, where both work in weak inversion, the two groups were the largest share of the seeds' spread, so each is 32 units of 34 fins
Npc2 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc3 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc4 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc5 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc6 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc7 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc8 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc9 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc10 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc11 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc12 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc13 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc14 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc15 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc16 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc17 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc18 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc19 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc20 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc21 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc22 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc23 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc24 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc25 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc26 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc27 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc28 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc29 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc30 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc31 vn g1 pc vdd pmos_lvt l=20n nfin=34
Npc32 vn g1 pc vdd pmos_lvt l=20n nfin=34

* r1, selected by band
* the legs add 0.45, 1.10 and 2.70 times the base conductance, so that no step between neighbouring
* bands exceeds 1.45, the least ratio of a band's count bounds, and band 7 carries 5.25 times band 0
R1 s r1 {250.25*rscale} ; base line, band 0
R1b0 s r1b0 {556.1*rscale} ; adds 0.45 of the base conductance
R1b1 s r1b1 {227*rscale} ; adds 1.10
R1b2 s r1b2 {92.65*rscale} ; adds 2.70
Nsw r1 en vss vss nmos_rvt l=20n nfin=320 ; every branch has the same switch-to-resistor ratio so the lines stay scaled copies
Nswb0 r1b0 band0 vss vss nmos_rvt l=20n nfin=144
Nswb1 r1b1 band1 vss vss nmos_rvt l=20n nfin=353
Nswb2 r1b2 band2 vss vss nmos_rvt l=20n nfin=864

* i_r2, scaled with r1 so every band passes through the pin
Nqa vn en q vss nmos_rvt l=20n nfin=64 ; series switches, sized for under 20 mV drop
Nr2_1 q vbf vss vss nmos_rvt l=20n nfin=20 ; ten times the bias diode puts the pin at vc = 0.1 V with the base r1, in four units because it moves the pin by 24 mV for 20 mV of offset
Nr2_2 q vbf vss vss nmos_rvt l=20n nfin=20
Nr2_3 q vbf vss vss nmos_rvt l=20n nfin=20
Nr2_4 q vbf vss vss nmos_rvt l=20n nfin=20
Nqb0 vn band0 qb0 vss nmos_rvt l=20n nfin=32
Nr2b0 qb0 vzf vss vss nmos_rvt l=20n nfin=36 ; 0.45 of the base
Nqb1 vn band1 qb1 vss nmos_rvt l=20n nfin=64
Nr2b1 qb1 vzf vss vss nmos_rvt l=20n nfin=88 ; 1.10
Nqb2 vn band2 qb2 vss nmos_rvt l=20n nfin=160
Nr2b2_1 qb2 vzf vss vss nmos_rvt l=20n nfin=54 ; 2.70, in four units because the top band takes most of its i_r2 from this leg
Nr2b2_2 qb2 vzf vss vss nmos_rvt l=20n nfin=54
Nr2b2_3 qb2 vzf vss vss nmos_rvt l=20n nfin=54
Nr2b2_4 qb2 vzf vss vss nmos_rvt l=20n nfin=54

* i_min
Nmin_1 pm vbf vss vss nmos_rvt l=20n nfin=8 ; four times the bias diode in all, about 0.15 mA, keeps the ring near 0.5 GHz at the pin; four units, because each single device carried its own offset into every band
Nmin_2 pm vbf vss vss nmos_rvt l=20n nfin=8
Nmin_3 pm vbf vss vss nmos_rvt l=20n nfin=8
Nmin_4 pm vbf vss vss nmos_rvt l=20n nfin=8
Npm_1 pm pm vdd vdd pmos_rvt l=20n nfin=8 ; diode of the i_min mirror, units as for nmin
Npm_2 pm pm vdd vdd pmos_rvt l=20n nfin=8
Npm_3 pm pm vdd vdd pmos_rvt l=20n nfin=8
Npm_4 pm pm vdd vdd pmos_rvt l=20n nfin=8
Npmc_1 vn pm vdd vdd pmos_rvt l=20n nfin=8 ; copies i_min into vn, units as for nmin
Npmc_2 vn pm vdd vdd pmos_rvt l=20n nfin=8
Npmc_3 vn pm vdd vdd pmos_rvt l=20n nfin=8
Npmc_4 vn pm vdd vdd pmos_rvt l=20n nfin=8

* reference for the band steps
* the base of i_r2 follows the bias current and the band steps follow this sum, which rises far
* less with temperature, so the pin's drift falls with the band as the ring's own drift does
Nrg1_1 ca cg vss vss nmos_slvt l=20n nfin=8 ; low current density, so its vgs across rg falls by about a third from -40 to 125 C, in four units because its offset sets the rg current
Nrg1_2 ca cg vss vss nmos_slvt l=20n nfin=8
Nrg1_3 ca cg vss vss nmos_slvt l=20n nfin=8
Nrg1_4 ca cg vss vss nmos_slvt l=20n nfin=8
Nrg2 cc ca cg vss nmos_slvt l=20n nfin=16 ; drives rg, slvt for headroom at 0.665 V and -40 C
Rg cg vss {10k*rscale} ; about 18 uA at tt and 25 C from the 0.18 V of nrg1
Nrp1_1 ca cc vdd vdd pmos_lvt l=20n nfin=4 ; equal pair holds nrg1 at the rg current, and the reference's copies are units because one device's offset moves every band step's current
Nrp1_2 ca cc vdd vdd pmos_lvt l=20n nfin=4
Nrp1_3 ca cc vdd vdd pmos_lvt l=20n nfin=4
Nrp1_4 ca cc vdd vdd pmos_lvt l=20n nfin=4
Nrp2_1 cc cc vdd vdd pmos_lvt l=20n nfin=4 ; carries the rg current
Nrp2_2 cc cc vdd vdd pmos_lvt l=20n nfin=4
Nrp2_3 cc cc vdd vdd pmos_lvt l=20n nfin=4
Nrp2_4 cc cc vdd vdd pmos_lvt l=20n nfin=4
Ntrk ca zp vdd vdd pmos_lvt l=20n nfin=1 ; start-up, a trickle of the bias current under 1 uA leaves the loop no off state
Nroff cc en vdd vdd pmos_rvt l=20n nfin=4 ; turns the reference off with en low
Nzc_1 vz cc vdd vdd pmos_lvt l=20n nfin=3 ; falling share, 13/16 of the rg current
Nzc_2 vz cc vdd vdd pmos_lvt l=20n nfin=3
Nzc_3 vz cc vdd vdd pmos_lvt l=20n nfin=3
Nzc_4 vz cc vdd vdd pmos_lvt l=20n nfin=4
Nzp_1 zp vbf vss vss nmos_rvt l=20n nfin=1 ; rising share, 3/8 of the bias diode's current
Nzp_2 zp vbf vss vss nmos_rvt l=20n nfin=1
Nzp_3 zp vbf vss vss nmos_rvt l=20n nfin=1
Nzpd_1 zp zp vdd vdd pmos_lvt l=20n nfin=4 ; turns the rising share around, matched to nrp2
Nzpd_2 zp zp vdd vdd pmos_lvt l=20n nfin=4
Nzpd_3 zp zp vdd vdd pmos_lvt l=20n nfin=4
Nzpd_4 zp zp vdd vdd pmos_lvt l=20n nfin=4
Nzpc_1 vz zp vdd vdd pmos_lvt l=20n nfin=5 ; 19/16, so the sum rises by about 20% from -40 to 125 C, against 70% for the bias current
Nzpc_2 vz zp vdd vdd pmos_lvt l=20n nfin=5
Nzpc_3 vz zp vdd vdd pmos_lvt l=20n nfin=5
Nzpc_4 vz zp vdd vdd pmos_lvt l=20n nfin=4
Nzd_1 vz vz vss vss nmos_rvt l=20n nfin=2 ; the bias diode's size, so the band steps keep their fins
Nzd_2 vz vz vss vss nmos_rvt l=20n nfin=2
Nzd_3 vz vz vss vss nmos_rvt l=20n nfin=2
Nzd_4 vz vz vss vss nmos_rvt l=20n nfin=2
* the sum is 0.92 of the bias diode's current at 25 C, which keeps band 7 at 7 GHz from locking
* at the calibration voltage at ss, where the band search would read a count of exactly 64
Rz vz vzf {20k*rscale} ; with cz the same 0.4 MHz pole as the bias filter, at half its capacitance
Cz vzf vss {20p*cscale} ; half of cf saves area with no rise in the converter's share of the jitter

* ring bias
Ndn1 vn vn vss vss nmos_rvt l=20n nfin=64 ; 27 units of 64 fins, 4.8 times a stage's starving devices in all, carry the converter's current at the ring's current density, and their mean offset sets every starving current
Ndn2 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn3 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn4 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn5 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn6 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn7 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn8 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn9 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn10 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn11 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn12 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn13 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn14 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn15 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn16 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn17 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn18 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn19 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn20 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn21 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn22 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn23 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn24 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn25 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn26 vn vn vss vss nmos_rvt l=20n nfin=64
Ndn27 vn vn vss vss nmos_rvt l=20n nfin=64
Nvc1 vp vn vss vss nmos_rvt l=20n nfin=32 ; eighteen 32-fin units carry a third of the vn current, enough that the vp branch adds little noise
Nvc2 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc3 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc4 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc5 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc6 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc7 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc8 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc9 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc10 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc11 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc12 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc13 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc14 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc15 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc16 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc17 vp vn vss vss nmos_rvt l=20n nfin=32
Nvc18 vp vn vss vss nmos_rvt l=20n nfin=32
Ndp1 vp vp vdd vdd pmos_rvt l=20n nfin=32 ; matches nvc, and each stage's nine 40-fin pmos units copy it 0.625 times, the current that its nmos units draw
Ndp2 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp3 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp4 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp5 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp6 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp7 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp8 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp9 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp10 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp11 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp12 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp13 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp14 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp15 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp16 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp17 vp vp vdd vdd pmos_rvt l=20n nfin=32
Ndp18 vp vp vdd vdd pmos_rvt l=20n nfin=32
Nvnoff vn enb vss vss nmos_rvt l=20n nfin=16 ; stops the ring with en low
Nvpoff vp en vdd vdd pmos_rvt l=20n nfin=16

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
cw_ca ca vss {0.15f*cscale*wire}
cw_cc cc vss {0.15f*cscale*wire}
cw_cg cg vss {0.15f*cscale*wire}
cw_zp zp vss {0.15f*cscale*wire}
cw_vz vz vss {0.15f*cscale*wire}
cw_vzf vzf vss {0.15f*cscale*wire}
.ends viconv
