* vi_conv
.subckt vi_conv vdd vss en vc isrc

* follower and resistors
Nf pd vc fs vss nmos_slvt l=42n nfin=64 $ keeps vc - vgs above 50 mv at ff_cold
Rs fs fe {8.8k*res_scale}
Nsw1 fe en vss vss nmos_lvt l=21n nfin=16 $ about 0.3k, small next to rs
Roff pd oe {6.45k*res_scale}
Nsw2 oe en vss vss nmos_lvt l=21n nfin=16 $ about 0.3k, small next to roff

* mirror
Npd pd pd vdd vdd pmos_slvt l=42n nfin=20 $ low vsg keeps the follower saturated
Npo isrc pd vdd vdd pmos_slvt l=42n nfin=60 $ ratio 3
Npoff pd en vdd vdd pmos_lvt l=21n nfin=1 $ turns the mirror off

Cw1 pd vss {0.15f*wire_scale}
Cw2 fs vss {0.15f*wire_scale}
Cw3 fe vss {0.15f*wire_scale}
Cw4 oe vss {0.15f*wire_scale}
.ends
