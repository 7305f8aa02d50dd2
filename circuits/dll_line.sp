* dll_line
.subckt dll_line vdd vss vctl vfloor in out

* Starved stages. Only the pull-down is starved, so each edge passes four slow falls
* and four fast rises, and the rising and falling delays match.
Np1 s1 in vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn1 s1 in foot1 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns1 foot1 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf1 foot1 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np2 s2 s1 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn2 s2 s1 foot2 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns2 foot2 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf2 foot2 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np3 s3 s2 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn3 s3 s2 foot3 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns3 foot3 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf3 foot3 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np4 s4 s3 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn4 s4 s3 foot4 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns4 foot4 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf4 foot4 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np5 s5 s4 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn5 s5 s4 foot5 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns5 foot5 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf5 foot5 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np6 s6 s5 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn6 s6 s5 foot6 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns6 foot6 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf6 foot6 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np7 s7 s6 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn7 s7 s6 foot7 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns7 foot7 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf7 foot7 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

Np8 s8 s7 vdd vdd pmos_lvt l=42n nfin=2 $ fast rise, small share of the delay
Nn8 s8 s7 foot8 vss nmos_lvt l=42n nfin=2 $ switch, on-resistance under the starver's
Ns8 foot8 vctl vss vss nmos_lvt l=42n nfin=2 $ starver, sets the shortest delay
Nf8 foot8 vfloor vss vss nmos_lvt l=84n nfin=4 $ floor, half the pump's diode current

* Two output inverters, which make the line's inversions even. The second gives the
* detectors a sharp edge, since their inputs trip away from mid-supply.
Nop s9 s8 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the last slow node
Non s9 s8 vss vss nmos_lvt l=42n nfin=2 $ light load on the last slow node
Nop2 out s9 vdd vdd pmos_lvt l=42n nfin=4 $ drives one input of each detector
Non2 out s9 vss vss nmos_lvt l=42n nfin=4 $ drives one input of each detector

* stage load
Cl1 s1 vss {2f*cap_scale}
Cl2 s2 vss {2f*cap_scale}
Cl3 s3 vss {2f*cap_scale}
Cl4 s4 vss {2f*cap_scale}
Cl5 s5 vss {2f*cap_scale}
Cl6 s6 vss {2f*cap_scale}
Cl7 s7 vss {2f*cap_scale}
Cl8 s8 vss {2f*cap_scale}

* wire load
Cw1 s1 vss {0.15f*wire_scale}
Cw2 foot1 vss {0.15f*wire_scale}
Cw3 s2 vss {0.15f*wire_scale}
Cw4 foot2 vss {0.15f*wire_scale}
Cw5 s3 vss {0.15f*wire_scale}
Cw6 foot3 vss {0.15f*wire_scale}
Cw7 s4 vss {0.15f*wire_scale}
Cw8 foot4 vss {0.15f*wire_scale}
Cw9 s5 vss {0.15f*wire_scale}
Cw10 foot5 vss {0.15f*wire_scale}
Cw11 s6 vss {0.15f*wire_scale}
Cw12 foot6 vss {0.15f*wire_scale}
Cw13 s7 vss {0.15f*wire_scale}
Cw14 foot7 vss {0.15f*wire_scale}
Cw15 s8 vss {0.15f*wire_scale}
Cw16 foot8 vss {0.15f*wire_scale}
Cw17 s9 vss {0.15f*wire_scale}
.ends
