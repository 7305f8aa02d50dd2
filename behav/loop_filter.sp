* loop_filter, behavioural (the same passives)
.subckt loop_filter vss in vc vcap
r1 in vc {100k*res_scale}
r2 vc vcap {13k*res_scale}
c1 vcap vss {15p*cap_scale}
c3 vc vss {1p*cap_scale}
.ends loop_filter
