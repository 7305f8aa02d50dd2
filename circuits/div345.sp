* div345
.subckt div345 vdd vss clk s0 s1 out
.ends
