* vi_conv
.subckt vi_conv vdd vss en vc isrc

* follower and resistors
Nf pd vc fs vss nmos_slvt l=42n nfin=384 $ keeps vc - vgs above 50 mv at ff_cold
Rs fs fe {1.7k*res_scale}
Nsw1 fe en vss vss nmos_lvt l=21n nfin=96 $ about 50 ohm, small next to rs
Roff pd oe {2.7k*res_scale} $ supply-referenced part of the offset
Nsw2 oe en vss vss nmos_lvt l=21n nfin=96 $ about 50 ohm, small next to roff

* vgs/r sink
* The sink carries about 60 % of the offset. Its current is Vgs(Nc)/Rc, which falls with
* temperature and hardly moves with the supply, so it cancels the follower's rise. Nh
* biases Nc from the mirror, because a copy of the cgm_bias current doubled the
* converter's output noise.
Nh h pd vdd vdd pmos_slvt l=42n nfin=16
Nc h g vss vss nmos_slvt l=42n nfin=120 $ current density sets the temperature slope
Nd pd h g vss nmos_slvt l=42n nfin=256 $ wide, so that it stays saturated at -40 c
Rc g ce {850*res_scale}
Nsw3 ce en vss vss nmos_lvt l=21n nfin=96 $ about 55 ohm, part of the sink's resistance

* mirror
Npd pd pd vdd vdd pmos_slvt l=42n nfin=120 $ low vsg keeps the follower saturated
Npo isrc pd vdd vdd pmos_slvt l=42n nfin=360 $ ratio 3
Npoff pd en vdd vdd pmos_lvt l=21n nfin=6 $ turns the mirror off

Cw1 pd vss {0.15f*wire_scale}
Cw2 fs vss {0.15f*wire_scale}
Cw3 fe vss {0.15f*wire_scale}
Cw4 oe vss {0.15f*wire_scale}
Cw5 h vss {0.15f*wire_scale}
Cw6 g vss {0.15f*wire_scale}
Cw7 ce vss {0.15f*wire_scale}
.ends
