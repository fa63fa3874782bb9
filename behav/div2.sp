.subckt div2 clk q qb vdd vss stage_wire=1
* clock level as a fraction of the supply
bx x vss v = max(0, min(1, v(clk,vss)/v(vdd,vss)))

* master open near the low rail, slave open near the high rail
bopenm openm vss v = 0.5*(1-tanh((v(x,vss)-0.05)/0.01))
bopens opens vss v = 0.5*(1+tanh((v(x,vss)-0.95)/0.01))

* latches track with 3.3 ps while open and pull to the nearer rail while closed
* the operating point would leave them at mid-supply, so they are cleared while time is zero
bm vss m i = time > 0 ? 0.3m*(v(openm,vss)*(v(vdd,vss)-v(s,vss))
+ + (1-v(openm,vss))*(v(m,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) - v(m,vss)) : -0.3m*v(m,vss)
cm m vss 1f
bs vss s i = time > 0 ? 0.3m*(v(opens,vss)*v(m,vss)
+ + (1-v(opens,vss))*(v(s,vss) > v(vdd,vss)/2 ? v(vdd,vss) : 0) - v(s,vss)) : -0.3m*v(s,vss)
cs s vss 1f

* the output blends slave into master along the rising clock edge, so q crosses mid-supply
* exactly when clk does and its timing does not depend on where the time steps fall
bq q vss v = v(s,vss) + max(0, min(1, (v(x,vss)-0.1)/0.8))*(v(m,vss)-v(s,vss))
bqb qb vss v = v(vdd,vss) - v(q,vss)
.ends div2
