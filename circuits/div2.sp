.subckt div2 clk q qb vdd vss stage_wire=1

* clk drives four single-fin gates only, because every fin here loads a ring node

* input latch, open while clk is low
Nlatchp1 latch_mid state vdd vdd pmos_rvt l=20n nfin=1 ; minimum, the cell still divides 14 GHz at ss
Nlatchp2 latch clk latch_mid vdd pmos_rvt l=20n nfin=1 ; clock gate, minimum for the ring load
Nlatchn latch state vss vss nmos_rvt l=20n nfin=1 ; minimum

* precharge stage, evaluates on the rising clk edge
Nevalp eval clk vdd vdd pmos_rvt l=20n nfin=1 ; clock gate, minimum for the ring load
Nevaln1 eval latch eval_mid vss nmos_rvt l=20n nfin=1 ; minimum
Nevaln2 eval_mid clk vss vss nmos_rvt l=20n nfin=1 ; clock gate, minimum for the ring load

* output stage
* state floats while clk is low, which holds for 1 ns at ss and 125 C
Nstatep state eval vdd vdd pmos_rvt l=20n nfin=1 ; minimum
Nstaten1 state clk state_mid vss nmos_rvt l=20n nfin=1 ; clock gate, minimum for the ring load
Nstaten2 state_mid eval vss vss nmos_rvt l=20n nfin=1 ; minimum

* output buffers
Nqn q state vss vss nmos_rvt l=20n nfin=2 ; drives 1 fF wire and the next div2 clk, 21 ps rise at tt
Nqp q state vdd vdd pmos_rvt l=20n nfin=2 ; as the n device
Nqbn qb q vss vss nmos_rvt l=20n nfin=1 ; qb carries wire only
Nqbp qb q vdd vdd pmos_rvt l=20n nfin=1 ; qb carries wire only

* wire loads
Cw_latch_mid latch_mid vss {0.15f*cscale*wire*stage_wire}
Cw_latch latch vss {0.15f*cscale*wire*stage_wire}
Cw_eval eval vss {0.15f*cscale*wire*stage_wire}
Cw_eval_mid eval_mid vss {0.15f*cscale*wire*stage_wire}
Cw_state state vss {0.15f*cscale*wire*stage_wire}
Cw_state_mid state_mid vss {0.15f*cscale*wire*stage_wire}
.ends div2
