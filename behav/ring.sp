.subckt ring vp vn out1 out2 out3 vdd vss
* f = 100 GHz/V * v(vn) * (v(vp) - 0.1 V) with vp and vn as set by behav/viconv.sp
* node fr holds f in units of 10 GHz
bfr fr vss v = 10*v(vn,vss)*max(v(vp,vss)-0.1, 0)

* phase in cycles on a 1 F integrator
* the source is off in the operating point, so the phase starts at zero
bph vss ph i = (time > 0)*1e10*v(fr,vss)
cph ph vss 1
rph ph vss 1e12

* three phases 120 degrees apart, 15 ps edges at any frequency
bout1 out1 vss v = v(vdd,vss)/2*(1+tanh(2.33/max(v(fr,vss), 0.05)*cos(6.283185307179586*v(ph,vss))))
bout2 out2 vss v = v(vdd,vss)/2*(1+tanh(2.33/max(v(fr,vss), 0.05)*cos(6.283185307179586*(v(ph,vss)-1/3))))
bout3 out3 vss v = v(vdd,vss)/2*(1+tanh(2.33/max(v(fr,vss), 0.05)*cos(6.283185307179586*(v(ph,vss)-2/3))))
.ends ring
