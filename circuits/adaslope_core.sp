.subckt adaslope_vco vc band0 band1 band2 en ref bypass d2a out vdd vss
xgroups vc band0 band1 band2 en ref bypass d2a out vdd vdd vdd vdd vss adaslope_vco_groups
.ends adaslope_vco

* the supply of each group has its own port so that a testbench can measure its current
.subckt adaslope_vco_groups vc band0 band1 band2 en ref bypass d2a out vdd_ring vdd_converter vdd_feedback vdd_buffer vss

* oscillator
xbias en vbn vbp vdd_converter vss bias
xvi vc band0 band1 band2 en vbn vp vn vdd_converter vss viconv
xring vp vn ring1 ring2 ring3 vdd_ring vss ring

* ring loads
xd2a ring1 d2a d2ab vdd_feedback vss div2 stage_wire={wire_tspc}
xbuf ring2 ref bypass en out vdd_buffer vss clkbuf

* wire loads
cw_ring1 ring1 vss {2f*cscale*wire*wire_ring}
cw_ring2 ring2 vss {2f*cscale*wire*wire_ring}
cw_ring3 ring3 vss {2f*cscale*wire*wire_ring}
cw_vbn vbn vss {1f*cscale*wire}
cw_vbp vbp vss {1f*cscale*wire}
cw_vp vp vss {1f*cscale*wire*wire_vi}
cw_vn vn vss {1f*cscale*wire*wire_vi}
cw_d2ab d2ab vss {1f*cscale*wire*wire_tspc}
.ends adaslope_vco_groups

.subckt adaslope_core ref en rstb preset slope band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out vdd vss
xgroups ref en rstb preset slope band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out vdd vdd vdd vdd vss adaslope_core_groups
.ends adaslope_core

.subckt adaslope_core_groups ref en rstb preset slope band0 band1 band2 nsel0 nsel1 trim0 trim1 trim2 bypass vc fb out vdd_ring vdd_converter vdd_feedback vdd_buffer vss

* phase detector, pump and filter
xpfd ref fb en up upb dn dnb vdd_feedback vss pfd
xcp up upb dn dnb preset slope trim0 trim1 trim2 vc vdd_feedback vss chargepump
xlf vc vss loopfilter

* oscillator and output
xvco vc band0 band1 band2 en ref bypass d2a out vdd_ring vdd_converter vdd_feedback vdd_buffer vss adaslope_vco_groups

* feedback divider
xd2b d2a d2b d2bb vdd_feedback vss div2
xdm d2b nsel0 nsel1 rstb fb vdd_feedback vss divm

* wire loads
cw_vc vc vss {2f*cscale*wire}
cw_ref ref vss {1f*cscale*wire}
cw_fb fb vss {1f*cscale*wire}
cw_up up vss {1f*cscale*wire}
cw_upb upb vss {1f*cscale*wire}
cw_dn dn vss {1f*cscale*wire}
cw_dnb dnb vss {1f*cscale*wire}
cw_d2a d2a vss {1f*cscale*wire*wire_tspc}
cw_d2b d2b vss {1f*cscale*wire}
cw_d2bb d2bb vss {1f*cscale*wire}
cw_out out vss {1f*cscale*wire}
.ends adaslope_core_groups
