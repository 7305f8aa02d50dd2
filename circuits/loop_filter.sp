* loop_filter
.subckt loop_filter vss in_a in_b vc vcap
R1a in_a vc {200k*res_scale}
R1b in_b vc {200k*res_scale}
R2 vc vcap {13k*res_scale}
C1 vcap vss {8p*cap_scale}
C3 vc vss {0.5p*cap_scale}
.ends
