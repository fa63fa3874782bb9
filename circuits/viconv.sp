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
Rps vdd ps {4.125*rscale} ; 30 mV at full current lowers the noise of the source
Nps1 s g1 ps vdd pmos_lvt l=20n nfin=54 ; 7.2 mA with 0.25 V of headroom at vc = 0.45 V, a current set by the converter's noise budget at vc
Nps2 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps3 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps4 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps5 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps6 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps7 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps8 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps9 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps10 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps11 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps12 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps13 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps14 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps15 s g1 ps vdd pmos_lvt l=20n nfin=54
Nps16 s g1 ps vdd pmos_lvt l=20n nfin=54
Rpc vdd pc {4.125*rscale}
Npc1 vn g1 pc vdd pmos_lvt l=20n nfin=54 ; the copy's ratio to the source sets the ring current with no calibration inside a band, and one device a side moved it by 31 to 35% for 20 mV, so both are sixteen units
Npc2 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc3 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc4 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc5 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc6 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc7 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc8 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc9 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc10 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc11 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc12 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc13 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc14 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc15 vn g1 pc vdd pmos_lvt l=20n nfin=54
Npc16 vn g1 pc vdd pmos_lvt l=20n nfin=54

* r1, selected by band
R1 s r1 {178.75*rscale} ; base line, band 0, low so that the converter's currents meet its noise budget
R1b0 s r1b0 {625*rscale} ; adds 2/7 of the base conductance
R1b1 s r1b1 {312.5*rscale} ; adds 4/7
R1b2 s r1b2 {156.25*rscale} ; adds 8/7
Nsw r1 en vss vss nmos_rvt l=20n nfin=448 ; every branch has the same switch-to-resistor ratio so the lines stay scaled copies
Nswb0 r1b0 band0 vss vss nmos_rvt l=20n nfin=128
Nswb1 r1b1 band1 vss vss nmos_rvt l=20n nfin=256
Nswb2 r1b2 band2 vss vss nmos_rvt l=20n nfin=512

* i_r2, scaled with r1 so every band passes through the pin
Nqa vn en q vss nmos_rvt l=20n nfin=64 ; series switches, sized for under 20 mV drop
Nr2_1 q vbf vss vss nmos_rvt l=20n nfin=28 ; fourteen times the bias diode, about 0.5 mA with r1 at an eighth, puts the pin at vc = 0.1 V, in four units because it moves the pin by 24 mV for 20 mV of offset
Nr2_2 q vbf vss vss nmos_rvt l=20n nfin=28
Nr2_3 q vbf vss vss nmos_rvt l=20n nfin=28
Nr2_4 q vbf vss vss nmos_rvt l=20n nfin=28
Nqb0 vn band0 qb0 vss nmos_rvt l=20n nfin=32
Nr2b0 qb0 vzf vss vss nmos_rvt l=20n nfin=32 ; 2/7 of the base
Nqb1 vn band1 qb1 vss nmos_rvt l=20n nfin=48
Nr2b1 qb1 vzf vss vss nmos_rvt l=20n nfin=64 ; 4/7
Nqb2 vn band2 qb2 vss nmos_rvt l=20n nfin=80
Nr2b2 qb2 vzf vss vss nmos_rvt l=20n nfin=128 ; 8/7

* i_min
Nmin pm vbf vss vss nmos_rvt l=20n nfin=32 ; four times the bias diode, about 0.15 mA, keeps the ring near 0.5 GHz at the pin
Npm pm pm vdd vdd pmos_rvt l=20n nfin=32
Npmc vn pm vdd vdd pmos_rvt l=20n nfin=32

* reference for the band steps
* the base of i_r2 follows the bias current and the band steps follow this sum, which rises far
* less with temperature, so the pin's drift falls with the band as the ring's own drift does
Nrg1 ca cg vss vss nmos_slvt l=20n nfin=32 ; low current density, so its vgs across rg falls by about a third from -40 to 125 C
Nrg2 cc ca cg vss nmos_slvt l=20n nfin=16 ; drives rg, slvt for headroom at 0.665 V and -40 C
Rg cg vss {10k*rscale} ; about 18 uA at tt and 25 C from the 0.18 V of nrg1
Nrp1 ca cc vdd vdd pmos_lvt l=20n nfin=16 ; equal pair holds nrg1 at the rg current
Nrp2 cc cc vdd vdd pmos_lvt l=20n nfin=16 ; carries the rg current
Ntrk ca zp vdd vdd pmos_lvt l=20n nfin=1 ; start-up, a trickle of the bias current under 1 uA leaves the loop no off state
Nroff cc en vdd vdd pmos_rvt l=20n nfin=4 ; turns the reference off with en low
Nzc vz cc vdd vdd pmos_lvt l=20n nfin=13 ; falling share, 13/16 of the rg current
Nzp zp vbf vss vss nmos_rvt l=20n nfin=3 ; rising share, 3/8 of the bias diode's current
Nzpd zp zp vdd vdd pmos_lvt l=20n nfin=16 ; turns the rising share around, matched to nrp2
Nzpc vz zp vdd vdd pmos_lvt l=20n nfin=19 ; 19/16, so the sum rises by about 20% from -40 to 125 C, against 70% for the bias current
Nzd vz vz vss vss nmos_rvt l=20n nfin=8 ; the bias diode's size, so the band steps keep their fins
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
