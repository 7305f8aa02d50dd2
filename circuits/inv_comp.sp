* inv_comp
.subckt inv_comp vdd vss vbn in out
.ends
