* ramp_core
.subckt ramp_core vdd vss isrc q qb ra rb
.ends
