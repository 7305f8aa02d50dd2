* inv_comp
.subckt inv_comp vdd vss vbn in out

* gain stages
Np1 a1 in vdd vdd pmos_lvt l=21n nfin=24 $ sets the trip point near mid-supply
Nn1 a1 in vss vss nmos_lvt l=21n nfin=24 $ sets the trip point near mid-supply
Np2 a2 a1 vdd vdd pmos_lvt l=21n nfin=24 $ fast second stage
Nn2 a2 a1 vss vss nmos_lvt l=21n nfin=24 $ fast second stage

* level shifter
Np3 out a2 vdd vdd pmos_lvt l=21n nfin=12 $ restores the idle level
Nn3 out a2 x3 vss nmos_lvt l=21n nfin=24 $ fast falling edge
Nn4 x3 vbn vss vss nmos_slvt l=42n nfin=96 $ bias current from vbn

Cw1 a1 vss {0.15f*wire_scale}
Cw2 a2 vss {0.15f*wire_scale}
Cw3 x3 vss {0.15f*wire_scale}
.ends
