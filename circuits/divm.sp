.subckt divm clk nsel0 nsel1 rstb out vdd vss

* clock gate, held high while rstb is low
Nclk_in_p clk_in clk vdd vdd pmos_rvt l=20n nfin=2 ; small load on the div2 output
Nclk_in_n clk_in clk vss vss nmos_rvt l=20n nfin=1 ; small load on the div2 output
Nclk_pa clk_int clk_in vdd vdd pmos_rvt l=20n nfin=3 ; drives six two-fin latch gates and the clkb inverter
Nclk_pb clk_int rstb vdd vdd pmos_rvt l=20n nfin=1 ; static reset
Nclk_na clk_int clk_in clk_n vss nmos_rvt l=20n nfin=4 ; series pair, as fast as the pull-up
Nclk_nb clk_n rstb vss vss nmos_rvt l=20n nfin=4 ; series pair, as fast as the pull-up
Nclkb_p clkb clk_int vdd vdd pmos_rvt l=20n nfin=3 ; drives six two-fin latch gates
Nclkb_n clkb clk_int vss vss nmos_rvt l=20n nfin=3 ; drives six two-fin latch gates

* reset
Nrst_p rst rstb vdd vdd pmos_rvt l=20n nfin=1 ; static
Nrst_n rst rstb vss vss nmos_rvt l=20n nfin=1 ; static

* next state of q0, stored inverted
Nd0_n1 d0b q2b d0_n1 vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_n2 d0_n1 q0b d0_n2 vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_n3 d0_n1 nsel0 d0_n2 vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_n4 d0_n2 q1 vss vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_n5 d0_n2 q0b d0_n3 vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_n6 d0_n3 nsel1 vss vss nmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p1 d0b q2b vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p2 d0_p1 q0b vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p3 d0b nsel0 d0_p1 vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p4 d0_p2 q1 vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p5 d0b q0b d0_p2 vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper
Nd0_p6 d0b nsel1 d0_p2 vdd pmos_rvt l=20n nfin=2 ; two fins, so the gate overdrives the master keeper

* next state of q2, stored inverted and held while q0 is high
Nd2_hold_n q2b q0 d2b vss nmos_rvt l=20n nfin=2 ; two fins, so the mux overdrives the master keeper
Nd2_hold_p q2b q0b d2b vdd pmos_rvt l=20n nfin=2 ; two fins, so the mux overdrives the master keeper
Nd2_load_n q1 q0b d2b vss nmos_rvt l=20n nfin=2 ; two fins, so the mux overdrives the master keeper
Nd2_load_p q1 q0 d2b vdd pmos_rvt l=20n nfin=2 ; two fins, so the mux overdrives the master keeper

* every latch holds its input node with a weak keeper that the pass gate overdrives
* reset pulls one master input past its keeper, and the open slaves pass it on
* reset sets q0 and clears q1 and q2, and out then first rises on the second clk edge after rstb rises

* q0 flop, complement out
Nq0_in_n d0b clkb q0_master_in vss nmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq0_in_p d0b clk_int q0_master_in vdd pmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq0_reset q0_master_in rst vss vss nmos_rvt l=20n nfin=1 ; static reset, overdrives the keeper
Nq0_master_p q0_master q0_master_in vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq0_master_n q0_master q0_master_in vss vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq0_master_keep_p q0_master_in q0_master vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq0_master_keep_n q0_master_in q0_master vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq0_pass_n q0_master clk_int q0 vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq0_pass_p q0_master clkb q0 vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq0_slave_p q0b q0 vdd vdd pmos_rvt l=20n nfin=2 ; drives the q1 input, the mux select and four gates
Nq0_slave_n q0b q0 vss vss nmos_rvt l=20n nfin=2 ; drives the q1 input, the mux select and four gates
Nq0_keep_p q0 q0b vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq0_keep_n q0 q0b vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device

* q1 flop
Nq1_in_n q0b clkb q1_master_in vss nmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq1_in_p q0b clk_int q1_master_in vdd pmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq1_reset q1_master_in rst vss vss nmos_rvt l=20n nfin=1 ; static reset, overdrives the keeper
Nq1_master_p q1_master q1_master_in vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq1_master_n q1_master q1_master_in vss vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq1_master_keep_p q1_master_in q1_master vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq1_master_keep_n q1_master_in q1_master vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq1_pass_n q1_master clk_int q1b vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq1_pass_p q1_master clkb q1b vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq1_slave_p q1 q1b vdd vdd pmos_rvt l=20n nfin=2 ; drives the q2 input mux and two gates
Nq1_slave_n q1 q1b vss vss nmos_rvt l=20n nfin=2 ; drives the q2 input mux and two gates
Nq1_keep_p q1b q1 vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq1_keep_n q1b q1 vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device

* q2 flop, complement out
Nq2_in_n d2b clkb q2_master_in vss nmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq2_in_p d2b clk_int q2_master_in vdd pmos_rvt l=20n nfin=2 ; two fins, so the input overdrives the master keeper
Nq2_reset q2_master_in rstb vdd vdd pmos_rvt l=20n nfin=1 ; static reset, overdrives the keeper
Nq2_master_p q2_master q2_master_in vdd vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq2_master_n q2_master q2_master_in vss vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq2_master_keep_p q2_master_in q2_master vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq2_master_keep_n q2_master_in q2_master vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq2_pass_n q2_master clk_int q2 vss nmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq2_pass_p q2_master clkb q2 vdd pmos_rvt l=20n nfin=2 ; two fins, so the master overdrives the slave keeper
Nq2_slave_p q2b q2 vdd vdd pmos_rvt l=20n nfin=2 ; drives the output inverter, the mux and two gates
Nq2_slave_n q2b q2 vss vss nmos_rvt l=20n nfin=2 ; drives the output inverter, the mux and two gates
Nq2_keep_p q2 q2b vdd vdd pmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device
Nq2_keep_n q2 q2b vss vss nmos_rvt l=300n nfin=1 ; 300n makes the keeper about five times weaker than a 20n device

* output
Nout_p out q2b vdd vdd pmos_rvt l=20n nfin=3 ; 20-80% rise under 30 ps into 1 fF and the pfd input at ss
Nout_n out q2b vss vss nmos_rvt l=20n nfin=2 ; matches the rise

* wire loads
Cw_clk_in clk_in vss {0.15f*cscale*wire}
Cw_clk_n clk_n vss {0.15f*cscale*wire}
Cw_clkb clkb vss {0.15f*cscale*wire}
Cw_clk_int clk_int vss {0.15f*cscale*wire}
Cw_rst rst vss {0.15f*cscale*wire}
Cw_d0b d0b vss {0.15f*cscale*wire}
Cw_d0_n1 d0_n1 vss {0.15f*cscale*wire}
Cw_d0_n2 d0_n2 vss {0.15f*cscale*wire}
Cw_d0_n3 d0_n3 vss {0.15f*cscale*wire}
Cw_d0_p1 d0_p1 vss {0.15f*cscale*wire}
Cw_d0_p2 d0_p2 vss {0.15f*cscale*wire}
Cw_d2b d2b vss {0.15f*cscale*wire}
Cw_q0 q0 vss {0.15f*cscale*wire}
Cw_q0b q0b vss {0.15f*cscale*wire}
Cw_q1 q1 vss {0.15f*cscale*wire}
Cw_q1b q1b vss {0.15f*cscale*wire}
Cw_q2 q2 vss {0.15f*cscale*wire}
Cw_q2b q2b vss {0.15f*cscale*wire}
Cw_q0_master_in q0_master_in vss {0.15f*cscale*wire}
Cw_q0_master q0_master vss {0.15f*cscale*wire}
Cw_q1_master_in q1_master_in vss {0.15f*cscale*wire}
Cw_q1_master q1_master vss {0.15f*cscale*wire}
Cw_q2_master_in q2_master_in vss {0.15f*cscale*wire}
Cw_q2_master q2_master vss {0.15f*cscale*wire}
.ends divm
