* vc_hold
.subckt vc_hold vdd vss hold l0 l1 l2 l3 vc vcap
.ends
