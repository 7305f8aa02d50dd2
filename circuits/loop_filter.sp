* loop_filter
.subckt loop_filter vss in vc vcap
R1 in vc {100k*res_scale}
R2 vc vcap {13k*res_scale}
C1 vcap vss {15p*cap_scale}
C3 vc vss {1p*cap_scale}
.ends
