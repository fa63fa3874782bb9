.subckt viconv vc band0 band1 band2 en vbn vp vn vdd vss
* this model pairs only with behav/ring.sp: vp passes vc (zero while en is low) and vn carries the
* band slope, 1 V for 100 GHz/V, so that the ring runs at 4 GHz (band 0) to 7 GHz (band 7) at vc = 0.35 V
bcode code vss v = (v(band0,vss) > v(vdd,vss)/2) + 2*(v(band1,vss) > v(vdd,vss)/2) + 4*(v(band2,vss) > v(vdd,vss)/2)
bvp vp vss v = (v(en,vss) > v(vdd,vss)/2)*v(vc,vss)
bvn vn vss v = 0.16*pow(1.75, v(code,vss)/7)
.ends viconv
