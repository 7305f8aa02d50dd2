* quad_pd
.subckt quad_pd vdd vss vbn rst_n ref div_i div_q y vctl

* Input buffers, twins of the lines' output stage. The detector then compares two edges of
* the same shape and load, and the buffers' delays cancel between div_i and div_q.
Nbi1p ibn div_i vdd vdd pmos_lvt l=42n nfin=2 $ as the line's s9 inverter
Nbi1n ibn div_i vss vss nmos_lvt l=42n nfin=2 $ as the line's s9 inverter
Nbi2p div_ib ibn vdd vdd pmos_lvt l=42n nfin=4 $ as the line's 4-fin output inverter
Nbi2n div_ib ibn vss vss nmos_lvt l=42n nfin=4 $ as the line's 4-fin output inverter
Nbq1p qbn div_q vdd vdd pmos_lvt l=42n nfin=2 $ twin of Nbi1p
Nbq1n qbn div_q vss vss nmos_lvt l=42n nfin=2 $ twin of Nbi1n
Nbq2p div_qb qbn vdd vdd pmos_lvt l=42n nfin=4 $ twin of Nbi2p
Nbq2n div_qb qbn vss vss nmos_lvt l=42n nfin=4 $ twin of Nbi2n

* ruler line on the buffered div_i, locked to the buffered div_q
xruler vdd vss vctl vfloor div_ib ruler dll_line
xpfd vdd vss div_qb ruler up1 up1b dn1 dn1b up2 up2b dn2 dn2b dll_pfd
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

* The second XOR loads div_q, so div_i carries the same gates, and both leave the retimer with
* the same load and delay. div_qb carries the same loads as the ruler's output. The line's
* starved input stage loads div_ib more than its fins suggest, so div_ib's dummy is smaller
* than a fin count would give.
Nip idum div_i vdd vdd pmos_lvt l=42n nfin=2 $ gate load of the xor's b input on div_q
Nin idum div_i vss vss nmos_lvt l=42n nfin=4 $ gate load of the xor's b input on div_q
Nqp qdum div_qb vdd vdd pmos_lvt l=42n nfin=2 $ gate load of one xor_pd input, as on the ruler
Nqn qdum div_qb vss vss nmos_lvt l=42n nfin=4 $ gate load of one xor_pd input, as on the ruler
Nlip lidum div_ib vdd vdd pmos_lvt l=42n nfin=1 $ buffers' delays agree within 0.1 ps at three corners
Nlin lidum div_ib vss vss nmos_lvt l=42n nfin=2 $ buffers' delays agree within 0.1 ps at three corners

* nets between blocks
cvfloor vfloor vss {0.5f*wire_scale}
cibn ibn vss {0.15f*wire_scale}
cqbn qbn vss {0.15f*wire_scale}
cdiv_ib div_ib vss {0.5f*wire_scale}
cdiv_qb div_qb vss {0.5f*wire_scale}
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
