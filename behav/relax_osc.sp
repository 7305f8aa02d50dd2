* relax_osc, behavioural
* half period C*dV/I + t_delay, with the ramp charge C*dV of each band and
* t_delay fitted to the osc bench's band table at tt (within 1.8 %), C*dV
* scaled by cap_scale and the supply. The phase is kept on an amplitude-locked
* quadrature pair, so node voltages stay bounded over long runs.
.subckt relax_osc vdd vss isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn q qb
.param t_delay=64p isrc_level=0.35

* current sense
vsense isrc sink 0
vsink sink vss {isrc_level}

* band code from the thermometer lines
bcode code vss v = (v(t1,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t2,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t3,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t4,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t5,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t6,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t7,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t8,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t9,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t10,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t11,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t12,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t13,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(t14,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(t15,vss) > v(vdd,vss)/2 ? 1 : 0)

* ramp charge in fC
bcharge charge vss v = cap_scale*v(vdd,vss)/0.7*pwl(v(code,vss), 0,13.142, 1,15.424, 2,18.002, 3,20.913, 4,24.576, 5,28.622, 6,33.106, 7,38.306, 8,44.061, 9,50.445, 10,57.708, 11,65.883, 12,74.953, 13,85.135, 14,96.535, 15,109.294)

* frequency in GHz
bfreq freq vss v = 1e-9*max(i(vsense), 0)
+ / (2*(1e-15*v(charge,vss) + t_delay*max(i(vsense), 1n)))

* phase pair
* the pair stands still at the operating point with x = -1, and starts there
* under uic too, so q starts low and qb high
vstart start vss -1
cx x vss 1p ic=-1
cy y vss 1p
rx x start 1g
ry y vss 1g
bx vss x i = 6.283185e-3*v(freq,vss)*min(time/10p, 1)
+ * (-v(y,vss) + 0.05*(1 - v(x,vss)^2 - v(y,vss)^2)*v(x,vss))
by vss y i = 6.283185e-3*v(freq,vss)*min(time/10p, 1)
+ * (v(x,vss) + 0.05*(1 - v(x,vss)^2 - v(y,vss)^2)*v(y,vss))

* outputs
bq q vss v = v(vdd,vss)*(0.5 + 0.5*tanh(12*v(x,vss)))
bqb qb vss v = v(vdd,vss)*(0.5 - 0.5*tanh(12*v(x,vss)))
.ends relax_osc
