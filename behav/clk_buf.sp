* clk_buf, behavioural
.subckt clk_buf vdd vss q qb out
bout out vss v = v(vdd,vss)*(0.5 + 0.5*tanh(8*(v(q,vss) - v(qb,vss))/v(vdd,vss)))
.ends clk_buf
