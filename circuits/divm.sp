.subckt divm clk nsel0 nsel1 rstb out vdd vss

* clock gate, held high while rstb is low
Nclk_in_p clk_in clk vdd vdd pmos_rvt l=20n nfin=2 ; small load on the div2 output
Nclk_in_n clk_in clk vss vss nmos_rvt l=20n nfin=1 ; small load on the div2 output
Nclk_pa clk_int clk_in vdd vdd pmos_rvt l=20n nfin=3 ; drives twelve latch gates and the clkb inverter
Nclk_pb clk_int rstb vdd vdd pmos_rvt l=20n nfin=1 ; static reset
Nclk_na clk_int clk_in clk_n vss nmos_rvt l=20n nfin=4 ; series pair, as fast as the pull-up
Nclk_nb clk_n rstb vss vss nmos_rvt l=20n nfin=4 ; series pair, as fast as the pull-up
Nclkb_p clkb clk_int vdd vdd pmos_rvt l=20n nfin=3 ; drives twelve latch gates
Nclkb_n clkb clk_int vss vss nmos_rvt l=20n nfin=3 ; drives twelve latch gates

* next state of q0, stored inverted
Nd0_n1 d0b q2b d0_n1 vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_n2 d0_n1 q0b d0_n2 vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_n3 d0_n1 nsel0 d0_n2 vss nmos_rvt l=20n nfin=1 ; minimum, static select
Nd0_n4 d0_n2 q1 vss vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_n5 d0_n2 q0b d0_n3 vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_n6 d0_n3 nsel1 vss vss nmos_rvt l=20n nfin=1 ; minimum, static select
Nd0_p1 d0b q2b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_p2 d0_p1 q0b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_p3 d0b nsel0 d0_p1 vdd pmos_rvt l=20n nfin=1 ; minimum, static select
Nd0_p4 d0_p2 q1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_p5 d0b q0b d0_p2 vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd0_p6 d0b nsel1 d0_p2 vdd pmos_rvt l=20n nfin=1 ; minimum, static select

* next state of q2, held while q0 is high
Nd2_hold_n out q0 d2 vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd2_hold_p out q0b d2 vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd2_load_n q1b q0b d2 vss nmos_rvt l=20n nfin=1 ; minimum, settles within one clock period
Nd2_load_p q1b q0 d2 vdd pmos_rvt l=20n nfin=1 ; minimum, settles within one clock period

* q0 flop
* reset sets q0 and clears q1 and q2, and out then first rises on the second clk edge after rstb rises
Nq0_in_n d0b clkb q0_master_in vss nmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq0_in_p d0b clk_int q0_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq0_master_pa q0_master q0_master_in vdd vdd pmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq0_master_pb q0_master rstb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static reset
Nq0_master_na q0_master q0_master_in q0_master_n vss nmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq0_master_nb q0_master_n rstb vss vss nmos_rvt l=20n nfin=1 ; minimum, static reset
Nq0_master_fb_p q0_master_fb q0_master vdd vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq0_master_fb_n q0_master_fb q0_master vss vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq0_hold_n q0_master_fb clk_int q0_master_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq0_hold_p q0_master_fb clkb q0_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq0_pass_n q0_master clk_int q0_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq0_pass_p q0_master clkb q0_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq0_slave_p q0b q0_slave_in vdd vdd pmos_rvt l=20n nfin=1 ; minimum, its loads settle well within one clock period
Nq0_slave_n q0b q0_slave_in vss vss nmos_rvt l=20n nfin=1 ; minimum, its loads settle well within one clock period
Nq0_slave_fb_p q0 q0b vdd vdd pmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq0_slave_fb_n q0 q0b vss vss nmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq0_keep_n q0 clkb q0_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq0_keep_p q0 clk_int q0_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only

* q1 flop
Nq1_in_n q0b clkb q1_master_in vss nmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq1_in_p q0b clk_int q1_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq1_master_pa q1_master q1_master_in vdd vdd pmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq1_master_pb q1_master rstb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static reset
Nq1_master_na q1_master q1_master_in q1_master_n vss nmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq1_master_nb q1_master_n rstb vss vss nmos_rvt l=20n nfin=1 ; minimum, static reset
Nq1_master_fb_p q1_master_fb q1_master vdd vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq1_master_fb_n q1_master_fb q1_master vss vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq1_hold_n q1_master_fb clk_int q1_master_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq1_hold_p q1_master_fb clkb q1_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq1_pass_n q1_master clk_int q1_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq1_pass_p q1_master clkb q1_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq1_slave_p q1 q1_slave_in vdd vdd pmos_rvt l=20n nfin=1 ; minimum, its loads settle well within one clock period
Nq1_slave_n q1 q1_slave_in vss vss nmos_rvt l=20n nfin=1 ; minimum, its loads settle well within one clock period
Nq1_slave_fb_p q1b q1 vdd vdd pmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq1_slave_fb_n q1b q1 vss vss nmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq1_keep_n q1b clkb q1_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq1_keep_p q1b clk_int q1_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only

* q2 flop
Nq2_in_n d2 clkb q2_master_in vss nmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq2_in_p d2 clk_int q2_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, the input settles within half a clock period
Nq2_master_pa q2_master q2_master_in vdd vdd pmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq2_master_pb q2_master rstb vdd vdd pmos_rvt l=20n nfin=1 ; minimum, static reset
Nq2_master_na q2_master q2_master_in q2_master_n vss nmos_rvt l=20n nfin=1 ; minimum, latch internal
Nq2_master_nb q2_master_n rstb vss vss nmos_rvt l=20n nfin=1 ; minimum, static reset
Nq2_master_fb_p q2_master_fb q2_master vdd vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq2_master_fb_n q2_master_fb q2_master vss vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq2_hold_n q2_master_fb clk_int q2_master_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq2_hold_p q2_master_fb clkb q2_master_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq2_pass_n q2_master clk_int q2_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq2_pass_p q2_master clkb q2_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, drives one inverter
Nq2_slave_p out q2_slave_in vdd vdd pmos_rvt l=20n nfin=3 ; 20-80% rise under 30 ps into 1 fF and the pfd input at ss
Nq2_slave_n out q2_slave_in vss vss nmos_rvt l=20n nfin=2 ; matches the rise
Nq2_slave_fb_p q2b out vdd vdd pmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq2_slave_fb_n q2b out vss vss nmos_rvt l=20n nfin=1 ; minimum, also the complement output
Nq2_keep_n q2b clkb q2_slave_in vss nmos_rvt l=20n nfin=1 ; minimum, feedback only
Nq2_keep_p q2b clk_int q2_slave_in vdd pmos_rvt l=20n nfin=1 ; minimum, feedback only

* wire loads
Cw_clk_in clk_in vss {0.15f*cscale*wire}
Cw_clk_n clk_n vss {0.15f*cscale*wire}
Cw_clkb clkb vss {0.15f*cscale*wire}
Cw_clk_int clk_int vss {0.15f*cscale*wire}
Cw_d0b d0b vss {0.15f*cscale*wire}
Cw_d0_n1 d0_n1 vss {0.15f*cscale*wire}
Cw_d0_n2 d0_n2 vss {0.15f*cscale*wire}
Cw_d0_n3 d0_n3 vss {0.15f*cscale*wire}
Cw_d0_p1 d0_p1 vss {0.15f*cscale*wire}
Cw_d0_p2 d0_p2 vss {0.15f*cscale*wire}
Cw_d2 d2 vss {0.15f*cscale*wire}
Cw_q0 q0 vss {0.15f*cscale*wire}
Cw_q0b q0b vss {0.15f*cscale*wire}
Cw_q1 q1 vss {0.15f*cscale*wire}
Cw_q1b q1b vss {0.15f*cscale*wire}
Cw_q2b q2b vss {0.15f*cscale*wire}
Cw_q0_master_in q0_master_in vss {0.15f*cscale*wire}
Cw_q0_master q0_master vss {0.15f*cscale*wire}
Cw_q0_master_fb q0_master_fb vss {0.15f*cscale*wire}
Cw_q0_slave_in q0_slave_in vss {0.15f*cscale*wire}
Cw_q0_master_n q0_master_n vss {0.15f*cscale*wire}
Cw_q1_master_in q1_master_in vss {0.15f*cscale*wire}
Cw_q1_master q1_master vss {0.15f*cscale*wire}
Cw_q1_master_fb q1_master_fb vss {0.15f*cscale*wire}
Cw_q1_slave_in q1_slave_in vss {0.15f*cscale*wire}
Cw_q1_master_n q1_master_n vss {0.15f*cscale*wire}
Cw_q2_master_in q2_master_in vss {0.15f*cscale*wire}
Cw_q2_master q2_master vss {0.15f*cscale*wire}
Cw_q2_master_fb q2_master_fb vss {0.15f*cscale*wire}
Cw_q2_slave_in q2_slave_in vss {0.15f*cscale*wire}
Cw_q2_master_n q2_master_n vss {0.15f*cscale*wire}
.ends divm
