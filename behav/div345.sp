* div345, behavioural
* three counters run side by side and s1, s0 pick one
.subckt div345 vdd vss clk s0 s1 out
abits [clk s0 s1] [dclk ds0 ds1] to_digital
adiv3 dclk d3 div_three
adiv4 dclk d4 div_four
adiv5 dclk d5 div_five
ans0 ds0 ns0 gate_not
ans1 ds1 ns1 gate_not
apick3 [d3 ns0 ns1] p3 gate_and
apick4 [d4 ds0 ns1] p4 gate_and
apick5 [d5 ds1] p5 gate_and
amerge [p3 p4 p5] dout gate_or
aout [dout] [out] to_analog

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model div_three d_fdiv(div_factor=3 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_four d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_five d_fdiv(div_factor=5 high_cycles=2 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model gate_not d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model gate_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model gate_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends div345
