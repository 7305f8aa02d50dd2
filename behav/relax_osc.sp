* relax_osc, behavioural
* written by behav/fit.py from signoff sim signoff/jinrel.toml osc --corner tt, commit 9d39db8
* half period C*dV/I + t_delay, with the ramp charge C*dV of each band and one
* t_delay, for the current into isrc at 0.35 V. C*dV is scaled by cap_scale and
* the supply. The phase is kept on an amplitude-locked quadrature pair, so node
* voltages stay bounded over long runs.
.subckt relax_osc vdd vss isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn q qb
.param t_delay=23.13p isrc_level=0.35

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
bcharge charge vss v = cap_scale*v(vdd,vss)/0.7*pwl(v(code,vss), 0,116.013, 1,130.058, 2,145.894, 3,163.751, 4,186.444, 5,211.449, 6,239.062, 7,271.188, 8,306.625, 9,346.906, 10,391.493, 11,441.720, 12,497.600, 13,560.377, 14,630.892, 15,709.796)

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
