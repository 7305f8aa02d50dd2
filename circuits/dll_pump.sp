* dll_pump
.subckt dll_pump vdd vss vbn rst_n y vctl vfloor

* Local bias. Only Nb1's gate sits on the core's vbn, so the pump's switching does not kick
* the comparators' bias.
Nb1 bp vbn vss vss nmos_slvt l=42n nfin=1 $ quarter of the cgm_bias current
Nb2 bp bp vdd vdd pmos_lvt l=84n nfin=2 $ diode for the up source
Nb3 vfloor bp vdd vdd pmos_lvt l=84n nfin=2 $ copies the current into the floor diode
Nb4 vfloor vfloor vss vss nmos_lvt l=84n nfin=2 $ diode for the down sink and the line floors

* Pump. The line inverts, so y is high for 1 - 2d/T of the period, and y high must lower vctl
* to lengthen the delay. Equal up and down currents balance at d = T/4.
Nup up bp vdd vdd pmos_lvt l=84n nfin=1 $ half the diode current
Nups vctl y up vdd pmos_lvt l=42n nfin=1 $ switch, on while y is low
Ndns vctl y dn vss nmos_lvt l=42n nfin=1 $ switch, on while y is high
Ndn dn vfloor vss vss nmos_lvt l=84n nfin=1 $ half the diode current

* reset to the shortest delay
Nrst vctl rst_n vdd vdd pmos_lvt l=42n nfin=2 $ pulls vctl to vdd against the pump

* control capacitor
Cctl vctl vss {1p*cap_scale}

* wire load
Cw1 bp vss {0.15f*wire_scale}
Cw2 up vss {0.15f*wire_scale}
Cw3 dn vss {0.15f*wire_scale}
.ends
