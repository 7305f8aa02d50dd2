* div345
.subckt div345 vdd vss clk s0 s1 out

* clock input buffer
Nck1p clkn clk vdd vdd pmos_lvt l=42n nfin=1 $ small load on q
Nck1n clkn clk vss vss nmos_lvt l=42n nfin=1 $ small load on q
Nck2p ck clkn vdd vdd pmos_lvt l=42n nfin=3 $ drives twelve clocked gates
Nck2n ck clkn vss vss nmos_lvt l=42n nfin=3 $ drives twelve clocked gates

* ratio decode, m3 high for divide by 3
Nm3p1 m3x s0 vdd vdd pmos_lvt l=42n nfin=1 $ static select
Nm3p2 m3 s1 m3x vdd pmos_lvt l=42n nfin=1 $ static select
Nm3n1 m3 s0 vss vss nmos_lvt l=42n nfin=1 $ static select
Nm3n2 m3 s1 vss vss nmos_lvt l=42n nfin=1 $ static select

* Stage 1 of each flop samples its inverting gate while ck is low, and the flop output takes
* that value at the rising edge: q1 = nor(q2, s1*q3, m3*q1), q2 = not q1n, q3b = not q2.
* The flop outputs float while ck is low, so each has a weak keeper.
Nf1p1 a1u q2 vdd vdd pmos_lvt l=42n nfin=3 $ four-high pull-up stack
Nf1p2 a1v s1 a1u vdd pmos_lvt l=42n nfin=3 $ four-high pull-up stack
Nf1p3 a1v q3 a1u vdd pmos_lvt l=42n nfin=3 $ four-high pull-up stack
Nf1p4 a1w m3 a1v vdd pmos_lvt l=42n nfin=3 $ four-high pull-up stack
Nf1p5 a1w q1 a1v vdd pmos_lvt l=42n nfin=3 $ four-high pull-up stack
Nf1p6 a1 ck a1w vdd pmos_lvt l=42n nfin=3 $ clocked, four-high stack
Nf1n1 a1 q2 vss vss nmos_lvt l=42n nfin=1 $ pull-down branch
Nf1n2 a1 s1 a1x vss nmos_lvt l=42n nfin=2 $ two-high branch
Nf1n3 a1x q3 vss vss nmos_lvt l=42n nfin=2 $ two-high branch
Nf1n4 a1 m3 a1y vss nmos_lvt l=42n nfin=2 $ two-high branch
Nf1n5 a1y q1 vss vss nmos_lvt l=42n nfin=2 $ two-high branch
Nf1p7 b1 ck vdd vdd pmos_lvt l=42n nfin=1 $ precharge
Nf1n6 b1 a1 b1d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf1n7 b1d ck vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf1p8 q1 b1 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
Nf1n8 q1 ck q1d vss nmos_lvt l=42n nfin=2 $ overrides keeper
Nf1n9 q1d b1 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper

Nq1np q1n q1 vdd vdd pmos_lvt l=42n nfin=1 $ light load on dynamic q1
Nq1nn q1n q1 vss vss nmos_lvt l=42n nfin=1 $ light load on dynamic q1
Nk1p q1 q1n vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
Nk1n q1 q1n vss vss nmos_lvt l=126n nfin=1 $ weak keeper

Nf2p1 a2u q1n vdd vdd pmos_lvt l=42n nfin=1 $ data input
Nf2p2 a2 ck a2u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
Nf2n1 a2 q1n vss vss nmos_lvt l=42n nfin=1 $ data input
Nf2p3 b2 ck vdd vdd pmos_lvt l=42n nfin=1 $ precharge
Nf2n2 b2 a2 b2d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf2n3 b2d ck vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf2p4 q2 b2 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
Nf2n4 q2 ck q2d vss nmos_lvt l=42n nfin=2 $ overrides keeper
Nf2n5 q2d b2 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper

Nq2np q2n q2 vdd vdd pmos_lvt l=42n nfin=1 $ keeper sense
Nq2nn q2n q2 vss vss nmos_lvt l=42n nfin=1 $ keeper sense
Nk2p q2 q2n vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
Nk2n q2 q2n vss vss nmos_lvt l=126n nfin=1 $ weak keeper

Nf3p1 a3u q2 vdd vdd pmos_lvt l=42n nfin=1 $ data input
Nf3p2 a3 ck a3u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
Nf3n1 a3 q2 vss vss nmos_lvt l=42n nfin=1 $ data input
Nf3p3 b3 ck vdd vdd pmos_lvt l=42n nfin=1 $ precharge
Nf3n2 b3 a3 b3d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf3n3 b3d ck vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
Nf3p4 q3b b3 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
Nf3n4 q3b ck q3d vss nmos_lvt l=42n nfin=2 $ overrides keeper
Nf3n5 q3d b3 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper

Nq3p q3 q3b vdd vdd pmos_lvt l=42n nfin=1 $ light load on dynamic q3b
Nq3n q3 q3b vss vss nmos_lvt l=42n nfin=1 $ light load on dynamic q3b
Nk3p q3b q3 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
Nk3n q3b q3 vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* output buffer
Nob1p out q1n vdd vdd pmos_lvt l=42n nfin=3 $ drives div2 clock input
Nob1n out q1n vss vss nmos_lvt l=42n nfin=3 $ drives div2 clock input

* wire load
Cw1 clkn vss {0.15f*wire_scale}
Cw2 ck vss {0.15f*wire_scale}
Cw3 m3x vss {0.15f*wire_scale}
Cw4 m3 vss {0.15f*wire_scale}
Cw5 a1u vss {0.15f*wire_scale}
Cw6 q2 vss {0.15f*wire_scale}
Cw7 a1v vss {0.15f*wire_scale}
Cw8 q3 vss {0.15f*wire_scale}
Cw9 a1w vss {0.15f*wire_scale}
Cw10 q1 vss {0.15f*wire_scale}
Cw11 a1 vss {0.15f*wire_scale}
Cw12 a1x vss {0.15f*wire_scale}
Cw13 a1y vss {0.15f*wire_scale}
Cw14 b1 vss {0.15f*wire_scale}
Cw15 b1d vss {0.15f*wire_scale}
Cw16 q1d vss {0.15f*wire_scale}
Cw17 q1n vss {0.15f*wire_scale}
Cw18 a2u vss {0.15f*wire_scale}
Cw19 a2 vss {0.15f*wire_scale}
Cw20 b2 vss {0.15f*wire_scale}
Cw21 b2d vss {0.15f*wire_scale}
Cw22 q2d vss {0.15f*wire_scale}
Cw23 a3u vss {0.15f*wire_scale}
Cw24 a3 vss {0.15f*wire_scale}
Cw25 b3 vss {0.15f*wire_scale}
Cw26 b3d vss {0.15f*wire_scale}
Cw27 q3b vss {0.15f*wire_scale}
Cw28 q3d vss {0.15f*wire_scale}
Cw29 q2n vss {0.15f*wire_scale}
.ends
