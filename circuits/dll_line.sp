* dll_line
.subckt dll_line vdd vss vctl vfloor in out

* input buffer
Nip b in vdd vdd pmos_lvt l=42n nfin=2 $ same input load as one inverter of the bench
Nin b in vss vss nmos_lvt l=42n nfin=2 $ same input load as one inverter of the bench
Nbp a b vdd vdd pmos_lvt l=42n nfin=8 $ drives the first stage's 80 fins in about 10 ps
Nbn a b vss vss nmos_lvt l=42n nfin=8 $ drives the first stage's 80 fins in about 10 ps

* Starved stages. Each node falls slowly through a resistor and a starver in parallel and
* rises fast, and the four stages give both edges two slow falls each. The resistor sets the
* longest delay and carries no threshold offset. vctl only adds current, at an overdrive of
* 0.2 to 0.4 V at lock.
Np1 s1 a vdd vdd pmos_lvt l=42n nfin=48 $ fast rise; its gate sees a fast edge
Nn1 s1 a foot1 vss nmos_lvt l=42n nfin=32 $ switch, drop small against the resistor's
Ns1 foot1 vg vss vss nmos_slvt l=1008n nfin=128 $ starver, 128 fins for 1.8 mV of offset
Rb1 foot1 vss {4.3k*res_scale} $ floor, longest delay over T/4 at R and C at 0.8

Np2 s2 s1 vdd vdd pmos_lvt l=42n nfin=512 $ trip point of the slow fall, 512 fins for 0.9 mV
Nn2 s2 s1 foot2 vss nmos_lvt l=42n nfin=128 $ switch, drop small against the resistor's
Ns2 foot2 vg vss vss nmos_slvt l=1008n nfin=128 $ starver, 128 fins for 1.8 mV of offset
Rb2 foot2 vss {4.3k*res_scale} $ floor, longest delay over T/4 at R and C at 0.8

Np3 s3 s2 vdd vdd pmos_lvt l=42n nfin=512 $ trip point of the slow fall, 512 fins for 0.9 mV
Nn3 s3 s2 foot3 vss nmos_lvt l=42n nfin=128 $ switch, drop small against the resistor's
Ns3 foot3 vg vss vss nmos_slvt l=1008n nfin=128 $ starver, 128 fins for 1.8 mV of offset
Rb3 foot3 vss {4.3k*res_scale} $ floor, longest delay over T/4 at R and C at 0.8

Np4 s4 s3 vdd vdd pmos_lvt l=42n nfin=512 $ trip point of the slow fall, 512 fins for 0.9 mV
Nn4 s4 s3 foot4 vss nmos_lvt l=42n nfin=128 $ switch, drop small against the resistor's
Ns4 foot4 vg vss vss nmos_slvt l=1008n nfin=128 $ starver, 128 fins for 1.8 mV of offset
Rb4 foot4 vss {4.3k*res_scale} $ floor, longest delay over T/4 at R and C at 0.8

* Local control node. The resistor keeps the other line's gate kicks off this line's
* starvers.
Rv vctl vg {2k*res_scale} $ pole near 60 MHz with the starvers' gates
Cg vg vss {0.25p*cap_scale} $ takes this line's own kicks

* output inverter, restores the edge for the detectors
Nop out s4 vdd vdd pmos_lvt l=42n nfin=256 $ trip point of the slow fall
Non out s4 vss vss nmos_lvt l=42n nfin=128 $ drives two detector inputs

* stage load
Cl1 s1 vss {200f*cap_scale}
Cl2 s2 vss {200f*cap_scale}
Cl3 s3 vss {200f*cap_scale}
Cl4 s4 vss {200f*cap_scale}

* wire load
Cw1 a vss {0.15f*wire_scale}
Cw2 b vss {0.15f*wire_scale}
Cw3 s1 vss {0.15f*wire_scale}
Cw4 foot1 vss {0.15f*wire_scale}
Cw5 s2 vss {0.15f*wire_scale}
Cw6 foot2 vss {0.15f*wire_scale}
Cw7 s3 vss {0.15f*wire_scale}
Cw8 foot3 vss {0.15f*wire_scale}
Cw9 s4 vss {0.15f*wire_scale}
Cw10 foot4 vss {0.15f*wire_scale}
.ends
