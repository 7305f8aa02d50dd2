* win_comp
.subckt win_comp vdd vss vc hi lo

* high threshold
* the two diodes under the input nmos raise the trip point and pull it down
* when hot, which offsets the drift of the ratioed skew
Nhigh_p high_sense vc vdd vdd pmos_slvt l=42n nfin=1 $ one fin of load on vc
Nhigh_n high_sense vc high_s1 vss nmos_lvt l=21n nfin=1 $ one fin of load on vc
Nhigh_d1 high_s1 high_s1 high_s2 vss nmos_slvt l=21n nfin=1 $ level shift, minimum
Nhigh_d2 high_s2 high_s2 vss vss nmos_slvt l=21n nfin=1 $ level shift, minimum
Nhi_p hi high_sense vdd vdd pmos_lvt l=42n nfin=2 $ restores the rail
Nhi_n hi high_sense vss vss nmos_lvt l=42n nfin=2 $ restores the rail

* low threshold
Nlow_n low_sense vc vss vss nmos_slvt l=21n nfin=1 $ one fin of load on vc
Nlow_p low_sense vc low_s vdd pmos_lvt l=42n nfin=1 $ one fin of load on vc
Nlow_d low_s low_s vdd vdd pmos_lvt l=21n nfin=1 $ level shift, minimum
Nlow_buf_p low_sense_n low_sense vdd vdd pmos_lvt l=42n nfin=2 $ restores the rail
Nlow_buf_n low_sense_n low_sense vss vss nmos_lvt l=42n nfin=2 $ restores the rail
Nlo_p lo low_sense_n vdd vdd pmos_lvt l=42n nfin=2 $ output drive
Nlo_n lo low_sense_n vss vss nmos_lvt l=42n nfin=2 $ output drive

* wire load
Cw_high_sense high_sense vss {0.15f*wire_scale}
Cw_high_s1 high_s1 vss {0.15f*wire_scale}
Cw_high_s2 high_s2 vss {0.15f*wire_scale}
Cw_low_sense low_sense vss {0.15f*wire_scale}
Cw_low_s low_s vss {0.15f*wire_scale}
Cw_low_sense_n low_sense_n vss {0.15f*wire_scale}
.ends
