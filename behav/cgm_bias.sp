* cgm_bias, behavioural
* levels of the transistor bias at tt
.subckt cgm_bias vdd vss en vbn vbp
.param vbn_level=0.40 vbp_level=0.376

bn vbn_ideal vss v = (v(en,vss) > v(vdd,vss)/2 ? vbn_level : 0)
bp vbp_ideal vss v = (v(en,vss) > v(vdd,vss)/2 ? v(vdd,vss) - vbp_level : v(vdd,vss))
rn vbn_ideal vbn 1k
rp vbp_ideal vbp 1k
.ends cgm_bias
