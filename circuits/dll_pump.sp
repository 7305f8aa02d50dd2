* dll_pump
.subckt dll_pump vdd vss vbn rst_n up1 up1b dn1 dn1b up2 up2b dn2 dn2b vctl vfloor

* Local bias. Only Nb1's gate sits on the core's vbn, so the pump's switching does not kick
* the comparators' bias.
Nb1 bp vbn vss vss nmos_slvt l=42n nfin=1 $ quarter of the cgm_bias current
Nb2 bp bp vdd vdd pmos_lvt l=84n nfin=1 $ diode for the up sources
Nb3 bn bp vdd vdd pmos_lvt l=84n nfin=1 $ copy of an up source's current density into the down diode
Nb4 bn bn vss vss nmos_lvt l=84n nfin=1 $ diode for the down sources, same density as theirs
Nb5 vfloor bp vdd vdd pmos_lvt l=84n nfin=1 $ copies the current into the floor diode
Nb6 vfloor vfloor vss vss nmos_lvt l=84n nfin=8 $ floor diode, the lines' floors at half its current

* Steered sources. Each source runs all the time and its switches send the current either to
* vpump or to vidle. The amplifier trims the down sources' bias until vidle rests at vpump, so
* the idle sources are a replica of the steered ones at the same drain voltages, up and down
* match where the loop locks, and a source's drain does not move when it is steered. The up
* switches are transmission gates, because vpump starts at vdd after a reset.
Nu1s u1 bp vdd vdd pmos_lvt l=84n nfin=4 $ four times the diode current, about 10 uA
Nu1o vpump up1 u1 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nu1p vpump up1b u1 vdd pmos_slvt l=42n nfin=4 $ passes vpump near vdd after a reset
Nu1i vidle up1b u1 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nu1j vidle up1 u1 vdd pmos_slvt l=42n nfin=4 $ passes vidle near vdd after a reset
Nd1o vpump dn1 d1 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nd1i vidle dn1b d1 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nd1s d1 bn vss vss nmos_lvt l=84n nfin=4 $ four times the diode current, trimmed to the up source

Nu2s u2 bp vdd vdd pmos_lvt l=84n nfin=4 $ four times the diode current, about 10 uA
Nu2o vpump up2 u2 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nu2p vpump up2b u2 vdd pmos_slvt l=42n nfin=4 $ passes vpump near vdd after a reset
Nu2i vidle up2b u2 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nu2j vidle up2 u2 vdd pmos_slvt l=42n nfin=4 $ passes vidle near vdd after a reset
Nd2o vpump dn2 d2 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nd2i vidle dn2b d2 vss nmos_slvt l=42n nfin=4 $ switch, slvt to pass the low levels of vpump
Nd2s d2 bn vss vss nmos_lvt l=84n nfin=4 $ four times the diode current, trimmed to the up source

* Amplifier from vidle against vpump into the down diode. The diode keeps bn a fast node, so
* vidle with its capacitor is the loop's one slow pole.
Na1 ao vidle at vss nmos_slvt l=42n nfin=2 $ input pair, works down to a vpump of 0.2 V
Na2 bn vpump at vss nmos_slvt l=42n nfin=2 $ input pair, works down to a vpump of 0.2 V
Na3 ao ao vdd vdd pmos_lvt l=84n nfin=2 $ mirror load
Na4 bn ao vdd vdd pmos_lvt l=84n nfin=2 $ mirror load
Na5 at vfloor vss vss nmos_lvt l=84n nfin=4 $ tail, half the diode current, trims the down current by up to a half
Cidle vidle vss {0.1p*cap_scale} $ holds vidle while only one side steers

* reset to the shortest delay
Nrst vpump rst_n vdd vdd pmos_lvt l=42n nfin=4 $ holds vpump near vdd against the down sources

* integrating capacitor, then a pole on the lines' control node
Cctl vpump vss {0.4p*cap_scale} $ time constant under 30 ns at the lowest line slope
Rf vpump vctl {10k*res_scale} $ pole near 150 MHz with Cf and Cctl in series
Cf vctl vss {0.15p*cap_scale} $ takes the lines' gate kicks

* wire load
Cw1 bp vss {0.15f*wire_scale}
Cw2 bn vss {0.15f*wire_scale}
Cw3 u1 vss {0.15f*wire_scale}
Cw4 d1 vss {0.15f*wire_scale}
Cw5 u2 vss {0.15f*wire_scale}
Cw6 d2 vss {0.15f*wire_scale}
Cw7 vpump vss {0.15f*wire_scale}
Cw8 ao vss {0.15f*wire_scale}
Cw9 at vss {0.15f*wire_scale}
.ends
