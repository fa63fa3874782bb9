.subckt pfd ref fb en up upb dn dnb vdd vss
* inputs scaled to the supply
bref refn vss v = v(ref,vss)/v(vdd,vss)
bfb fbn vss v = v(fb,vss)/v(vdd,vss)
ben enn vss v = v(en,vss)/v(vdd,vss)
ain [refn fbn enn] [refd fbd end] pfd_in

* tri-state detector
aup end refd NULL rst upd upbd pfd_flop
adn end fbd NULL rst dnd dnbd pfd_flop
arst [upd dnd] rst pfd_reset

* outputs
aout [upd upbd dnd dnbd] [upn upbn dnn dnbn] pfd_out
bup up vss v = v(upn,vss)*v(vdd,vss)
bupb upb vss v = v(upbn,vss)*v(vdd,vss)
bdn dn vss v = v(dnn,vss)*v(vdd,vss)
bdnb dnb vss v = v(dnbn,vss)*v(vdd,vss)

.model pfd_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
+ data_load=1f clk_load=1f set_load=1f reset_load=1f)
.model pfd_reset d_and(rise_delay=50p fall_delay=10p input_load=1f)
.model pfd_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=10p t_fall=10p)
.ends pfd
