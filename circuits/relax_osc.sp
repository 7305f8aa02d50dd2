* relax_osc
.subckt relax_osc vdd vss isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn q qb

* ra charges while q is high
Xcore vdd vss isrc q qb ra rb ramp_core
Xbanka vss ra t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 cap_bank
Xbankb vss rb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 cap_bank

* a trip on ra resets the latch, a trip on rb sets it
Xcompa vdd vss vbn ra rn inv_comp
Xcompb vdd vss vbn rb sn inv_comp
Xlatch vdd vss sn rn q qb sr_latch

Cw1 ra vss {0.5f*wire_scale}
Cw2 rb vss {0.5f*wire_scale}
Cw3 rn vss {0.5f*wire_scale}
Cw4 sn vss {0.5f*wire_scale}
Cw5 q vss {0.5f*wire_scale}
Cw6 qb vss {0.5f*wire_scale}
.ends
