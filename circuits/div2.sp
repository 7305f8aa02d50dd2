* div2
.subckt div2 vdd vss clk out
.ends
