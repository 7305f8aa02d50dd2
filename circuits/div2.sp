* div2
.subckt div2 vdd vss clk out

* toggle flop, stage 1 samples not p while clk is low
Np1 au p vdd vdd pmos_lvt l=42n nfin=1 $ feedback input
Np2 a clk au vdd pmos_lvt l=42n nfin=1 $ clocked, in series
Nn1 a p vss vss nmos_lvt l=42n nfin=1 $ feedback input
Np3 b clk vdd vdd pmos_lvt l=42n nfin=1 $ precharge
Nn2 b a bd vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nn3 bd clk vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Np4 p b vdd vdd pmos_lvt l=42n nfin=2 $ output stage
Nn4 p clk pd vss nmos_lvt l=42n nfin=2 $ overrides keeper
Nn5 pd b vss vss nmos_lvt l=42n nfin=2 $ overrides keeper

* Output buffer. p rises one stage later than it falls after a clock edge, so the buffer
* favours the rising edge of out (strong pn pull-down, strong out pull-up) to hold 50 % duty.
Nb1p pn p vdd vdd pmos_lvt l=42n nfin=1 $ light load on dynamic p
Nb1n pn p vss vss nmos_lvt l=42n nfin=2 $ duty trim
Nb2p out pn vdd vdd pmos_lvt l=42n nfin=3 $ duty trim, drives detector
Nb2n out pn vss vss nmos_lvt l=42n nfin=2 $ drives detector and controller

* p floats while clk is low. The keeper holds it through the 3.75 ns low phase of a 160 MHz
* clock.
Nkp p pn vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
Nkn p pn vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* wire load
Cw1 au vss {0.15f*wire_scale}
Cw2 a vss {0.15f*wire_scale}
Cw3 b vss {0.15f*wire_scale}
Cw4 bd vss {0.15f*wire_scale}
Cw5 p vss {0.15f*wire_scale}
Cw6 pd vss {0.15f*wire_scale}
Cw7 pn vss {0.15f*wire_scale}
.ends
