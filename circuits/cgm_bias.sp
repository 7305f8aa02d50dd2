* cgm_bias
.subckt cgm_bias vdd vss en vbn vbp

* enable
Npen enb en vdd vdd pmos_lvt l=21n nfin=1 $ logic only
Nnen enb en vss vss nmos_lvt l=21n nfin=1 $ logic only

* core
Nn1 vbn vbn vss vss nmos_slvt l=42n nfin=4 $ unit device, low vgs for headroom
Nn2 vbp vbn ns vss nmos_slvt l=42n nfin=16 $ four units for the gm ratio
Rb ns vss {6k*res_scale}
Np1 vbn vbp vdd vdd pmos_slvt l=42n nfin=8 $ mirror, low vsg for headroom
Np2 vbp vbp vdd vdd pmos_slvt l=42n nfin=8 $ mirror, low vsg for headroom

* start-up
Nps1 su enb pst vdd pmos_rvt l=42n nfin=1 $ weak pull-up
Nps2 pst enb vdd vdd pmos_rvt l=42n nfin=1 $ weak pull-up
Nns1 su vbn vss vss nmos_slvt l=21n nfin=4 $ releases start-up once vbn rises
Nns2 su enb vss vss nmos_lvt l=21n nfin=1 $ holds start-up off when disabled
Nst vbp su vss vss nmos_lvt l=42n nfin=1 $ kick current

* power-down
Nnoff vbn enb vss vss nmos_lvt l=21n nfin=2 $ clamps vbn low
Npoff vbp en vdd vdd pmos_lvt l=21n nfin=2 $ clamps vbp high

Cw1 enb vss {0.15f*wire_scale}
Cw2 ns vss {0.15f*wire_scale}
Cw3 su vss {0.15f*wire_scale}
Cw4 pst vss {0.15f*wire_scale}
.ends
