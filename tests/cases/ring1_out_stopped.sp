adaslope oscillator with out held by bypass, band 3 at vc = 0.35 V, tt
* wrote tests/cases/ring1_out_stopped.txt with ngspice -b, run in the folder of a vco bench run at tt
* (header.spice and cells_merged.spice), with bypass high so that out stays at ref while the ring runs
.include "header.spice"
.include "cells_merged.spice"
.include "../../../../../../circuits/adaslope_core.sp"
.param wire=1 wire_ring=1 wire_vi=1 wire_tspc=1

.param vctl=0.35 code0=1 code1=1 code2=0
vsupply vdd 0 {vdd}
ven ensource 0 {vdd}
ren ensource en 1k
vref ref 0 0
vbypass bypass 0 {vdd}
vband0 band0source 0 {code0*vdd}
rband0 band0source band0 1k
vband1 band1source 0 {code1*vdd}
rband1 band1source band1 1k
vband2 band2source 0 {code2*vdd}
rband2 band2source band2 1k
vcontrol control 0 {vctl}
rcontrol control vc {1.2k*rscale}
cw_vc vc 0 {2f*cscale*wire}
xvco vc band0 band1 band2 en ref bypass d2a out vdd vdd vdd vdd 0 adaslope_vco_groups
xd2b d2a d2b d2bb vdd 0 div2
cw_d2a d2a 0 {1f*cscale*wire*wire_tspc}
cw_d2b d2b 0 {1f*cscale*wire}
cload out 0 {20f*cscale}
.ic v(xvco.ring1)={0.1*vdd} v(xvco.ring2)={0.9*vdd}
.ic v(xvco.xbuf.trim)={vdd/2} v(xvco.xbuf.average)={vdd/2}
.options method=trap rshunt=1e9

.control
set wr_singlescale
set wr_vecnames
tran 1.5p 2n 0.5n 1.5p
wrdata ring1_out_stopped.txt v(xvco.ring1) v(d2a) v(out)
.endc
.end
