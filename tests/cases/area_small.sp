* small hierarchy for tests/test_area.py
.subckt leaf a b
N1 a b 0 0 nmos_lvt l=21n nfin=4
N2 a b 0 0 pmos_lvt l=42n nfin=2 $ two gates in series
C1 a 0 {10f*cap_scale}
Cw a 0 {0.5f*wire_scale}
R1 a
+ b {2k*res_scale}
.ends

.subckt mid a
X1 a a leaf
X2 a a leaf
.ends

.subckt jinrel_core a
Xm a mid
Xl a a leaf
.ends
