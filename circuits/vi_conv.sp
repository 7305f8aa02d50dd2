* vi_conv
.subckt vi_conv vdd vss en vc isrc

* follower and resistors
Nf pd vc fs vss nmos_slvt l=42n nfin=384 $ keeps vc - vgs above 50 mv at ff_cold
Rs fs fe {1.467k*res_scale}
Nsw1 fe en vss vss nmos_lvt l=21n nfin=96 $ about 50 ohm, small next to rs
Roff pd oe {1.075k*res_scale}
Nsw2 oe en vss vss nmos_lvt l=21n nfin=96 $ about 50 ohm, small next to roff

* mirror
Npd pd pd vdd vdd pmos_slvt l=42n nfin=120 $ low vsg keeps the follower saturated
Npo isrc pd vdd vdd pmos_slvt l=42n nfin=360 $ ratio 3
Npoff pd en vdd vdd pmos_lvt l=21n nfin=6 $ turns the mirror off

Cw1 pd vss {0.15f*wire_scale}
Cw2 fs vss {0.15f*wire_scale}
Cw3 fe vss {0.15f*wire_scale}
Cw4 oe vss {0.15f*wire_scale}
.ends
