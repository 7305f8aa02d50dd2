* vi_conv
.subckt vi_conv vdd vss en vc isrc
.ends
