* jinrel_core
.subckt jinrel_core vdd vss en ref clk_out clk_div t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s0 s1 hold l0 l1 l2 l3 vc_hi vc_lo dll_rst_n pair_en

* bias and converter
xbias vdd vss en vbn vbp cgm_bias
xconv vdd vss en vc isrc vi_conv

* oscillator and output
xosc vdd vss isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn q qb relax_osc
xbuf vdd vss q qb clk_out clk_buf

* feedback divider, retimed on the oscillator's clock so that clk_div and div_q are a quarter apart
xdiv345 vdd vss q s0 s1 clk_div345 div345
xdiv2 vdd vss clk_div345 div_raw div2
xret vdd vss q qb div_raw s0 s1 clk_div div_q retimer

* detector and filter
xpd vdd vss ref clk_div pd xor_pd
xquad vdd vss vbn dll_rst_n ref clk_div div_q pd_late dll_vctl quad_pd
xsteer vdd vss pair_en pd pd_late pd_a pd_b pair_steer
xfilter vss pd_a pd_b vc vcap loop_filter
xhold vdd vss hold l0 l1 l2 l3 vc vcap vc_hold
xwin vdd vss vc vc_hi vc_lo win_comp

* nets between blocks
cen en vss {0.5f*wire_scale}
cvbn vbn vss {0.5f*wire_scale}
cvbp vbp vss {0.5f*wire_scale}
cisrc isrc vss {0.5f*wire_scale}
cq q vss {0.5f*wire_scale}
cqb qb vss {0.5f*wire_scale}
cclk_div345 clk_div345 vss {0.5f*wire_scale}
cdiv_raw div_raw vss {0.5f*wire_scale}
cclk_div clk_div vss {0.5f*wire_scale}
cdiv_q div_q vss {0.5f*wire_scale}
cpd pd vss {0.5f*wire_scale}
cpd_late pd_late vss {0.5f*wire_scale}
cpd_a pd_a vss {0.5f*wire_scale}
cpd_b pd_b vss {0.5f*wire_scale}
cdll_rst_n dll_rst_n vss {0.5f*wire_scale}
cpair_en pair_en vss {0.5f*wire_scale}
cvc vc vss {0.5f*wire_scale}
cvcap vcap vss {0.5f*wire_scale}
.ends jinrel_core
