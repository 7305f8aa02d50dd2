* vc_hold, behavioural
* the hold switches are smooth conductances rather than ideal switches, so
* the solver sees no discontinuity at the release
.subckt vc_hold vdd vss hold l0 l1 l2 l3 vc vcap
.param r_on=2k

btap tap vss v = v(vdd,vss)*(0.3 + 0.4/15*(8*(v(l3,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + 4*(v(l2,vss) > v(vdd,vss)/2 ? 1 : 0) + 2*(v(l1,vss) > v(vdd,vss)/2 ? 1 : 0)
+ + (v(l0,vss) > v(vdd,vss)/2 ? 1 : 0)))
bon on vss v = 0.5 + 0.5*tanh(20*(v(hold,vss)/v(vdd,vss) - 0.5))
bvc vc tap i = v(vc,tap)*(v(on,vss)/r_on + 1e-12)
bvcap vcap tap i = v(vcap,tap)*(v(on,vss)/r_on + 1e-12)
.ends vc_hold
