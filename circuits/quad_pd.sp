* quad_pd
.subckt quad_pd vdd vss vbn rst_n ref div_i div_q y vctl

* ruler line on div_i, locked to div_q
xruler vdd vss vctl vfloor div_i ruler dll_line
xpfd vdd vss div_q ruler up1 up1b dn1 dn1b up2 up2b dn2 dn2b dll_pfd
xpump vdd vss vbn rst_n up1 up1b dn1 dn1b up2 up2b dn2 dn2b vctl vfloor dll_pump

* reference line and second detector
xline vdd vss vctl vfloor ref ref_late dll_line
xquad vdd vss ref_late div_q y xor_pd

* Each line output carries the other's load as a dummy, so both lines see one detector input
* of each kind. The dummies' outputs are left free, because a gate with drain, source and
* bulk on one rail leaves a singular node.
Nlp ldum ruler vdd vdd pmos_lvt l=42n nfin=2 $ gate load of one xor_pd input
Nln ldum ruler vss vss nmos_lvt l=42n nfin=4 $ gate load of one xor_pd input
Npp pdum ref_late vdd vdd pmos_lvt l=42n nfin=3 $ gate load of the detector's fb input
Npn pdum ref_late vss vss nmos_lvt l=42n nfin=3 $ gate load of the detector's fb input

* nets between blocks
cvfloor vfloor vss {0.5f*wire_scale}
cruler ruler vss {0.5f*wire_scale}
cref_late ref_late vss {0.5f*wire_scale}
cup1 up1 vss {0.5f*wire_scale}
cup1b up1b vss {0.5f*wire_scale}
cdn1 dn1 vss {0.5f*wire_scale}
cdn1b dn1b vss {0.5f*wire_scale}
cup2 up2 vss {0.5f*wire_scale}
cup2b up2b vss {0.5f*wire_scale}
cdn2 dn2 vss {0.5f*wire_scale}
cdn2b dn2b vss {0.5f*wire_scale}
.ends quad_pd
