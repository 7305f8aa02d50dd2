* xor_pd
.subckt xor_pd vdd vss a b y

* input nand
Nn1p1 n1 a vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn1p2 n1 b vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn1n1 n1 a n1d vss nmos_lvt l=42n nfin=2 $ stack matches one pmos
Nn1n2 n1d b vss vss nmos_lvt l=42n nfin=2 $ stack matches one pmos

* side nands
Nn2p1 n2 a vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn2p2 n2 n1 vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn2n1 n2 a n2d vss nmos_lvt l=42n nfin=2 $ stack matches one pmos
Nn2n2 n2d n1 vss vss nmos_lvt l=42n nfin=2 $ stack matches one pmos
Nn3p1 n3 b vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn3p2 n3 n1 vdd vdd pmos_lvt l=42n nfin=1 $ inner gate
Nn3n1 n3 b n3d vss nmos_lvt l=42n nfin=2 $ stack matches one pmos
Nn3n2 n3d n1 vss vss nmos_lvt l=42n nfin=2 $ stack matches one pmos

* Output nand. The mean offset follows the balance of its rise and fall delays more than its
* on-resistance, so the pull-down stack is trimmed for zero offset at 90 degrees.
Nn4p1 y n2 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 100k
Nn4p2 y n3 vdd vdd pmos_lvt l=42n nfin=2 $ on-resistance small against 100k
Nn4n1 y n2 n4d vss nmos_lvt l=42n nfin=3 $ sized for zero mean offset
Nn4n2 n4d n3 vss vss nmos_lvt l=42n nfin=3 $ sized for zero mean offset

* wire load
Cw1 n1 vss {0.15f*wire_scale}
Cw2 n1d vss {0.15f*wire_scale}
Cw3 n2 vss {0.15f*wire_scale}
Cw4 n2d vss {0.15f*wire_scale}
Cw5 n3 vss {0.15f*wire_scale}
Cw6 n3d vss {0.15f*wire_scale}
Cw7 n4d vss {0.15f*wire_scale}
.ends
