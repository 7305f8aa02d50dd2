* vc_hold
.subckt vc_hold vdd vss hold l0 l1 l2 l3 vc vcap

* hold drive
Nhold_in_p hold_in hold vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nhold_in_n hold_in hold vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nhold_p_p hold_p hold_in vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_p_n hold_p hold_in vss vss nmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_n_p hold_n hold_p vdd vdd pmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate
Nhold_n_n hold_n hold_p vss vss nmos_lvt l=21n nfin=8 $ sharp edge into about 80 fins of gate

* ladder
* the ladder stays on with hold low, so the bus rests at the selected tap and
* the open hold gates see only the small difference to vc
Rtop vdd tap15 {708*res_scale} $ 12 ohm under 11.25 units, to centre the detector's pull at the end taps
Rtap15 tap15 tap14 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap14 tap14 tap13 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap13 tap13 tap12 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap12 tap12 tap11 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap11 tap11 tap10 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap10 tap10 tap9 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap9 tap9 tap8 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap8 tap8 tap7 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap7 tap7 tap6 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap6 tap6 tap5 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap5 tap5 tap4 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap4 tap4 tap3 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap3 tap3 tap2 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap2 tap2 tap1 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rtap1 tap1 tap0 {64*res_scale} $ 2.4 kohm ladder, low against the detector's pull
Rbottom tap0 vss {708*res_scale} $ 12 ohm under 11.25 units, to centre the detector's pull at the end taps

* code buffers
* each bit goes through a small inverter and then drives both tree levels, the
* true line from a second inverter and the complement line from a third
Nl0_in_p l0_in l0 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl0_in_n l0_in l0 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl0_p_p l0_p l0_in vdd vdd pmos_lvt l=21n nfin=24 $ 1536 fins of tree gate and the complement stage
Nl0_p_n l0_p l0_in vss vss nmos_lvt l=21n nfin=24 $ 1536 fins of tree gate and the complement stage
Nl0_n_p l0_n l0_p vdd vdd pmos_lvt l=21n nfin=24 $ 1536 fins of tree gate
Nl0_n_n l0_n l0_p vss vss nmos_lvt l=21n nfin=24 $ 1536 fins of tree gate
Nl1_in_p l1_in l1 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl1_in_n l1_in l1 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl1_p_p l1_p l1_in vdd vdd pmos_lvt l=21n nfin=16 $ 1024 fins of tree gate and the complement stage
Nl1_p_n l1_p l1_in vss vss nmos_lvt l=21n nfin=16 $ 1024 fins of tree gate and the complement stage
Nl1_n_p l1_n l1_p vdd vdd pmos_lvt l=21n nfin=16 $ 1024 fins of tree gate
Nl1_n_n l1_n l1_p vss vss nmos_lvt l=21n nfin=16 $ 1024 fins of tree gate
Nl2_in_p l2_in l2 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl2_in_n l2_in l2 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl2_p_p l2_p l2_in vdd vdd pmos_lvt l=21n nfin=12 $ 768 fins of tree gate and the complement stage
Nl2_p_n l2_p l2_in vss vss nmos_lvt l=21n nfin=12 $ 768 fins of tree gate and the complement stage
Nl2_n_p l2_n l2_p vdd vdd pmos_lvt l=21n nfin=12 $ 768 fins of tree gate
Nl2_n_n l2_n l2_p vss vss nmos_lvt l=21n nfin=12 $ 768 fins of tree gate
Nl3_in_p l3_in l3 vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nl3_in_n l3_in l3 vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nl3_p_p l3_p l3_in vdd vdd pmos_lvt l=21n nfin=8 $ 512 fins of tree gate and the complement stage
Nl3_p_n l3_p l3_in vss vss nmos_lvt l=21n nfin=8 $ 512 fins of tree gate and the complement stage
Nl3_n_p l3_n l3_p vdd vdd pmos_lvt l=21n nfin=8 $ 512 fins of tree gate
Nl3_n_n l3_n l3_p vss vss nmos_lvt l=21n nfin=8 $ 512 fins of tree gate

* select tree, l0 level
* the levels widen toward the root, where fewer gates share the code
* line load, and the four in series stay below one 32-fin gate
Ntap0_n tap0 l0_n pair0 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap0_p tap0 l0_p pair0 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap1_n tap1 l0_p pair0 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap1_p tap1 l0_n pair0 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap2_n tap2 l0_n pair1 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap2_p tap2 l0_p pair1 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap3_n tap3 l0_p pair1 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap3_p tap3 l0_n pair1 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap4_n tap4 l0_n pair2 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap4_p tap4 l0_p pair2 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap5_n tap5 l0_p pair2 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap5_p tap5 l0_n pair2 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap6_n tap6 l0_n pair3 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap6_p tap6 l0_p pair3 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap7_n tap7 l0_p pair3 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap7_p tap7 l0_n pair3 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap8_n tap8 l0_n pair4 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap8_p tap8 l0_p pair4 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap9_n tap9 l0_p pair4 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap9_p tap9 l0_n pair4 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap10_n tap10 l0_n pair5 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap10_p tap10 l0_p pair5 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap11_n tap11 l0_p pair5 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap11_p tap11 l0_n pair5 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap12_n tap12 l0_n pair6 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap12_p tap12 l0_p pair6 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap13_n tap13 l0_p pair6 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap13_p tap13 l0_n pair6 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap14_n tap14 l0_n pair7 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap14_p tap14 l0_p pair7 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap15_n tap15 l0_p pair7 vss nmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail
Ntap15_p tap15 l0_n pair7 vdd pmos_lvt l=21n nfin=96 $ about 80 ohm mid-rail

* l1 level
Npair0_n pair0 l1_n quad0 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair0_p pair0 l1_p quad0 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair1_n pair1 l1_p quad0 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair1_p pair1 l1_n quad0 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair2_n pair2 l1_n quad1 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair2_p pair2 l1_p quad1 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair3_n pair3 l1_p quad1 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair3_p pair3 l1_n quad1 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair4_n pair4 l1_n quad2 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair4_p pair4 l1_p quad2 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair5_n pair5 l1_p quad2 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair5_p pair5 l1_n quad2 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair6_n pair6 l1_n quad3 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair6_p pair6 l1_p quad3 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair7_n pair7 l1_p quad3 vss nmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail
Npair7_p pair7 l1_n quad3 vdd pmos_lvt l=21n nfin=128 $ about 60 ohm mid-rail

* l2 level
Nquad0_n quad0 l2_n half0 vss nmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad0_p quad0 l2_p half0 vdd pmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad1_n quad1 l2_p half0 vss nmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad1_p quad1 l2_n half0 vdd pmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad2_n quad2 l2_n half1 vss nmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad2_p quad2 l2_p half1 vdd pmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad3_n quad3 l2_p half1 vss nmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail
Nquad3_p quad3 l2_n half1 vdd pmos_lvt l=21n nfin=192 $ about 40 ohm mid-rail

* l3 level
Nhalf0_n half0 l3_n level vss nmos_lvt l=21n nfin=256 $ about 30 ohm mid-rail
Nhalf0_p half0 l3_p level vdd pmos_lvt l=21n nfin=256 $ about 30 ohm mid-rail
Nhalf1_n half1 l3_p level vss nmos_lvt l=21n nfin=256 $ about 30 ohm mid-rail
Nhalf1_p half1 l3_n level vdd pmos_lvt l=21n nfin=256 $ about 30 ohm mid-rail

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
Cw_l0_p l0_p vss {0.15f*wire_scale}
Cw_l0_n l0_n vss {0.15f*wire_scale}
Cw_l1_in l1_in vss {0.15f*wire_scale}
Cw_l1_p l1_p vss {0.15f*wire_scale}
Cw_l1_n l1_n vss {0.15f*wire_scale}
Cw_l2_in l2_in vss {0.15f*wire_scale}
Cw_l2_p l2_p vss {0.15f*wire_scale}
Cw_l2_n l2_n vss {0.15f*wire_scale}
Cw_l3_in l3_in vss {0.15f*wire_scale}
Cw_l3_p l3_p vss {0.15f*wire_scale}
Cw_l3_n l3_n vss {0.15f*wire_scale}
Cw_tap0 tap0 vss {0.15f*wire_scale}
Cw_tap1 tap1 vss {0.15f*wire_scale}
Cw_tap2 tap2 vss {0.15f*wire_scale}
Cw_tap3 tap3 vss {0.15f*wire_scale}
Cw_tap4 tap4 vss {0.15f*wire_scale}
Cw_tap5 tap5 vss {0.15f*wire_scale}
Cw_tap6 tap6 vss {0.15f*wire_scale}
Cw_tap7 tap7 vss {0.15f*wire_scale}
Cw_tap8 tap8 vss {0.15f*wire_scale}
Cw_tap9 tap9 vss {0.15f*wire_scale}
Cw_tap10 tap10 vss {0.15f*wire_scale}
Cw_tap11 tap11 vss {0.15f*wire_scale}
Cw_tap12 tap12 vss {0.15f*wire_scale}
Cw_tap13 tap13 vss {0.15f*wire_scale}
Cw_tap14 tap14 vss {0.15f*wire_scale}
Cw_tap15 tap15 vss {0.15f*wire_scale}
Cw_pair0 pair0 vss {0.15f*wire_scale}
Cw_pair1 pair1 vss {0.15f*wire_scale}
Cw_pair2 pair2 vss {0.15f*wire_scale}
Cw_pair3 pair3 vss {0.15f*wire_scale}
Cw_pair4 pair4 vss {0.15f*wire_scale}
Cw_pair5 pair5 vss {0.15f*wire_scale}
Cw_pair6 pair6 vss {0.15f*wire_scale}
Cw_pair7 pair7 vss {0.15f*wire_scale}
Cw_quad0 quad0 vss {0.15f*wire_scale}
Cw_quad1 quad1 vss {0.15f*wire_scale}
Cw_quad2 quad2 vss {0.15f*wire_scale}
Cw_quad3 quad3 vss {0.15f*wire_scale}
Cw_half0 half0 vss {0.15f*wire_scale}
Cw_half1 half1 vss {0.15f*wire_scale}
Cw_level level vss {0.15f*wire_scale}
.ends
