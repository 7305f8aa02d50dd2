* ramp_core
.subckt ramp_core vdd vss isrc q qb ra rb

* gate drivers
Npda ga q vdd vdd pmos_lvt l=21n nfin=6 $ drives forty fins
Nnda ga q vss vss nmos_lvt l=21n nfin=4 $ drives forty fins
Npdb gb qb vdd vdd pmos_lvt l=21n nfin=6 $ drives forty fins
Nndb gb qb vss vss nmos_lvt l=21n nfin=4 $ drives forty fins

* steering pair
Npa ra ga isrc vdd pmos_slvt l=21n nfin=16 $ small drop at full current
Npb rb gb isrc vdd pmos_slvt l=21n nfin=16 $ small drop at full current

* reset
Nna ra ga vss vss nmos_lvt l=21n nfin=24 $ empties the largest bank within the idle half
Nnb rb gb vss vss nmos_lvt l=21n nfin=24 $ empties the largest bank within the idle half

Cw1 ga vss {0.15f*wire_scale}
Cw2 gb vss {0.15f*wire_scale}
.ends
