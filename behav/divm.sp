.subckt divm clk nsel0 nsel1 rstb out vdd vss
* clock level and latch windows as in div2
bx x vss v = max(0, min(1, v(clk,vss)/v(vdd,vss)))
bopenm openm vss v = 0.5*(1-tanh((v(x,vss)-0.05)/0.01))
bopens opens vss v = 0.5*(1+tanh((v(x,vss)-0.95)/0.01))

* cleared while rstb is low and in the operating point
bclear clear vss v = time > 0 ? 0.5*(1-tanh((v(rstb,vss)/v(vdd,vss)-0.5)/0.03)) : 1

* next count, from 0 up to 3 + nsel
bmodulus modulus vss v = 4 + (v(nsel0,vss) > v(vdd,vss)/2) + 2*(v(nsel1,vss) > v(vdd,vss)/2)
bcount count vss v = (v(s0,vss) > v(vdd,vss)/2) + 2*(v(s1,vss) > v(vdd,vss)/2) + 4*(v(s2,vss) > v(vdd,vss)/2)
bnext next vss v = v(count,vss) >= v(modulus,vss)-1 ? 0 : v(count,vss)+1

* count flops
bm0 vss m0 i = 0.3m*((1-v(clear,vss))*(v(openm,vss)*(v(next,vss) - 2*floor(v(next,vss)/2))*v(vdd,vss)
+ + (1-v(openm,vss))*(v(m0,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(m0,vss))
bs0 vss s0 i = 0.3m*((1-v(clear,vss))*(v(opens,vss)*v(m0,vss)
+ + (1-v(opens,vss))*(v(s0,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(s0,vss))
cm0 m0 vss 1f
cs0 s0 vss 1f

bm1 vss m1 i = 0.3m*((1-v(clear,vss))*(v(openm,vss)*(floor(v(next,vss)/2) - 2*floor(v(next,vss)/4))*v(vdd,vss)
+ + (1-v(openm,vss))*(v(m1,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(m1,vss))
bs1 vss s1 i = 0.3m*((1-v(clear,vss))*(v(opens,vss)*v(m1,vss)
+ + (1-v(opens,vss))*(v(s1,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(s1,vss))
cm1 m1 vss 1f
cs1 s1 vss 1f

bm2 vss m2 i = 0.3m*((1-v(clear,vss))*(v(openm,vss)*floor(v(next,vss)/4)*v(vdd,vss)
+ + (1-v(openm,vss))*(v(m2,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(m2,vss))
bs2 vss s2 i = 0.3m*((1-v(clear,vss))*(v(opens,vss)*v(m2,vss)
+ + (1-v(opens,vss))*(v(s2,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(s2,vss))
cm2 m2 vss 1f
cs2 s2 vss 1f

* output flop, high for the upper half of the count so that it rises on the wrap and the
* cleared state lies in the low half, blended into out along the clock edge as in div2
bm3 vss m3 i = 0.3m*((1-v(clear,vss))*(v(openm,vss)*(v(next,vss) >= ceil(v(modulus,vss)/2))*v(vdd,vss)
+ + (1-v(openm,vss))*(v(m3,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(m3,vss))
bs3 vss s3 i = 0.3m*((1-v(clear,vss))*(v(opens,vss)*v(m3,vss)
+ + (1-v(opens,vss))*(v(s3,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0)) - v(s3,vss))
cm3 m3 vss 1f
cs3 s3 vss 1f
bout out vss v = v(s3,vss) + max(0, min(1, (v(x,vss)-0.1)/0.8))*(v(m3,vss)-v(s3,vss))
.ends divm
