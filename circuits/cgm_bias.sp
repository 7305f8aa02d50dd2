* cgm_bias
.subckt cgm_bias vdd vss en vbn vbp
.ends
