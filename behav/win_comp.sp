* win_comp, behavioural
.subckt win_comp vdd vss vc hi lo
bhi hi vss v = v(vdd,vss)*(0.5 + 0.5*tanh(50*(v(vc,vss)/v(vdd,vss) - 0.75)))
blo lo vss v = v(vdd,vss)*(0.5 - 0.5*tanh(50*(v(vc,vss)/v(vdd,vss) - 0.25)))
.ends win_comp
