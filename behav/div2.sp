* div2, behavioural
.subckt div2 vdd vss clk out
abit [clk] [dclk] to_digital
adiv dclk dout div_two
aout [dout] [out] to_analog

.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model div_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends div2
