* clk_buf
.subckt clk_buf vdd vss q qb out
.ends
