* dll_pfd
.subckt dll_pfd vdd vss ref fb up1 up1b dn1 dn1b up2 up2b dn2 dn2b

* The lines' rising and falling delays differ by up to 40 ps, so one detector compares the
* rising edges and a second the falling edges, and the loop locks their mean to the quarter.

* Rising edges, precharged halves with low-going outputs. Weak keepers hold the outputs
* between pulses. Keepers on x raced the slow edges of div_q and were taken out, so x floats
* for up to half a period.
Nra1 rax ref vdd vdd pmos_lvt l=42n nfin=1 $ input, recharges x while ref is low
Nra2 rx rst rax vdd pmos_lvt l=42n nfin=1 $ held off through reset
Nra3 rx rst vss vss nmos_lvt l=42n nfin=1 $ reset clears x
Nra4 up1b rx vdd vdd pmos_lvt l=42n nfin=1 $ ends the pulse once x falls
Nra5 up1b ref rad vss nmos_lvt l=42n nfin=2 $ input, fast start of the pulse
Nra6 rad rx vss vss nmos_lvt l=42n nfin=2 $ fast start of the pulse
Nra8 up1b up1 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper, output high between pulses

Nrb1 rbu fb vdd vdd pmos_lvt l=42n nfin=1 $ input, recharges x while fb is low
Nrb2 rbx rst rbu vdd pmos_lvt l=42n nfin=1 $ held off through reset
Nrb3 rbx rst vss vss nmos_lvt l=42n nfin=1 $ reset clears x
Nrb4 dn1b rbx vdd vdd pmos_lvt l=42n nfin=1 $ ends the pulse once x falls
Nrb5 dn1b fb rbd vss nmos_lvt l=42n nfin=2 $ input, fast start of the pulse
Nrb6 rbd rbx vss vss nmos_lvt l=42n nfin=2 $ fast start of the pulse
Nrb8 dn1b dn1 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper, output high between pulses

* reset once both outputs are low
Nro1 rstu up1b vdd vdd pmos_lvt l=42n nfin=2 $ stack of two
Nro2 rst dn1b rstu vdd pmos_lvt l=42n nfin=2 $ stack of two
Nro3 rst up1b vss vss nmos_lvt l=42n nfin=1 $ nor pull-down
Nro4 rst dn1b vss vss nmos_lvt l=42n nfin=1 $ nor pull-down

* falling edges, the dual halves with high-going outputs
Nfa1 fax ref vss vss nmos_lvt l=42n nfin=1 $ input, clears x while ref is high
Nfa2 fx rstb fax vss nmos_lvt l=42n nfin=1 $ held off through reset
Nfa3 fx rstb vdd vdd pmos_lvt l=42n nfin=1 $ reset sets x
Nfa4 up2 fx vss vss nmos_lvt l=42n nfin=1 $ ends the pulse once x rises
Nfa5 up2 ref fad vdd pmos_lvt l=42n nfin=2 $ input, fast start of the pulse
Nfa6 fad fx vdd vdd pmos_lvt l=42n nfin=2 $ fast start of the pulse
Nfa8 up2 up2b vss vss nmos_lvt l=126n nfin=1 $ weak keeper, output low between pulses

Nfb1 fbu fb vss vss nmos_lvt l=42n nfin=1 $ input, clears x while fb is high
Nfb2 fbx rstb fbu vss nmos_lvt l=42n nfin=1 $ held off through reset
Nfb3 fbx rstb vdd vdd pmos_lvt l=42n nfin=1 $ reset sets x
Nfb4 dn2 fbx vss vss nmos_lvt l=42n nfin=1 $ ends the pulse once x rises
Nfb5 dn2 fb fbd vdd pmos_lvt l=42n nfin=2 $ input, fast start of the pulse
Nfb6 fbd fbx vdd vdd pmos_lvt l=42n nfin=2 $ fast start of the pulse
Nfb8 dn2 dn2b vss vss nmos_lvt l=126n nfin=1 $ weak keeper, output low between pulses

* reset once both outputs are high
Nfo1 rstb up2 vdd vdd pmos_lvt l=42n nfin=1 $ nand pull-up
Nfo2 rstb dn2 vdd vdd pmos_lvt l=42n nfin=1 $ nand pull-up
Nfo3 rstb up2 rstd vss nmos_lvt l=42n nfin=2 $ stack of two
Nfo4 rstd dn2 vss vss nmos_lvt l=42n nfin=2 $ stack of two

* outputs, each pulse and its complement for the pump's steering pairs
Nu1p up1 up1b vdd vdd pmos_lvt l=42n nfin=1 $ drives one switch gate
Nu1n up1 up1b vss vss nmos_lvt l=42n nfin=1 $ drives one switch gate
Nd1p dn1 dn1b vdd vdd pmos_lvt l=42n nfin=1 $ drives one switch gate
Nd1n dn1 dn1b vss vss nmos_lvt l=42n nfin=1 $ drives one switch gate
Nu2p up2b up2 vdd vdd pmos_lvt l=42n nfin=1 $ drives one switch gate
Nu2n up2b up2 vss vss nmos_lvt l=42n nfin=1 $ drives one switch gate
Nd2p dn2b dn2 vdd vdd pmos_lvt l=42n nfin=1 $ drives one switch gate
Nd2n dn2b dn2 vss vss nmos_lvt l=42n nfin=1 $ drives one switch gate

* wire load
Cw1 rx vss {0.15f*wire_scale}
Cw2 rax vss {0.15f*wire_scale}
Cw3 up1b vss {0.15f*wire_scale}
Cw4 rad vss {0.15f*wire_scale}
Cw5 rbx vss {0.15f*wire_scale}
Cw6 rbu vss {0.15f*wire_scale}
Cw7 dn1b vss {0.15f*wire_scale}
Cw8 rbd vss {0.15f*wire_scale}
Cw9 rst vss {0.15f*wire_scale}
Cw10 rstu vss {0.15f*wire_scale}
Cw11 fx vss {0.15f*wire_scale}
Cw12 fax vss {0.15f*wire_scale}
Cw13 up2 vss {0.15f*wire_scale}
Cw14 fad vss {0.15f*wire_scale}
Cw15 fbx vss {0.15f*wire_scale}
Cw16 fbu vss {0.15f*wire_scale}
Cw17 dn2 vss {0.15f*wire_scale}
Cw18 fbd vss {0.15f*wire_scale}
Cw19 rstb vss {0.15f*wire_scale}
Cw20 rstd vss {0.15f*wire_scale}
.ends
