* vc_hold
.subckt vc_hold vdd vss hold l0 l1 l2 l3 vc vcap

* hold drive
Nhold_in_p hold_in hold vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nhold_in_n hold_in hold vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nhold_p_p hold_p hold_in vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_p_n hold_p hold_in vss vss nmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_n_p hold_n hold_p vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_n_n hold_n hold_p vss vss nmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate

* code inputs
Nl0_in_p l0_in l0 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl0_in_n l0_in l0 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl1_in_p l1_in l1 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl1_in_n l1_in l1 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl2_in_p l2_in l2 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl2_in_n l2_in l2 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl3_in_p l3_in l3 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl3_in_n l3_in l3 vss vss nmos_lvt l=42n nfin=2 $ light load on the port

* bit drivers
* fins follow the bit's weight, so every driver is about 2 % of its resistor
* at tt and its spread over the corners is a gain error, not a step error
Nl0_out_p l0_out l0_in vdd vdd pmos_lvt l=21n nfin=16 $ 450 ohm, 2 % of 22 kohm
Nl0_out_n l0_out l0_in vss vss nmos_lvt l=21n nfin=12 $ 450 ohm, 2 % of 22 kohm
Nl1_out_p l1_out l1_in vdd vdd pmos_lvt l=21n nfin=32 $ 225 ohm, 2 % of 11 kohm
Nl1_out_n l1_out l1_in vss vss nmos_lvt l=21n nfin=24 $ 225 ohm, 2 % of 11 kohm
Nl2_out_p l2_out l2_in vdd vdd pmos_lvt l=21n nfin=64 $ 112 ohm, 2 % of 5.5 kohm
Nl2_out_n l2_out l2_in vss vss nmos_lvt l=21n nfin=48 $ 112 ohm, 2 % of 5.5 kohm
Nl3_out_p l3_out l3_in vdd vdd pmos_lvt l=21n nfin=128 $ 56 ohm, 2 % of 2.75 kohm
Nl3_out_n l3_out l3_in vss vss nmos_lvt l=21n nfin=96 $ 56 ohm, 2 % of 2.75 kohm

* level
* binary weights 1, 2, 4 and 8 against 11.25 to each rail give 0.3 to 0.7 vdd
* in 15 steps, through 600 ohm at every code
Rl0 l0_out level {22k*res_scale} $ weight 1
Rl1 l1_out level {11k*res_scale} $ weight 2
Rl2 l2_out level {5.5k*res_scale} $ weight 4
Rl3 l3_out level {2.75k*res_scale} $ weight 8
Rtop vdd level {2025*res_scale} $ 11.25 units with the drivers' 2 %, 1.4 % long to centre the detector's pull
Rbottom level vss {2025*res_scale} $ 11.25 units with the drivers' 2 %, 1.4 % long to centre the detector's pull

* hold switches
Nvc_n level hold_p vc vss nmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvc_p level hold_n vc vdd pmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvcap_n level hold_p vcap vss nmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvcap_p level hold_n vcap vdd pmos_lvt l=21n nfin=32 $ on-resistance against leakage

* wire load
Cw_hold_in hold_in vss {0.15f*wire_scale}
Cw_hold_n hold_n vss {0.15f*wire_scale}
Cw_hold_p hold_p vss {0.15f*wire_scale}
Cw_l0_in l0_in vss {0.15f*wire_scale}
Cw_l0_out l0_out vss {0.15f*wire_scale}
Cw_l1_in l1_in vss {0.15f*wire_scale}
Cw_l1_out l1_out vss {0.15f*wire_scale}
Cw_l2_in l2_in vss {0.15f*wire_scale}
Cw_l2_out l2_out vss {0.15f*wire_scale}
Cw_l3_in l3_in vss {0.15f*wire_scale}
Cw_l3_out l3_out vss {0.15f*wire_scale}
Cw_level level vss {0.15f*wire_scale}
.ends
