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
Rps vdd ps {1.5*rscale} ; 17 mV at band 7's top at tt (11.5 mA) degenerates the source, which lowers its noise, and leaves the copy its headroom
Nps1 s g1 ps vdd pmos_lvt l=20n nfin=64 ; 12.7 mA in band 7 at the window's top at ff; 2048 fins in all keep the copy's overdrive low enough for 31 mV of headroom there at ss
Nps2 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps3 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps4 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps5 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps6 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps7 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps8 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps9 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps10 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps11 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps12 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps13 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps14 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps15 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps16 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps17 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps18 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps19 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps20 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps21 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps22 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps23 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps24 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps25 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps26 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps27 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps28 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps29 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps30 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps31 s g1 ps vdd pmos_lvt l=20n nfin=64
Nps32 s g1 ps vdd pmos_lvt l=20n nfin=64
Rpc vdd pc {1.5*rscale}
Npc1 vn g1 pc vdd pmos_lvt l=20n nfin=64 ; the copy's ratio to the source sets the ring current with no calibration inside a band, and in band 0, where both work in weak inversion, the two groups were the largest share of the seeds' spread, so each is 32 units of 64 fins
Npc2 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc3 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc4 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc5 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc6 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc7 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc8 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc9 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc10 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc11 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc12 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc13 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc14 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc15 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc16 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc17 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc18 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc19 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc20 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc21 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc22 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc23 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc24 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc25 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc26 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc27 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc28 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc29 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc30 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc31 vn g1 pc vdd pmos_lvt l=20n nfin=64
Npc32 vn g1 pc vdd pmos_lvt l=20n nfin=64

* band decoder
* leg k of r1 and of i_r2 is on for every band code of k or more, so each band adds one leg to
* the band below it and the steps can be chosen one by one; leg 4 takes band2 itself
Npd1a x1a band0 vdd vdd pmos_rvt l=20n nfin=1 ; static, the legs switch only between counts
Npd1b x1b band1 x1a vdd pmos_rvt l=20n nfin=1
Npd1c on1b band2 x1b vdd pmos_rvt l=20n nfin=1
Nnd1a on1b band0 vss vss nmos_rvt l=20n nfin=1
Nnd1b on1b band1 vss vss nmos_rvt l=20n nfin=1
Nnd1c on1b band2 vss vss nmos_rvt l=20n nfin=1
Npd2a x2a band1 vdd vdd pmos_rvt l=20n nfin=1
Npd2b on2b band2 x2a vdd pmos_rvt l=20n nfin=1
Nnd2a on2b band1 vss vss nmos_rvt l=20n nfin=1
Nnd2b on2b band2 vss vss nmos_rvt l=20n nfin=1
Npd3a x3a band2 vdd vdd pmos_rvt l=20n nfin=1
Npd3b on3b band1 x3a vdd pmos_rvt l=20n nfin=1
Npd3c on3b band0 x3a vdd pmos_rvt l=20n nfin=1
Nnd3a on3b band2 vss vss nmos_rvt l=20n nfin=1
Nnd3b on3b band1 x3b vss nmos_rvt l=20n nfin=1
Nnd3c x3b band0 vss vss nmos_rvt l=20n nfin=1
Npd5a on5b band2 vdd vdd pmos_rvt l=20n nfin=1
Npd5b on5b band1 x5a vdd pmos_rvt l=20n nfin=1
Npd5c x5a band0 vdd vdd pmos_rvt l=20n nfin=1
Nnd5a on5b band2 x5b vss nmos_rvt l=20n nfin=1
Nnd5b x5b band1 vss vss nmos_rvt l=20n nfin=1
Nnd5c x5b band0 vss vss nmos_rvt l=20n nfin=1
Npd6a on6b band1 vdd vdd pmos_rvt l=20n nfin=1
Npd6b on6b band2 vdd vdd pmos_rvt l=20n nfin=1
Nnd6a on6b band1 x6a vss nmos_rvt l=20n nfin=1
Nnd6b x6a band2 vss vss nmos_rvt l=20n nfin=1
Npd7a on7b band0 vdd vdd pmos_rvt l=20n nfin=1
Npd7b on7b band1 vdd vdd pmos_rvt l=20n nfin=1
Npd7c on7b band2 vdd vdd pmos_rvt l=20n nfin=1
Nnd7a on7b band0 x7a vss nmos_rvt l=20n nfin=1
Nnd7b x7a band1 x7b vss nmos_rvt l=20n nfin=1
Nnd7c x7b band2 vss vss nmos_rvt l=20n nfin=1
Npon1 on1 on1b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 1
Nnon1 on1 on1b vss vss nmos_rvt l=20n nfin=2
Npon2 on2 on2b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 2
Nnon2 on2 on2b vss vss nmos_rvt l=20n nfin=2
Npon3 on3 on3b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 3
Nnon3 on3 on3b vss vss nmos_rvt l=20n nfin=2
Npon5 on5 on5b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 5
Nnon5 on5 on5b vss vss nmos_rvt l=20n nfin=2
Npon6 on6 on6b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 6
Nnon6 on6 on6b vss vss nmos_rvt l=20n nfin=2
Npon7 on7 on7b vdd vdd pmos_rvt l=20n nfin=2 ; drives the gates of both switches of leg 7
Nnon7 on7 on7b vss vss nmos_rvt l=20n nfin=2

* r1, selected by band
* the bands run 0.8 times the former base conductance and then 1.238 1.875 2.737 3.737 4.875 6.200 7.463 times it, so that
* each frequency step stays at 0.87 of the ratio of the count bounds that the search steps across
* at every corner and crossing, while band 0 and band 7 reach a seed three sigma out at 4 and 7 GHz
R1 s r1 {312.81*rscale} ; base line, band 0
R1l1 s r1l1 {572.00*rscale} ; adds 0.4375 of the former base, the conductance of its 35-fin i_r2 leg
R1l2 s r1l2 {392.55*rscale} ; adds 0.6375
R1l3 s r1l3 {290.14*rscale} ; adds 0.8625
R1l4 s r1l4 {250.25*rscale} ; adds 1.0000
R1l5 s r1l5 {220.00*rscale} ; adds 1.1375
R1l6 s r1l6 {188.87*rscale} ; adds 1.3250
R1l7 s r1l7 {198.22*rscale} ; adds 1.2625
Nsw r1 en vss vss nmos_rvt l=20n nfin=256 ; every branch has the same switch-to-resistor ratio so the lines stay scaled copies
Nswl1 r1l1 on1 vss vss nmos_rvt l=20n nfin=140
Nswl2 r1l2 on2 vss vss nmos_rvt l=20n nfin=204
Nswl3 r1l3 on3 vss vss nmos_rvt l=20n nfin=276
Nswl4 r1l4 band2 vss vss nmos_rvt l=20n nfin=320
Nswl5 r1l5 on5 vss vss nmos_rvt l=20n nfin=364
Nswl6 r1l6 on6 vss vss nmos_rvt l=20n nfin=424
Nswl7 r1l7 on7 vss vss nmos_rvt l=20n nfin=404

* i_r2, scaled with r1 so every band passes through the pin
Nqa vn en q vss nmos_rvt l=20n nfin=52 ; series switches, sized for under 20 mV drop
Nr2_1 q vbf vss vss nmos_rvt l=20n nfin=16 ; eight times the bias diode puts the pin at vc = 0.1 V with the base r1, in four units because it moves the pin by 24 mV for 20 mV of offset
Nr2_2 q vbf vss vss nmos_rvt l=20n nfin=16
Nr2_3 q vbf vss vss nmos_rvt l=20n nfin=16
Nr2_4 q vbf vss vss nmos_rvt l=20n nfin=16
Nql1 vn on1 ql1 vss nmos_rvt l=20n nfin=28
Nr2l1 ql1 vzf vss vss nmos_rvt l=20n nfin=35 ; a leg a band, so the top band averages seven legs and the base
Nql2 vn on2 ql2 vss nmos_rvt l=20n nfin=41
Nr2l2 ql2 vzf vss vss nmos_rvt l=20n nfin=51
Nql3 vn on3 ql3 vss nmos_rvt l=20n nfin=55
Nr2l3 ql3 vzf vss vss nmos_rvt l=20n nfin=69
Nql4 vn band2 ql4 vss nmos_rvt l=20n nfin=64
Nr2l4 ql4 vzf vss vss nmos_rvt l=20n nfin=80
Nql5 vn on5 ql5 vss nmos_rvt l=20n nfin=73
Nr2l5 ql5 vzf vss vss nmos_rvt l=20n nfin=91
Nql6 vn on6 ql6 vss nmos_rvt l=20n nfin=85
Nr2l6 ql6 vzf vss vss nmos_rvt l=20n nfin=106
Nql7 vn on7 ql7 vss nmos_rvt l=20n nfin=81
Nr2l7 ql7 vzf vss vss nmos_rvt l=20n nfin=101

* i_min
Nmin_1 pm vbf vss vss nmos_rvt l=20n nfin=8 ; four times the bias diode in all, about 0.15 mA, keeps the ring near 0.5 GHz at the pin; four units, because the three single devices that they replace moved band 0 at ff by 6% rms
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
* the sum is 0.92 of the bias diode's current at 25 C, and the legs' fins below were chosen
* against it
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
cw_r1l1 r1l1 vss {0.15f*cscale*wire}
cw_r1l2 r1l2 vss {0.15f*cscale*wire}
cw_r1l3 r1l3 vss {0.15f*cscale*wire}
cw_r1l4 r1l4 vss {0.15f*cscale*wire}
cw_r1l5 r1l5 vss {0.15f*cscale*wire}
cw_r1l6 r1l6 vss {0.15f*cscale*wire}
cw_r1l7 r1l7 vss {0.15f*cscale*wire}
cw_q q vss {0.15f*cscale*wire}
cw_ql1 ql1 vss {0.15f*cscale*wire}
cw_ql2 ql2 vss {0.15f*cscale*wire}
cw_ql3 ql3 vss {0.15f*cscale*wire}
cw_ql4 ql4 vss {0.15f*cscale*wire}
cw_ql5 ql5 vss {0.15f*cscale*wire}
cw_ql6 ql6 vss {0.15f*cscale*wire}
cw_ql7 ql7 vss {0.15f*cscale*wire}
cw_on1 on1 vss {0.15f*cscale*wire}
cw_on2 on2 vss {0.15f*cscale*wire}
cw_on3 on3 vss {0.15f*cscale*wire}
cw_on5 on5 vss {0.15f*cscale*wire}
cw_on6 on6 vss {0.15f*cscale*wire}
cw_on7 on7 vss {0.15f*cscale*wire}
cw_pm pm vss {0.15f*cscale*wire}
cw_ca ca vss {0.15f*cscale*wire}
cw_cc cc vss {0.15f*cscale*wire}
cw_cg cg vss {0.15f*cscale*wire}
cw_zp zp vss {0.15f*cscale*wire}
cw_vz vz vss {0.15f*cscale*wire}
cw_vzf vzf vss {0.15f*cscale*wire}
.ends viconv
