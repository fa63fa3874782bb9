.subckt bias en vbn vbp vdd vss
* fixed gate biases, off while en is low
bvbn nbn vss v = (v(en,vss) > v(vdd,vss)/2)*0.4
bvbp nbp vss v = v(vdd,vss) - (v(en,vss) > v(vdd,vss)/2)*0.4
rvbn nbn vbn 10k
rvbp nbp vbp 10k
.ends bias
