* win_comp
.subckt win_comp vdd vss vc hi lo
.ends
