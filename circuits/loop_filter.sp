* loop_filter
.subckt loop_filter vss in vc vcap
.ends
