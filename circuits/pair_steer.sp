* pair_steer
.subckt pair_steer vdd vss pair_en y1 y2 out_a out_b

* Selector A, select tied so that it always passes y1. Its y2 gates only balance the load
* on the second detector's output.
Na1p1 a1 y1 vdd vdd pmos_lvt l=42n nfin=1 $ one xor_pd input of load on y1
Na1p2 a1 vdd vdd vdd pmos_lvt l=42n nfin=1 $ select side, held off
Na1n1 a1 y1 a1d vss nmos_lvt l=42n nfin=2 $ data at the output end of the stack, as in b1
Na1n2 a1d vdd vss vss nmos_lvt l=42n nfin=2 $ select side, held on
Na2p1 a2 y2 vdd vdd pmos_lvt l=42n nfin=1 $ same gate load on y2 as on y1
Na2p2 a2 vss vdd vdd pmos_lvt l=42n nfin=1 $ select side, holds a2 high
Na2n1 a2 y2 a2d vss nmos_lvt l=42n nfin=2 $ same gate load on y2 as on y1
Na2n2 a2d vss vss vss nmos_lvt l=42n nfin=2 $ select side, held off

Na3p1 out_a a1 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 200k
Na3p2 out_a a2 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 200k
Na3n1 out_a a1 a3d vss nmos_lvt l=42n nfin=4 $ stack of two matches one pmos
Na3n2 a3d a2 vss vss nmos_lvt l=42n nfin=4 $ stack of two matches one pmos

* Selector B, y1 while pair_en is low and y2 while it is high. y2 takes the input that y1
* takes in selector A, so that the two paths of the pair have the same delay.
Nsp pair_off pair_en vdd vdd pmos_lvt l=42n nfin=1 $ static select, minimum size
Nsn pair_off pair_en vss vss nmos_lvt l=42n nfin=1 $ static select, minimum size

Nb1p1 b1 y2 vdd vdd pmos_lvt l=42n nfin=1 $ one xor_pd input of load on y2
Nb1p2 b1 pair_en vdd vdd pmos_lvt l=42n nfin=1 $ select side
Nb1n1 b1 y2 b1d vss nmos_lvt l=42n nfin=2 $ data at the output end of the stack, as in a1
Nb1n2 b1d pair_en vss vss nmos_lvt l=42n nfin=2 $ select side
Nb2p1 b2 y1 vdd vdd pmos_lvt l=42n nfin=1 $ same gate load on y1 as on y2
Nb2p2 b2 pair_off vdd vdd pmos_lvt l=42n nfin=1 $ select side
Nb2n1 b2 y1 b2d vss nmos_lvt l=42n nfin=2 $ same gate load on y1 as on y2
Nb2n2 b2d pair_off vss vss nmos_lvt l=42n nfin=2 $ select side

Nb3p1 out_b b1 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 200k
Nb3p2 out_b b2 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 200k
Nb3n1 out_b b1 b3d vss nmos_lvt l=42n nfin=4 $ stack of two matches one pmos
Nb3n2 b3d b2 vss vss nmos_lvt l=42n nfin=4 $ stack of two matches one pmos

* wire load
Cw1 a1 vss {0.15f*wire_scale}
Cw2 a1d vss {0.15f*wire_scale}
Cw3 a2 vss {0.15f*wire_scale}
Cw4 a2d vss {0.15f*wire_scale}
Cw5 a3d vss {0.15f*wire_scale}
Cw6 b1 vss {0.15f*wire_scale}
Cw7 b1d vss {0.15f*wire_scale}
Cw8 b2 vss {0.15f*wire_scale}
Cw9 b2d vss {0.15f*wire_scale}
Cw10 b3d vss {0.15f*wire_scale}
Cw11 pair_off vss {0.15f*wire_scale}
.ends
