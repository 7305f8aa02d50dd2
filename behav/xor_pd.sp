* xor_pd, behavioural
.subckt xor_pd vdd vss a b y
bla la vss v = 0.5 + 0.5*tanh(20*(v(a,vss)/v(vdd,vss) - 0.5))
blb lb vss v = 0.5 + 0.5*tanh(20*(v(b,vss)/v(vdd,vss) - 0.5))
by y vss v = v(vdd,vss)*(v(la,vss) + v(lb,vss) - 2*v(la,vss)*v(lb,vss))
.ends xor_pd
