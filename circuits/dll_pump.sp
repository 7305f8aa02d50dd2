* dll_pump
.subckt dll_pump vdd vss vbn rst_n y vctl vfloor

* Local bias. Only Nb1's gate sits on the core's vbn, so the pump's switching does not kick
* the comparators' bias.
Nb1 bp vbn vss vss nmos_slvt l=42n nfin=1 $ quarter of the cgm_bias current
Nb2 bp bp vdd vdd pmos_lvt l=84n nfin=2 $ diode for the up source
Nb3 vfloor bp vdd vdd pmos_lvt l=84n nfin=2 $ copies the current into the floor diode
Nb4 vfloor vfloor vss vss nmos_lvt l=84n nfin=2 $ diode for the down sink and the line floors

* Pump. The line inverts, so y is high for 1 - 2d/T of the period, and y high must lower vctl
* to lengthen the delay. Equal up and down currents balance at d = T/4. The switches sit on
* the rails, so each source's drain is on vpump and its vds stays near its diode's.
Nups up y vdd vdd pmos_lvt l=42n nfin=4 $ drop under 25 mV at the pump current
Nup vpump bp up vdd pmos_lvt l=84n nfin=4 $ twice the diode current, about 5 uA
Ndn vpump vfloor dn vss nmos_lvt l=84n nfin=4 $ twice the diode current, within 5 % of Nup
Ndns dn y vss vss nmos_lvt l=42n nfin=4 $ drop under 25 mV at the pump current

* reset to the shortest delay
Nrst vpump rst_n vdd vdd pmos_lvt l=42n nfin=4 $ holds vpump near vdd against the down sink

* Integrating capacitor, then a pole on the lines' control node at 38 MHz, over the loop's
* bandwidth at every corner. It cuts the 500 MHz triangle on Cctl by about 13.
Cctl vpump vss {0.5p*cap_scale} $ lock from reset within 170 ns with the pump current
Rf vpump vctl {25k*res_scale} $ pole at 38 MHz with Cf and Cctl in series
Cf vctl vss {0.25p*cap_scale} $ a third of the loop capacitance, so vctl follows vpump in lock

* wire load
Cw1 bp vss {0.15f*wire_scale}
Cw2 up vss {0.15f*wire_scale}
Cw3 dn vss {0.15f*wire_scale}
Cw4 vpump vss {0.15f*wire_scale}
.ends
