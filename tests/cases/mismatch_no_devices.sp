* passives only
.subckt filter in out vss
Rf in out {10k*rscale}
Cf out vss {40p*cscale}
.ends filter
