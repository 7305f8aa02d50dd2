* dll_pump
.subckt dll_pump vdd vss vbn rst_n y vctl vfloor

* Local bias. Only Nb1's gate sits on the core's vbn, so the pump's switching does not kick
* the comparators' bias.
Nb1 bp vbn vss vss nmos_slvt l=42n nfin=1 $ quarter of the cgm_bias current
Nb2 bp bp vdd vdd pmos_lvt l=84n nfin=8 $ diode for the up source, wide for a low overdrive
Nb3 vfloor bp vdd vdd pmos_lvt l=84n nfin=8 $ copies the current into the sink diode
Nb4 vfloor vfloor vss vss nmos_lvt l=84n nfin=8 $ diode for the down sink
Nb5 vcn bp vdd vdd pmos_lvt l=84n nfin=8 $ copies the current into the cascode diode
Nb6 vcn vcn vss vss nmos_lvt l=84n nfin=1 $ weak diode, leaves the sink about 0.13 V
Nb7 vcp vfloor vss vss nmos_lvt l=84n nfin=8 $ copies the current into the cascode diode
Nb8 vcp vcp vdd vdd pmos_lvt l=168n nfin=1 $ weak diode, leaves the source about 0.16 V

* detector polarity
Nyp yb y vdd vdd pmos_lvt l=42n nfin=2 $ delays both switches alike
Nyn yb y vss vss nmos_lvt l=42n nfin=2 $ delays both switches alike

* Pump. The line inverts, so y is high for 1 - 2d/T of the period, and y high must raise
* vpump, which lowers the control current and lengthens the delay. Equal up and down currents
* balance at d = T/4. The switches sit on the rails, and a cascode holds each source's drain
* while vpump moves over its locked range.
Nups up yb vdd vdd pmos_lvt l=42n nfin=4 $ drop under 25 mV at the pump current
Nup cp bp up vdd pmos_lvt l=84n nfin=16 $ twice the diode current, about 5 uA
Ncp vpump vcp cp vdd pmos_lvt l=42n nfin=16 $ cascode, holds the source's drain over the range of vpump
Ncn vpump vcn cn vss nmos_lvt l=42n nfin=16 $ cascode, holds the sink's drain over the range of vpump
Ndn cn vfloor dn vss nmos_lvt l=84n nfin=16 $ twice the diode current
Ndns dn yb vss vss nmos_lvt l=42n nfin=4 $ drop under 25 mV at the pump current

* Reset to the shortest delay. A pmos clamp leaves vpump near |Vtp|, just above the range
* where the control current saturates, so the loop does not first slew through it.
Nrst vpump rst_n vss vdd pmos_lvt l=42n nfin=4 $ clamps vpump against the up source
Nrv vctl rst_n vdd vdd pmos_lvt l=42n nfin=32 $ lifts vctl near vdd against the control diode

* Integrating capacitor, then a pole at 76 MHz that cuts the 500 MHz triangle on Cctl by
* about 13
Cctl vpump vss {0.25p*cap_scale} $ lock from reset within 260 ns at ss_hot
Rf vpump vfilt {25k*res_scale} $ pole at 76 MHz with Cf and Cctl in series
Cf vfilt vss {0.125p*cap_scale} $ a third of the loop capacitance, so vfilt follows vpump in lock

* Control current. The starvers mirror a diode of their own kind and length, so vctl follows
* their threshold at every corner, and vpump stays inside the cascodes' range.
Ntc vctl vfilt vdd vdd pmos_lvt l=42n nfin=96 $ maps the lock range of vctl onto vpump 0.32 to 0.45 V
Nd vctl vctl vss vss nmos_slvt l=1008n nfin=128 $ one starver's size, 1:1 mirror
Cv vctl vss {1p*cap_scale} $ takes the gate kicks that pass the lines' own filters

* wire load
Cw1 bp vss {0.15f*wire_scale}
Cw2 up vss {0.15f*wire_scale}
Cw3 dn vss {0.15f*wire_scale}
Cw4 vpump vss {0.15f*wire_scale}
Cw5 cp vss {0.15f*wire_scale}
Cw6 cn vss {0.15f*wire_scale}
Cw7 yb vss {0.15f*wire_scale}
Cw8 vfilt vss {0.15f*wire_scale}
.ends
