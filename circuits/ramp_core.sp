* ramp_core
.subckt ramp_core vdd vss isrc q qb ra rb

* gate drivers
Npda ga q vdd vdd pmos_lvt l=21n nfin=60 $ drives 432 fins of switch gate
Nnda ga q vss vss nmos_lvt l=21n nfin=42 $ drives 432 fins of switch gate
Npdb gb qb vdd vdd pmos_lvt l=21n nfin=60 $ drives 432 fins of switch gate
Nndb gb qb vss vss nmos_lvt l=21n nfin=42 $ drives 432 fins of switch gate

* steering pair
Npa ra ga isrc vdd pmos_slvt l=21n nfin=288 $ low vsg leaves the mirror saturated
Npb rb gb isrc vdd pmos_slvt l=21n nfin=288 $ low vsg leaves the mirror saturated

* reset
Nna ra ga vss vss nmos_lvt l=21n nfin=144 $ empties the largest bank within the idle half
Nnb rb gb vss vss nmos_lvt l=21n nfin=144 $ empties the largest bank within the idle half

* start-up breaker
* With q and qb both high both ramps charge, both comparators trip and the latch holds
* that state, which is where a slow supply ramp leaves the oscillator. The stack resets
* rb in that state. An idle copy on ra keeps the two ramps' loads equal.
Nbreak1 rb q break vss nmos_lvt l=21n nfin=144 $ outruns isrc with rb above trip
Nbreak2 break qb vss vss nmos_lvt l=21n nfin=144 $ outruns isrc with rb above trip
Nidle1 ra vss idle vss nmos_lvt l=21n nfin=144 $ load match for Nbreak1
Nidle2 idle vss vss vss nmos_lvt l=21n nfin=144 $ load match for Nbreak2

Cw1 ga vss {0.15f*wire_scale}
Cw2 gb vss {0.15f*wire_scale}
Cw3 break vss {0.15f*wire_scale}
Cw4 idle vss {0.15f*wire_scale}
.ends
