* vi_conv, behavioural
* quadratic fit of the transistor converter's output current at tt, taken
* into 0.30 to 0.40 V, within 0.2 % over the tuning window
.subckt vi_conv vdd vss en vc isrc
.param i_centre=234.9u slope=0.703 bend=0.1127

bout vdd isrc i = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0)
+ * i_centre*max(1 + slope*(v(vc,vss)/v(vdd,vss) - 0.5) + bend*(v(vc,vss)/v(vdd,vss) - 0.5)^2, 0)
.ends vi_conv
