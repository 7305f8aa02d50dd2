* dll_pump
.subckt dll_pump vdd vss vbn rst_n y vctl vfloor

* Local bias. Only Nb1's gate sits on the core's vbn, so the pump's switching does not kick
* the comparators' bias.
Nb1 bp vbn vss vss nmos_slvt l=42n nfin=1 $ quarter of the cgm_bias current
Nb2 bp bp vdd vdd pmos_lvt l=84n nfin=8 $ diode for the up source, wide for a low overdrive
Nb3 vfloor bp vdd vdd pmos_lvt l=84n nfin=8 $ copies the current into the floor diode
Nb4 vfloor vfloor vss vss nmos_lvt l=84n nfin=8 $ diode for the down sink and the line floors
Nb5 vcn bp vdd vdd pmos_lvt l=84n nfin=8 $ copies the current into the cascode diode
Nb6 vcn vcn vss vss nmos_lvt l=84n nfin=1 $ weak diode, leaves the sink about 0.13 V
Nb7 vcp vfloor vss vss nmos_lvt l=84n nfin=8 $ copies the current into the cascode diode
Nb8 vcp vcp vdd vdd pmos_lvt l=168n nfin=1 $ weak diode, leaves the source about 0.16 V

* Pump. The line inverts, so y is high for 1 - 2d/T of the period, and y high must lower vctl
* to lengthen the delay. Equal up and down currents balance at d = T/4. The switches sit on
* the rails, and a cascode holds each source's drain while vctl moves over its locked range.
Nups up y vdd vdd pmos_lvt l=42n nfin=4 $ drop under 25 mV at the pump current
Nup cp bp up vdd pmos_lvt l=84n nfin=16 $ twice the diode current, about 5 uA
Ncp vpump vcp cp vdd pmos_lvt l=42n nfin=16 $ cascode, holds the source's drain over the range of vctl
Ncn vpump vcn cn vss nmos_lvt l=42n nfin=16 $ cascode, holds the sink's drain over the range of vctl
Ndn cn vfloor dn vss nmos_lvt l=84n nfin=16 $ twice the diode current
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
Cw5 cp vss {0.15f*wire_scale}
Cw6 cn vss {0.15f*wire_scale}
.ends
