* cap_bank
.subckt cap_bank vss ramp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15

* fixed part
C0 ramp vss {291.9f*cap_scale}

* thermometer units
C1 ramp b1 {47.8f*cap_scale}
Nsw1 b1 t1 vss vss nmos_lvt l=21n nfin=12 $ on-resistance scaled to the unit
C2 ramp b2 {53.5f*cap_scale}
Nsw2 b2 t2 vss vss nmos_lvt l=21n nfin=12 $ on-resistance scaled to the unit
C3 ramp b3 {59.9f*cap_scale}
Nsw3 b3 t3 vss vss nmos_lvt l=21n nfin=12 $ on-resistance scaled to the unit
C4 ramp b4 {67.1f*cap_scale}
Nsw4 b4 t4 vss vss nmos_lvt l=21n nfin=18 $ on-resistance scaled to the unit
C5 ramp b5 {75.2f*cap_scale}
Nsw5 b5 t5 vss vss nmos_lvt l=21n nfin=18 $ on-resistance scaled to the unit
C6 ramp b6 {84.2f*cap_scale}
Nsw6 b6 t6 vss vss nmos_lvt l=21n nfin=18 $ on-resistance scaled to the unit
C7 ramp b7 {94.3f*cap_scale}
Nsw7 b7 t7 vss vss nmos_lvt l=21n nfin=24 $ on-resistance scaled to the unit
C8 ramp b8 {105.6f*cap_scale}
Nsw8 b8 t8 vss vss nmos_lvt l=21n nfin=24 $ on-resistance scaled to the unit
C9 ramp b9 {118.4f*cap_scale}
Nsw9 b9 t9 vss vss nmos_lvt l=21n nfin=30 $ on-resistance scaled to the unit
C10 ramp b10 {132.5f*cap_scale}
Nsw10 b10 t10 vss vss nmos_lvt l=21n nfin=30 $ on-resistance scaled to the unit
C11 ramp b11 {148.4f*cap_scale}
Nsw11 b11 t11 vss vss nmos_lvt l=21n nfin=36 $ on-resistance scaled to the unit
C12 ramp b12 {166.3f*cap_scale}
Nsw12 b12 t12 vss vss nmos_lvt l=21n nfin=36 $ on-resistance scaled to the unit
C13 ramp b13 {186.1f*cap_scale}
Nsw13 b13 t13 vss vss nmos_lvt l=21n nfin=42 $ on-resistance scaled to the unit
C14 ramp b14 {208.6f*cap_scale}
Nsw14 b14 t14 vss vss nmos_lvt l=21n nfin=48 $ on-resistance scaled to the unit
C15 ramp b15 {233.5f*cap_scale}
Nsw15 b15 t15 vss vss nmos_lvt l=21n nfin=54 $ on-resistance scaled to the unit

Cw1 b1 vss {0.15f*wire_scale}
Cw2 b2 vss {0.15f*wire_scale}
Cw3 b3 vss {0.15f*wire_scale}
Cw4 b4 vss {0.15f*wire_scale}
Cw5 b5 vss {0.15f*wire_scale}
Cw6 b6 vss {0.15f*wire_scale}
Cw7 b7 vss {0.15f*wire_scale}
Cw8 b8 vss {0.15f*wire_scale}
Cw9 b9 vss {0.15f*wire_scale}
Cw10 b10 vss {0.15f*wire_scale}
Cw11 b11 vss {0.15f*wire_scale}
Cw12 b12 vss {0.15f*wire_scale}
Cw13 b13 vss {0.15f*wire_scale}
Cw14 b14 vss {0.15f*wire_scale}
Cw15 b15 vss {0.15f*wire_scale}
.ends
