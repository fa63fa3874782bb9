.subckt chargepump up upb dn dnb preset slope trim0 trim1 trim2 vc vdd vss
* trim code as a voltage, 30 uA at code 4
bcode code vss v = (v(trim0,vss) > v(vdd,vss)/2) + 2*(v(trim1,vss) > v(vdd,vss)/2) + 4*(v(trim2,vss) > v(vdd,vss)/2)

* pump, fading out within 50 mV of either rail
* the switch weights follow the up and dn ramps linearly, so each pulse delivers the charge of an
* ideal switch at mid-swing wherever the time steps fall
bpump vss vc i = 30u*v(vdd,vss)/0.7*(0.68+0.08*v(code,vss))*(
+ max(0, min(1, v(up,vss)/v(vdd,vss)))*max(0, tanh((v(vdd,vss)-v(vc,vss))/50m))
+ - max(0, min(1, v(dn,vss)/v(vdd,vss)))*max(0, tanh(v(vc,vss)/50m)))

* preset to mid-supply, or to 0.586 vdd with slope
bpreset vc vss i = (v(preset,vss) > v(vdd,vss)/2)*(v(vc,vss)-v(vdd,vss)*(0.5+0.086*(v(slope,vss) > v(vdd,vss)/2)))/300
.ends chargepump
