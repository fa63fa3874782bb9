.subckt loopfilter vc vss
rzero vc c1 {1.2k*rscale}
cint c1 vss {100p*cscale}
cripple vc vss {3.3p*cscale}
cw_c1 c1 vss {0.15f*cscale*wire}
.ends loopfilter
