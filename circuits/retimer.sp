* retimer
.subckt retimer vdd vss q qb div s0 s1 div_i div_q

* clock buffers
Nkq1p ckqn q vdd vdd pmos_lvt l=42n nfin=1 $ load on q as div345's input
Nkq1n ckqn q vss vss nmos_lvt l=42n nfin=1 $ load on q as div345's input
Nkq2p ckq ckqn vdd vdd pmos_lvt l=42n nfin=3 $ drives the twelve clocked gates of three flops
Nkq2n ckq ckqn vss vss nmos_lvt l=42n nfin=3 $ drives the twelve clocked gates of three flops
Nkb1p ckbn qb vdd vdd pmos_lvt l=42n nfin=1 $ copy of the q buffer
Nkb1n ckbn qb vss vss nmos_lvt l=42n nfin=1 $ copy of the q buffer
Nkb2p ckb ckbn vdd vdd pmos_lvt l=42n nfin=3 $ copy of the q buffer
Nkb2n ckb ckbn vss vss nmos_lvt l=42n nfin=3 $ copy of the q buffer

* The qb flop's clock carries the clocked gates of the two flops that it lacks, so that qb's
* rising edge reaches its flop as late as q's reaches the first flop.
Ndp vdd ckb vdd vdd pmos_lvt l=42n nfin=4 $ two flops' clocked pull-up fins
Ndn vss ckb vss vss nmos_lvt l=42n nfin=8 $ two flops' clocked pull-down fins

* ratio decode, sel8 high for divide by 4
Ns1p s1n s1 vdd vdd pmos_lvt l=42n nfin=1 $ static select
Ns1n s1n s1 vss vss nmos_lvt l=42n nfin=1 $ static select
Nd8p1 sel8n s0 vdd vdd pmos_lvt l=42n nfin=1 $ static select
Nd8p2 sel8n s1n vdd vdd pmos_lvt l=42n nfin=1 $ static select
Nd8n1 sel8n s0 d8x vss nmos_lvt l=42n nfin=1 $ static select
Nd8n2 d8x s1n vss vss nmos_lvt l=42n nfin=1 $ static select
Ns8p sel8 sel8n vdd vdd pmos_lvt l=42n nfin=1 $ static select
Ns8n sel8 sel8n vss vss nmos_lvt l=42n nfin=1 $ static select

* Four TSPC flops of div2's kind. Each inverts into its dynamic output x, and the static
* inverter p restores the polarity of div, holds x through the keeper and drives the next
* flop or the output gate. Every flop is loaded alike, so that the first and the two last
* flops have the same clock-to-output delay.

* first flop, div on q
N1a1 a1u div vdd vdd pmos_lvt l=42n nfin=1 $ data input
N1a2 a1 ckq a1u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
N1a3 a1 div vss vss nmos_lvt l=42n nfin=1 $ data input
N1b1 b1 ckq vdd vdd pmos_lvt l=42n nfin=1 $ precharge
N1b2 b1 a1 b1d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N1b3 b1d ckq vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N1x1 x1 b1 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
N1x2 x1 ckq x1d vss nmos_lvt l=42n nfin=2 $ overrides keeper
N1x3 x1d b1 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper
N1pp p1 x1 vdd vdd pmos_lvt l=42n nfin=3 $ drives the output gate and load
N1pn p1 x1 vss vss nmos_lvt l=42n nfin=3 $ drives the output gate and load
N1kp x1 p1 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
N1kn x1 p1 vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* second flop, one period
N2a1 a2u p1 vdd vdd pmos_lvt l=42n nfin=1 $ data input
N2a2 a2 ckq a2u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
N2a3 a2 p1 vss vss nmos_lvt l=42n nfin=1 $ data input
N2b1 b2 ckq vdd vdd pmos_lvt l=42n nfin=1 $ precharge
N2b2 b2 a2 b2d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N2b3 b2d ckq vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N2x1 x2 b2 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
N2x2 x2 ckq x2d vss nmos_lvt l=42n nfin=2 $ overrides keeper
N2x3 x2d b2 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper
N2pp p2 x2 vdd vdd pmos_lvt l=42n nfin=3 $ same load on x2 as on x1
N2pn p2 x2 vss vss nmos_lvt l=42n nfin=3 $ same load on x2 as on x1
N2kp x2 p2 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
N2kn x2 p2 vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* third flop, two periods
N3a1 a3u p2 vdd vdd pmos_lvt l=42n nfin=1 $ data input
N3a2 a3 ckq a3u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
N3a3 a3 p2 vss vss nmos_lvt l=42n nfin=1 $ data input
N3b1 b3 ckq vdd vdd pmos_lvt l=42n nfin=1 $ precharge
N3b2 b3 a3 b3d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N3b3 b3d ckq vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N3x1 x3 b3 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
N3x2 x3 ckq x3d vss nmos_lvt l=42n nfin=2 $ overrides keeper
N3x3 x3d b3 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper
N3pp p3 x3 vdd vdd pmos_lvt l=42n nfin=3 $ drives the output gate and load
N3pn p3 x3 vss vss nmos_lvt l=42n nfin=3 $ drives the output gate and load
N3kp x3 p3 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
N3kn x3 p3 vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* half-period data, p2 for divide by 3 and p3 for divide by 5
Nh2n hd s1n p2 vss nmos_lvt l=42n nfin=1 $ drives one flop input
Nh2p hd s1 p2 vdd pmos_lvt l=42n nfin=1 $ drives one flop input
Nh3n hd s1 p3 vss nmos_lvt l=42n nfin=1 $ drives one flop input
Nh3p hd s1n p3 vdd pmos_lvt l=42n nfin=1 $ drives one flop input

* last flop on qb, a half period after the second or third
N4a1 a4u hd vdd vdd pmos_lvt l=42n nfin=1 $ data input
N4a2 a4 ckb a4u vdd pmos_lvt l=42n nfin=1 $ clocked, in series
N4a3 a4 hd vss vss nmos_lvt l=42n nfin=1 $ data input
N4b1 b4 ckb vdd vdd pmos_lvt l=42n nfin=1 $ precharge
N4b2 b4 a4 b4d vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N4b3 b4d ckb vss vss nmos_lvt l=42n nfin=2 $ fast evaluate limits output glitch
N4x1 x4 b4 vdd vdd pmos_lvt l=42n nfin=2 $ output stage
N4x2 x4 ckb x4d vss nmos_lvt l=42n nfin=2 $ overrides keeper
N4x3 x4d b4 vss vss nmos_lvt l=42n nfin=2 $ overrides keeper
N4pp p4 x4 vdd vdd pmos_lvt l=42n nfin=3 $ drives the output gate and load
N4pn p4 x4 vss vss nmos_lvt l=42n nfin=3 $ drives the output gate and load
N4kp x4 p4 vdd vdd pmos_lvt l=126n nfin=1 $ weak keeper
N4kn x4 p4 vss vss nmos_lvt l=126n nfin=1 $ weak keeper

* Output gates. div_i passes a gate that is always on, of the same size as the tap select on
* div_q, so that both outputs see the same series resistance.
Nion div_i vdd p1 vss nmos_lvt l=42n nfin=2 $ same as the tap gates
Niop div_i vss p1 vdd pmos_lvt l=42n nfin=2 $ same as the tap gates
Nq3n div_q sel8 p3 vss nmos_lvt l=42n nfin=2 $ xor, line and detector input
Nq3p div_q sel8n p3 vdd pmos_lvt l=42n nfin=2 $ xor, line and detector input
Nq4n div_q sel8n p4 vss nmos_lvt l=42n nfin=2 $ xor, line and detector input
Nq4p div_q sel8 p4 vdd pmos_lvt l=42n nfin=2 $ xor, line and detector input

* wire load
Cw1 ckqn vss {0.15f*wire_scale}
Cw2 ckq vss {0.15f*wire_scale}
Cw3 ckbn vss {0.15f*wire_scale}
Cw4 ckb vss {0.15f*wire_scale}
Cw5 s1n vss {0.15f*wire_scale}
Cw6 sel8n vss {0.15f*wire_scale}
Cw7 d8x vss {0.15f*wire_scale}
Cw8 sel8 vss {0.15f*wire_scale}
Cw9 a1u vss {0.15f*wire_scale}
Cw10 a1 vss {0.15f*wire_scale}
Cw11 b1 vss {0.15f*wire_scale}
Cw12 b1d vss {0.15f*wire_scale}
Cw13 x1 vss {0.15f*wire_scale}
Cw14 x1d vss {0.15f*wire_scale}
Cw15 p1 vss {0.15f*wire_scale}
Cw16 a2u vss {0.15f*wire_scale}
Cw17 a2 vss {0.15f*wire_scale}
Cw18 b2 vss {0.15f*wire_scale}
Cw19 b2d vss {0.15f*wire_scale}
Cw20 x2 vss {0.15f*wire_scale}
Cw21 x2d vss {0.15f*wire_scale}
Cw22 p2 vss {0.15f*wire_scale}
Cw23 a3u vss {0.15f*wire_scale}
Cw24 a3 vss {0.15f*wire_scale}
Cw25 b3 vss {0.15f*wire_scale}
Cw26 b3d vss {0.15f*wire_scale}
Cw27 x3 vss {0.15f*wire_scale}
Cw28 x3d vss {0.15f*wire_scale}
Cw29 p3 vss {0.15f*wire_scale}
Cw30 hd vss {0.15f*wire_scale}
Cw31 a4u vss {0.15f*wire_scale}
Cw32 a4 vss {0.15f*wire_scale}
Cw33 b4 vss {0.15f*wire_scale}
Cw34 b4d vss {0.15f*wire_scale}
Cw35 x4 vss {0.15f*wire_scale}
Cw36 x4d vss {0.15f*wire_scale}
Cw37 p4 vss {0.15f*wire_scale}
.ends
