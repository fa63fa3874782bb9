.subckt ring vp vn out1 out2 out3 vdd vss

* stage 1
Nps1_1 sp1 vp vdd vdd pmos_rvt l=20n nfin=40 ; nine 40-fin units average the threshold offset and carry the 0.6 mA that the jitter budget needs
Nps1_2 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_3 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_4 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_5 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_6 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_7 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_8 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Nps1_9 sp1 vp vdd vdd pmos_rvt l=20n nfin=40
Npi1 out1 out3 sp1 vdd pmos_lvt l=20n nfin=120 ; lvt, scaled with the starving devices so the stage outruns its starved current up to the top band
Nni1 out1 out3 sn1 vss nmos_lvt l=20n nfin=120 ; same drive as the pmos so the stage edges match
Nns1_1 sn1 vn vss vss nmos_rvt l=20n nfin=40 ; nine 40-fin units, as for the pmos source
Nns1_2 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_3 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_4 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_5 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_6 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_7 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_8 sn1 vn vss vss nmos_rvt l=20n nfin=40
Nns1_9 sn1 vn vss vss nmos_rvt l=20n nfin=40
cstage1 out1 vss {20f*cscale} ; sets the charge a node swings, so that at 0.6 mA the bands keep the loop bandwidth within its limits at ss and ff
cw_sp1 sp1 vss {0.15f*cscale*wire*wire_ring}
cw_sn1 sn1 vss {0.15f*cscale*wire*wire_ring}

* stage 2
Nps2_1 sp2 vp vdd vdd pmos_rvt l=20n nfin=40 ; nine 40-fin units average the threshold offset and carry the 0.6 mA that the jitter budget needs
Nps2_2 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_3 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_4 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_5 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_6 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_7 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_8 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Nps2_9 sp2 vp vdd vdd pmos_rvt l=20n nfin=40
Npi2 out2 out1 sp2 vdd pmos_lvt l=20n nfin=120 ; lvt, scaled with the starving devices so the stage outruns its starved current up to the top band
Nni2 out2 out1 sn2 vss nmos_lvt l=20n nfin=120 ; same drive as the pmos so the stage edges match
Nns2_1 sn2 vn vss vss nmos_rvt l=20n nfin=40 ; nine 40-fin units, as for the pmos source
Nns2_2 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_3 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_4 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_5 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_6 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_7 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_8 sn2 vn vss vss nmos_rvt l=20n nfin=40
Nns2_9 sn2 vn vss vss nmos_rvt l=20n nfin=40
cstage2 out2 vss {20f*cscale} ; sets the charge a node swings, so that at 0.6 mA the bands keep the loop bandwidth within its limits at ss and ff
cw_sp2 sp2 vss {0.15f*cscale*wire*wire_ring}
cw_sn2 sn2 vss {0.15f*cscale*wire*wire_ring}

* stage 3
Nps3_1 sp3 vp vdd vdd pmos_rvt l=20n nfin=40 ; nine 40-fin units average the threshold offset and carry the 0.6 mA that the jitter budget needs
Nps3_2 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_3 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_4 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_5 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_6 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_7 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_8 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Nps3_9 sp3 vp vdd vdd pmos_rvt l=20n nfin=40
Npi3 out3 out2 sp3 vdd pmos_lvt l=20n nfin=120 ; lvt, scaled with the starving devices so the stage outruns its starved current up to the top band
Nni3 out3 out2 sn3 vss nmos_lvt l=20n nfin=120 ; same drive as the pmos so the stage edges match
Nns3_1 sn3 vn vss vss nmos_rvt l=20n nfin=40 ; nine 40-fin units, as for the pmos source
Nns3_2 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_3 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_4 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_5 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_6 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_7 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_8 sn3 vn vss vss nmos_rvt l=20n nfin=40
Nns3_9 sn3 vn vss vss nmos_rvt l=20n nfin=40
cstage3 out3 vss {20f*cscale} ; sets the charge a node swings, so that at 0.6 mA the bands keep the loop bandwidth within its limits at ss and ff
cw_sp3 sp3 vss {0.15f*cscale*wire*wire_ring}
cw_sn3 sn3 vss {0.15f*cscale*wire*wire_ring}
* out3 drives no block, so an inverter with the gate area of the divider's clock input keeps the stages matched
* a gate with drain, source and bulk tied leaves the model's internal nodes singular at ss and ff
Nloadn load out3 vss vss nmos_rvt l=20n nfin=2 ; two 1-fin nmos clock gates of div2
Nloadp load out3 vdd vdd pmos_rvt l=20n nfin=2 ; two 1-fin pmos clock gates of div2
cw_load load vss {0.15f*cscale*wire*wire_ring}
.ends ring
