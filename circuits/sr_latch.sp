* sr_latch
.subckt sr_latch vdd vss sn rn q qb
.ends
