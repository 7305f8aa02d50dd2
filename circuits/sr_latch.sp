* sr_latch
.subckt sr_latch vdd vss sn rn q qb

* set side
Np1 q sn vdd vdd pmos_lvt l=21n nfin=24 $ drives the steering gates
Np2 q qb vdd vdd pmos_lvt l=21n nfin=24 $ drives the steering gates
Nn1 q sn x1 vss nmos_lvt l=21n nfin=24 $ two-high stack
Nn2 x1 qb vss vss nmos_lvt l=21n nfin=24 $ two-high stack

* reset side
Np3 qb rn vdd vdd pmos_lvt l=21n nfin=24 $ drives the steering gates
Np4 qb q vdd vdd pmos_lvt l=21n nfin=24 $ drives the steering gates
Nn3 qb rn x2 vss nmos_lvt l=21n nfin=24 $ two-high stack
Nn4 x2 q vss vss nmos_lvt l=21n nfin=24 $ two-high stack

Cw1 x1 vss {0.15f*wire_scale}
Cw2 x2 vss {0.15f*wire_scale}
.ends
