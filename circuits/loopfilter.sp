.subckt loopfilter vc vss
rzero vc c1 {1.2k*rscale} ; zero at 1.3 MHz, about a sixth of the loop bandwidth
cint c1 vss {100p*cscale}
cripple vc vss {3.3p*cscale} ; ripple pole at 42 MHz, about five times the loop bandwidth
cw_c1 c1 vss {0.15f*cscale*wire}
.ends loopfilter
