.subckt pfd ref fb en up upb dn dnb vdd vss

* up arming latch
Nup_arm_rst_p up_arm_p rst vdd vdd pmos_rvt l=20n nfin=2 ; two fins each, so the series pair overdrives the keeper
Nup_arm_ref_p up_arm ref up_arm_p vdd pmos_rvt l=20n nfin=2 ; two fins each, so the series pair overdrives the keeper
Nup_arm_hold_p up_arm up_armb up_arm_p vdd pmos_rvt l=20n nfin=1 ; holds only
Nup_arm_rst_n up_arm rst vss vss nmos_rvt l=20n nfin=2 ; clears the arming node early in the reset pulse
Nup_arm_hold_n up_arm up_armb vss vss nmos_rvt l=60n nfin=1 ; weak keeper, 60n lets the arming pair win
Nup_armb_p up_armb up_arm vdd vdd pmos_rvt l=20n nfin=1 ; feedback only
Nup_armb_n up_armb up_arm vss vss nmos_rvt l=20n nfin=1 ; feedback only

* up output latch
Nup_latch_set_n up_latch up_arm up_latch_n vss nmos_rvt l=20n nfin=3 ; series pair sets the latch in about 10 ps
Nup_latch_ref_n up_latch_n ref vss vss nmos_rvt l=20n nfin=3 ; series pair sets the latch in about 10 ps
Nup_latch_hold_n up_latch_n up_early vss vss nmos_rvt l=20n nfin=1 ; holds only
Nup_latch_clr_p up_latch up_arm vdd vdd pmos_rvt l=20n nfin=3 ; clears the latch as fast as the set pair
Nup_latch_hold_p up_latch up_early vdd vdd pmos_rvt l=20n nfin=1 ; weak keeper, the set pair overdrives it
Nup_p up up_latch vdd vdd pmos_rvt l=20n nfin=2 ; two fins, as slow as the two-stage upb path
Nup_n up up_latch vss vss nmos_rvt l=20n nfin=2 ; two fins, as slow as the two-stage upb path
Nup_early_p up_early up_latch vdd vdd pmos_rvt l=20n nfin=4 ; light load keeps the extra stage short
Nup_early_n up_early up_latch vss vss nmos_rvt l=20n nfin=3 ; light load keeps the extra stage short
Nupb_p upb up_early vdd vdd pmos_rvt l=20n nfin=3 ; drives 1 fF and a 12-fin pump switch
Nupb_n upb up_early vss vss nmos_rvt l=20n nfin=2 ; drives 1 fF and a 12-fin pump switch

* dn arming latch
Ndn_arm_rst_p dn_arm_p rst vdd vdd pmos_rvt l=20n nfin=2 ; two fins each, so the series pair overdrives the keeper
Ndn_arm_fb_p dn_arm fb dn_arm_p vdd pmos_rvt l=20n nfin=2 ; two fins each, so the series pair overdrives the keeper
Ndn_arm_hold_p dn_arm dn_armb dn_arm_p vdd pmos_rvt l=20n nfin=1 ; holds only
Ndn_arm_rst_n dn_arm rst vss vss nmos_rvt l=20n nfin=2 ; clears the arming node early in the reset pulse
Ndn_arm_hold_n dn_arm dn_armb vss vss nmos_rvt l=60n nfin=1 ; weak keeper, 60n lets the arming pair win
Ndn_armb_p dn_armb dn_arm vdd vdd pmos_rvt l=20n nfin=1 ; feedback only
Ndn_armb_n dn_armb dn_arm vss vss nmos_rvt l=20n nfin=1 ; feedback only

* dn output latch
Ndn_latch_set_n dn_latch dn_arm dn_latch_n vss nmos_rvt l=20n nfin=3 ; series pair sets the latch in about 10 ps
Ndn_latch_fb_n dn_latch_n fb vss vss nmos_rvt l=20n nfin=3 ; series pair sets the latch in about 10 ps
Ndn_latch_hold_n dn_latch_n dn_early vss vss nmos_rvt l=20n nfin=1 ; holds only
Ndn_latch_clr_p dn_latch dn_arm vdd vdd pmos_rvt l=20n nfin=3 ; clears the latch as fast as the set pair
Ndn_latch_hold_p dn_latch dn_early vdd vdd pmos_rvt l=20n nfin=1 ; weak keeper, the set pair overdrives it
Ndn_p dn dn_latch vdd vdd pmos_rvt l=20n nfin=2 ; two fins, as slow as the two-stage dnb path
Ndn_n dn dn_latch vss vss nmos_rvt l=20n nfin=2 ; two fins, as slow as the two-stage dnb path
Ndn_early_p dn_early dn_latch vdd vdd pmos_rvt l=20n nfin=4 ; light load keeps the extra stage short
Ndn_early_n dn_early dn_latch vss vss nmos_rvt l=20n nfin=3 ; light load keeps the extra stage short
Ndnb_p dnb dn_early vdd vdd pmos_rvt l=20n nfin=3 ; drives 1 fF and a 12-fin pump switch
Ndnb_n dnb dn_early vss vss nmos_rvt l=20n nfin=2 ; drives 1 fF and a 12-fin pump switch

* reset
Nrst_pa rst up_latch rst_p vdd pmos_rvt l=80n nfin=2 ; 80n sets the reset pulse near 50 ps at tt
Nrst_pb rst_p dn_latch vdd vdd pmos_rvt l=80n nfin=2 ; 80n sets the reset pulse near 50 ps at tt
Nrst_pc rst en vdd vdd pmos_rvt l=20n nfin=1 ; holds rst high while en is low
Nrst_na rst up_latch rst_n vss nmos_rvt l=20n nfin=2 ; ends the reset pulse quickly
Nrst_nb rst dn_latch rst_n vss nmos_rvt l=20n nfin=2 ; ends the reset pulse quickly
Nrst_nc rst_n en vss vss nmos_rvt l=20n nfin=2 ; ends the reset pulse quickly

* wire loads
Cw_up_arm up_arm vss {0.15f*cscale*wire}
Cw_up_arm_p up_arm_p vss {0.15f*cscale*wire}
Cw_up_armb up_armb vss {0.15f*cscale*wire}
Cw_up_latch up_latch vss {0.15f*cscale*wire}
Cw_up_latch_n up_latch_n vss {0.15f*cscale*wire}
Cw_up_early up_early vss {0.15f*cscale*wire}
Cw_dn_arm dn_arm vss {0.15f*cscale*wire}
Cw_dn_arm_p dn_arm_p vss {0.15f*cscale*wire}
Cw_dn_armb dn_armb vss {0.15f*cscale*wire}
Cw_dn_latch dn_latch vss {0.15f*cscale*wire}
Cw_dn_latch_n dn_latch_n vss {0.15f*cscale*wire}
Cw_dn_early dn_early vss {0.15f*cscale*wire}
Cw_rst rst vss {0.15f*cscale*wire}
Cw_rst_p rst_p vss {0.15f*cscale*wire}
Cw_rst_n rst_n vss {0.15f*cscale*wire}
.ends pfd
