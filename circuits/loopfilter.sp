.subckt loopfilter vc vss
rzero vc c1 {600*rscale} ; zero at 1.3 MHz, about a sixth of the loop bandwidth, 600 ohm for low thermal noise
cint c1 vss {200p*cscale}
cripple vc vss {6.6p*cscale} ; ripple pole at 42 MHz, about five times the loop bandwidth
cw_c1 c1 vss {0.15f*cscale*wire}
.ends loopfilter
