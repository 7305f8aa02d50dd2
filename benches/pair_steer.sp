pair_steer delays and output resistance, 500 MHz detector outputs
.param fpd=500meg
.options method=trap

* supplies, the drivers kept apart from the stage
Vbench vdd 0 {vdd}
Vsteer vddsteer 0 {vdd}
Vhalf vhalf 0 {vdd/2}

* detector outputs through two inverters each, y2 half a period of 500 MHz after y1
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vy1 s1 0 pulse(0 {vdd} 200p 20p 20p {0.5/fpd-20p} {1/fpd})
Vy2 s2 0 pulse(0 {vdd} {200p+0.5/fpd} 20p 20p {0.5/fpd-20p} {1/fpd})
Xy1a s1 s1n vdd 0 bench_inv
Xy1b s1n y1 vdd 0 bench_inv
Xy2a s2 s2n vdd 0 bench_inv
Xy2b s2n y2 vdd 0 bench_inv

* stage with the pair on and one with it off, each output into 2*R1
Xon vddsteer 0 vdd y1 y2 on_a on_b pair_steer
Xoff vddsteer 0 0 y1 y2 off_a off_b pair_steer
Ron_a on_a vhalf {200k*res_scale}
Ron_b on_b vhalf {200k*res_scale}
Roff_a off_a vhalf {200k*res_scale}
Roff_b off_b vhalf {200k*res_scale}

* static copies for the output resistance, each output held 10 mV from its rail
Xup vddsteer 0 vdd vdd vdd up_a up_b pair_steer
Xdn vddsteer 0 vdd 0 0 dn_a dn_b pair_steer
Vup_a up_a 0 {vdd-10m}
Vup_b up_b 0 {vdd-10m}
Vdn_a dn_a 0 10m
Vdn_b dn_b 0 10m

* port wire load
Cw1 y1 0 {0.5f*wire_scale}
Cw2 y2 0 {0.5f*wire_scale}
Cw3 on_a 0 {0.5f*wire_scale}
Cw4 on_b 0 {0.5f*wire_scale}
Cw5 off_a 0 {0.5f*wire_scale}
Cw6 off_b 0 {0.5f*wire_scale}

* The operating point of the four copies fails at ff_cold, so the run starts from zero (uic)
* and every figure is read after the first two periods. path_skew is the pair's two paths,
* out_a from y1 against out_b from y2, each the mean of its rise and fall.
.control
tran 0.5p 8n 0 0.5p uic
let half = v(vdd)[length(v(vdd)) - 1]/2
meas tran up_a find i(vup_a) at=7n > /dev/null
meas tran up_b find i(vup_b) at=7n > /dev/null
meas tran dn_a find i(vdn_a) at=7n > /dev/null
meas tran dn_b find i(vdn_b) at=7n > /dev/null
meas tran a_rise trig v(y1) val=$&half rise=3 targ v(on_a) val=$&half rise=3 > /dev/null
meas tran a_fall trig v(y1) val=$&half fall=3 targ v(on_a) val=$&half fall=3 > /dev/null
meas tran b_rise trig v(y2) val=$&half rise=3 targ v(on_b) val=$&half rise=3 > /dev/null
meas tran b_fall trig v(y2) val=$&half fall=3 targ v(on_b) val=$&half fall=3 > /dev/null
meas tran off_rise trig v(y1) val=$&half rise=3 targ v(off_b) val=$&half rise=3 > /dev/null
meas tran off_fall trig v(y1) val=$&half fall=3 targ v(off_b) val=$&half fall=3 > /dev/null
let steer_ron_up_a_kohm = 1e-3*10m/abs(up_a)
let steer_ron_up_b_kohm = 1e-3*10m/abs(up_b)
let steer_ron_down_a_kohm = 1e-3*10m/abs(dn_a)
let steer_ron_down_b_kohm = 1e-3*10m/abs(dn_b)
let steer_a_rise_ps = 1e12*a_rise
let steer_a_fall_ps = 1e12*a_fall
let steer_b_rise_ps = 1e12*b_rise
let steer_b_fall_ps = 1e12*b_fall
let steer_off_rise_ps = 1e12*off_rise
let steer_off_fall_ps = 1e12*off_fall
let steer_path_skew_ps = 1e12*((b_rise + b_fall) - (a_rise + a_fall))/2
let steer_duty_shift_ps = 1e12*(a_rise - a_fall)
echo steer_ron_up_a_kohm = $&steer_ron_up_a_kohm
echo steer_ron_up_b_kohm = $&steer_ron_up_b_kohm
echo steer_ron_down_a_kohm = $&steer_ron_down_a_kohm
echo steer_ron_down_b_kohm = $&steer_ron_down_b_kohm
echo steer_a_rise_ps = $&steer_a_rise_ps
echo steer_a_fall_ps = $&steer_a_fall_ps
echo steer_b_rise_ps = $&steer_b_rise_ps
echo steer_b_fall_ps = $&steer_b_fall_ps
echo steer_off_rise_ps = $&steer_off_rise_ps
echo steer_off_fall_ps = $&steer_off_fall_ps
echo steer_path_skew_ps = $&steer_path_skew_ps
echo steer_duty_shift_ps = $&steer_duty_shift_ps
.endc

.end
