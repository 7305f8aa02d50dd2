* vi_conv, behavioural
* written by behav/fit.py from signoff sim signoff/jinrel.toml osc --corner tt, commit 9d39db8
* quadratic in vc of the transistor converter's current into 0.35 V at tt,
* falling by droop per volt as the output rises
.subckt vi_conv vdd vss en vc isrc
.param i_centre=1350.06u slope=0.6999 bend=0.1268 droop=0.3750 isrc_level=0.35

bout vdd isrc i = (v(en,vss) > v(vdd,vss)/2 ? 1 : 0)
+ * i_centre*max(1 + slope*(v(vc,vss)/v(vdd,vss) - 0.5) + bend*(v(vc,vss)/v(vdd,vss) - 0.5)^2, 0)
+ * max(1 - droop*(v(isrc,vss) - isrc_level), 0)
.ends vi_conv
