.subckt clkbuf in ref bypass en out vdd vss
bout out vss v = (v(bypass,vss) > v(vdd,vss)/2) ? v(ref,vss) : v(in,vss)
.ends clkbuf
