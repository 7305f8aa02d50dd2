* vc_hold
.subckt vc_hold vdd vss hold l0 l1 l2 l3 vc vcap

* hold drive
Nhold_in_p hold_in hold vdd vdd pmos_lvt l=42n nfin=2 $ light load on the port
Nhold_in_n hold_in hold vss vss nmos_lvt l=42n nfin=2 $ light load on the port
Nhold_p_p hold_p hold_in vdd vdd pmos_lvt l=21n nfin=8 $ drives about 200 fins of gate
Nhold_p_n hold_p hold_in vss vss nmos_lvt l=21n nfin=8 $ drives about 200 fins of gate
Nhold_n_p hold_n hold_p vdd vdd pmos_lvt l=21n nfin=8 $ drives about 200 fins of gate
Nhold_n_n hold_n hold_p vss vss nmos_lvt l=21n nfin=8 $ drives about 200 fins of gate

* ladder, on only while held
* each end resistor is 11.25 units less the on-resistance of its supply
* switch at tt, which keeps the span at 0.3 to 0.7 vdd
Nhead ladder_top hold_n vdd vdd pmos_lvt l=21n nfin=128 $ small drop against the end resistor
Rtop ladder_top tap15 {663*res_scale}
Rtap15 tap15 tap14 {64*res_scale}
Rtap14 tap14 tap13 {64*res_scale}
Rtap13 tap13 tap12 {64*res_scale}
Rtap12 tap12 tap11 {64*res_scale}
Rtap11 tap11 tap10 {64*res_scale}
Rtap10 tap10 tap9 {64*res_scale}
Rtap9 tap9 tap8 {64*res_scale}
Rtap8 tap8 tap7 {64*res_scale}
Rtap7 tap7 tap6 {64*res_scale}
Rtap6 tap6 tap5 {64*res_scale}
Rtap5 tap5 tap4 {64*res_scale}
Rtap4 tap4 tap3 {64*res_scale}
Rtap3 tap3 tap2 {64*res_scale}
Rtap2 tap2 tap1 {64*res_scale}
Rtap1 tap1 tap0 {64*res_scale}
Rbottom tap0 ladder_bottom {678*res_scale}
Nfoot ladder_bottom hold_p vss vss nmos_lvt l=21n nfin=128 $ small drop against the end resistor

* code inverters
Nl0_n_p l0_n l0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl0_n_n l0_n l0 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl1_n_p l1_n l1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl1_n_n l1_n l1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl2_n_p l2_n l2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl2_n_n l2_n l2 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl3_n_p l3_n l3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nl3_n_n l3_n l3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical

* predecode
Nlow0_n_pa low0_n l0_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow0_n_pb low0_n l1_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow0_n_na low0_n l0_n low0_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow0_n_nb low0_s l1_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow0_p low0 low0_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow0_n low0 low0_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_n_pa low1_n l0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_n_pb low1_n l1_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_n_na low1_n l0 low1_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_n_nb low1_s l1_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_p low1 low1_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow1_n low1 low1_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_n_pa low2_n l0_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_n_pb low2_n l1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_n_na low2_n l0_n low2_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_n_nb low2_s l1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_p low2 low2_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow2_n low2 low2_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_n_pa low3_n l0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_n_pb low3_n l1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_n_na low3_n l0 low3_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_n_nb low3_s l1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_p low3 low3_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nlow3_n low3 low3_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_n_pa high0_n l2_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_n_pb high0_n l3_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_n_na high0_n l2_n high0_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_n_nb high0_s l3_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_p high0 high0_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh0_n high0 high0_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_n_pa high1_n l2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_n_pb high1_n l3_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_n_na high1_n l2 high1_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_n_nb high1_s l3_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_p high1 high1_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh1_n high1 high1_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_n_pa high2_n l2_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_n_pb high2_n l3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_n_na high2_n l2_n high2_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_n_nb high2_s l3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_p high2 high2_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh2_n high2 high2_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_n_pa high3_n l2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_n_pb high3_n l3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_n_na high3_n l2 high3_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_n_nb high3_s l3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_p high3 high3_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nhigh3_n high3 high3_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical

* tap select
Nsel0_n_pa sel0_n low0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel0_n_pb sel0_n high0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel0_n_na sel0_n low0 sel0_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel0_n_nb sel0_s high0 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel0_p sel0 sel0_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel0_n sel0 sel0_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_n_pa sel1_n low1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_n_pb sel1_n high0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_n_na sel1_n low1 sel1_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_n_nb sel1_s high0 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_p sel1 sel1_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel1_n sel1 sel1_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_n_pa sel2_n low2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_n_pb sel2_n high0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_n_na sel2_n low2 sel2_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_n_nb sel2_s high0 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_p sel2 sel2_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel2_n sel2 sel2_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_n_pa sel3_n low3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_n_pb sel3_n high0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_n_na sel3_n low3 sel3_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_n_nb sel3_s high0 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_p sel3 sel3_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel3_n sel3 sel3_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_n_pa sel4_n low0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_n_pb sel4_n high1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_n_na sel4_n low0 sel4_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_n_nb sel4_s high1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_p sel4 sel4_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel4_n sel4 sel4_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_n_pa sel5_n low1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_n_pb sel5_n high1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_n_na sel5_n low1 sel5_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_n_nb sel5_s high1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_p sel5 sel5_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel5_n sel5 sel5_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_n_pa sel6_n low2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_n_pb sel6_n high1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_n_na sel6_n low2 sel6_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_n_nb sel6_s high1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_p sel6 sel6_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel6_n sel6 sel6_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_n_pa sel7_n low3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_n_pb sel7_n high1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_n_na sel7_n low3 sel7_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_n_nb sel7_s high1 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_p sel7 sel7_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel7_n sel7 sel7_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_n_pa sel8_n low0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_n_pb sel8_n high2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_n_na sel8_n low0 sel8_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_n_nb sel8_s high2 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_p sel8 sel8_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel8_n sel8 sel8_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_n_pa sel9_n low1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_n_pb sel9_n high2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_n_na sel9_n low1 sel9_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_n_nb sel9_s high2 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_p sel9 sel9_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel9_n sel9 sel9_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_n_pa sel10_n low2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_n_pb sel10_n high2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_n_na sel10_n low2 sel10_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_n_nb sel10_s high2 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_p sel10 sel10_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel10_n sel10 sel10_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_n_pa sel11_n low3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_n_pb sel11_n high2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_n_na sel11_n low3 sel11_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_n_nb sel11_s high2 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_p sel11 sel11_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel11_n sel11 sel11_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_n_pa sel12_n low0 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_n_pb sel12_n high3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_n_na sel12_n low0 sel12_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_n_nb sel12_s high3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_p sel12 sel12_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel12_n sel12 sel12_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_n_pa sel13_n low1 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_n_pb sel13_n high3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_n_na sel13_n low1 sel13_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_n_nb sel13_s high3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_p sel13 sel13_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel13_n sel13 sel13_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_n_pa sel14_n low2 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_n_pb sel14_n high3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_n_na sel14_n low2 sel14_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_n_nb sel14_s high3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_p sel14 sel14_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel14_n sel14 sel14_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_n_pa sel15_n low3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_n_pb sel15_n high3 vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_n_na sel15_n low3 sel15_s vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_n_nb sel15_s high3 vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_p sel15 sel15_n vdd vdd pmos_lvt l=42n nfin=2 $ logic, speed uncritical
Nsel15_n sel15 sel15_n vss vss nmos_lvt l=42n nfin=2 $ logic, speed uncritical

* tap switches
Ntap0_n tap0 sel0 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap0_p tap0 sel0_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap1_n tap1 sel1 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap1_p tap1 sel1_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap2_n tap2 sel2 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap2_p tap2 sel2_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap3_n tap3 sel3 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap3_p tap3 sel3_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap4_n tap4 sel4 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap4_p tap4 sel4_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap5_n tap5 sel5 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap5_p tap5 sel5_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap6_n tap6 sel6 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap6_p tap6 sel6_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap7_n tap7 sel7 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap7_p tap7 sel7_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap8_n tap8 sel8 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap8_p tap8 sel8_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap9_n tap9 sel9 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap9_p tap9 sel9_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap10_n tap10 sel10 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap10_p tap10 sel10_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap11_n tap11 sel11 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap11_p tap11 sel11_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap12_n tap12 sel12 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap12_p tap12 sel12_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap13_n tap13 sel13 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap13_p tap13 sel13_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap14_n tap14 sel14 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap14_p tap14 sel14_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap15_n tap15 sel15 level vss nmos_lvt l=21n nfin=32 $ low on-resistance mid-rail
Ntap15_p tap15 sel15_n level vdd pmos_lvt l=21n nfin=32 $ low on-resistance mid-rail

* hold switches
Nvc_n level hold_p vc vss nmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvc_p level hold_n vc vdd pmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvcap_n level hold_p vcap vss nmos_lvt l=21n nfin=32 $ on-resistance against leakage
Nvcap_p level hold_n vcap vdd pmos_lvt l=21n nfin=32 $ on-resistance against leakage

* wire load
Cw_hold_in hold_in vss {0.15f*wire_scale}
Cw_hold_n hold_n vss {0.15f*wire_scale}
Cw_hold_p hold_p vss {0.15f*wire_scale}
Cw_ladder_top ladder_top vss {0.15f*wire_scale}
Cw_ladder_bottom ladder_bottom vss {0.15f*wire_scale}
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
Cw_l0_n l0_n vss {0.15f*wire_scale}
Cw_l1_n l1_n vss {0.15f*wire_scale}
Cw_l2_n l2_n vss {0.15f*wire_scale}
Cw_l3_n l3_n vss {0.15f*wire_scale}
Cw_low0 low0 vss {0.15f*wire_scale}
Cw_low0_n low0_n vss {0.15f*wire_scale}
Cw_low1 low1 vss {0.15f*wire_scale}
Cw_low1_n low1_n vss {0.15f*wire_scale}
Cw_low2 low2 vss {0.15f*wire_scale}
Cw_low2_n low2_n vss {0.15f*wire_scale}
Cw_low3 low3 vss {0.15f*wire_scale}
Cw_low3_n low3_n vss {0.15f*wire_scale}
Cw_high0 high0 vss {0.15f*wire_scale}
Cw_high0_n high0_n vss {0.15f*wire_scale}
Cw_high1 high1 vss {0.15f*wire_scale}
Cw_high1_n high1_n vss {0.15f*wire_scale}
Cw_high2 high2 vss {0.15f*wire_scale}
Cw_high2_n high2_n vss {0.15f*wire_scale}
Cw_high3 high3 vss {0.15f*wire_scale}
Cw_high3_n high3_n vss {0.15f*wire_scale}
Cw_low0_s low0_s vss {0.15f*wire_scale}
Cw_low1_s low1_s vss {0.15f*wire_scale}
Cw_low2_s low2_s vss {0.15f*wire_scale}
Cw_low3_s low3_s vss {0.15f*wire_scale}
Cw_high0_s high0_s vss {0.15f*wire_scale}
Cw_high1_s high1_s vss {0.15f*wire_scale}
Cw_high2_s high2_s vss {0.15f*wire_scale}
Cw_high3_s high3_s vss {0.15f*wire_scale}
Cw_sel0 sel0 vss {0.15f*wire_scale}
Cw_sel1 sel1 vss {0.15f*wire_scale}
Cw_sel2 sel2 vss {0.15f*wire_scale}
Cw_sel3 sel3 vss {0.15f*wire_scale}
Cw_sel4 sel4 vss {0.15f*wire_scale}
Cw_sel5 sel5 vss {0.15f*wire_scale}
Cw_sel6 sel6 vss {0.15f*wire_scale}
Cw_sel7 sel7 vss {0.15f*wire_scale}
Cw_sel8 sel8 vss {0.15f*wire_scale}
Cw_sel9 sel9 vss {0.15f*wire_scale}
Cw_sel10 sel10 vss {0.15f*wire_scale}
Cw_sel11 sel11 vss {0.15f*wire_scale}
Cw_sel12 sel12 vss {0.15f*wire_scale}
Cw_sel13 sel13 vss {0.15f*wire_scale}
Cw_sel14 sel14 vss {0.15f*wire_scale}
Cw_sel15 sel15 vss {0.15f*wire_scale}
Cw_sel0_n sel0_n vss {0.15f*wire_scale}
Cw_sel1_n sel1_n vss {0.15f*wire_scale}
Cw_sel2_n sel2_n vss {0.15f*wire_scale}
Cw_sel3_n sel3_n vss {0.15f*wire_scale}
Cw_sel4_n sel4_n vss {0.15f*wire_scale}
Cw_sel5_n sel5_n vss {0.15f*wire_scale}
Cw_sel6_n sel6_n vss {0.15f*wire_scale}
Cw_sel7_n sel7_n vss {0.15f*wire_scale}
Cw_sel8_n sel8_n vss {0.15f*wire_scale}
Cw_sel9_n sel9_n vss {0.15f*wire_scale}
Cw_sel10_n sel10_n vss {0.15f*wire_scale}
Cw_sel11_n sel11_n vss {0.15f*wire_scale}
Cw_sel12_n sel12_n vss {0.15f*wire_scale}
Cw_sel13_n sel13_n vss {0.15f*wire_scale}
Cw_sel14_n sel14_n vss {0.15f*wire_scale}
Cw_sel15_n sel15_n vss {0.15f*wire_scale}
Cw_sel0_s sel0_s vss {0.15f*wire_scale}
Cw_sel1_s sel1_s vss {0.15f*wire_scale}
Cw_sel2_s sel2_s vss {0.15f*wire_scale}
Cw_sel3_s sel3_s vss {0.15f*wire_scale}
Cw_sel4_s sel4_s vss {0.15f*wire_scale}
Cw_sel5_s sel5_s vss {0.15f*wire_scale}
Cw_sel6_s sel6_s vss {0.15f*wire_scale}
Cw_sel7_s sel7_s vss {0.15f*wire_scale}
Cw_sel8_s sel8_s vss {0.15f*wire_scale}
Cw_sel9_s sel9_s vss {0.15f*wire_scale}
Cw_sel10_s sel10_s vss {0.15f*wire_scale}
Cw_sel11_s sel11_s vss {0.15f*wire_scale}
Cw_sel12_s sel12_s vss {0.15f*wire_scale}
Cw_sel13_s sel13_s vss {0.15f*wire_scale}
Cw_sel14_s sel14_s vss {0.15f*wire_scale}
Cw_sel15_s sel15_s vss {0.15f*wire_scale}
Cw_level level vss {0.15f*wire_scale}
.ends
