quad_pd delay-locked loop from reset, reference at 250 MHz
.param fref=250meg phase=90
.options method=trap
.include $ROOT/circuits/quad_pd.sp

* supplies, the drivers kept apart from the pair
Vbench vdd 0 {vdd}
Vpair vddpair 0 {vdd}

* bias from cgm_bias, reset released after 8 ns
Xbias vddpair 0 vddpair vbn vbp cgm_bias
Vrst rst_n 0 pwl(0 0 8n 0 8.02n {vdd})

* reference and divided clock, div lagging ref by phase degrees
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref rs 0 pulse(0 {vdd} 200p 20p 20p {0.5/fref-20p} {1/fref})
Vdiv ds 0 pulse(0 {vdd} {200p+phase/360/fref} 20p 20p {0.5/fref-20p} {1/fref})
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn ref vdd 0 bench_inv
Xdiv1 ds dsn vdd 0 bench_inv
Xdiv2 dsn div vdd 0 bench_inv

* the pair into the second detector's filter resistor
Xpair vddpair 0 vbn rst_n ref div y vctl quad_pd
Rlate y vc {200k*res_scale}
Cvc vc 0 {1p*cap_scale}

* port wire load
Cw1 ref 0 {0.5f*wire_scale}
Cw2 div 0 {0.5f*wire_scale}
Cw3 y 0 {0.5f*wire_scale}
Cw4 vctl 0 {0.5f*wire_scale}

* The lines invert, so a rising edge in gives the falling edge of the same count out. Both
* delays are read over the last cycle, and vctl's drift over the last 20 cycles.
.control
let tref = 1/250e6
let t_stop = 120*tref
tran 2p $&t_stop 0 2p
let cycles = 118
let early = cycles - 20
let t_early = (early + 0.5)*tref
let t_late = (cycles + 0.5)*tref
let half = v(vdd)[0]/2
meas tran ref_rise trig v(ref) val=$&half rise=$&cycles targ v(xpair.ref_late) val=$&half fall=$&cycles > /dev/null
meas tran ref_fall trig v(ref) val=$&half fall=$&cycles targ v(xpair.ref_late) val=$&half rise=$&cycles > /dev/null
meas tran div_rise trig v(div) val=$&half rise=$&cycles targ v(xpair.div_late) val=$&half fall=$&cycles > /dev/null
meas tran div_fall trig v(div) val=$&half fall=$&cycles targ v(xpair.div_late) val=$&half rise=$&cycles > /dev/null
meas tran vctl_early find v(vctl) at=$&t_early > /dev/null
meas tran vctl_late find v(vctl) at=$&t_late > /dev/null
let dll_delay_ps = 1e12*(ref_rise + ref_fall)/2
let replica_delay_ps = 1e12*(div_rise + div_fall)/2
let replica_error_ps = replica_delay_ps - dll_delay_ps
let dll_vctl_v = vctl_late
let dll_vctl_drift_mv = 1000*(vctl_late - vctl_early)
echo dll_delay_ps = $&dll_delay_ps
echo replica_delay_ps = $&replica_delay_ps
echo replica_error_ps = $&replica_error_ps
echo dll_vctl_v = $&dll_vctl_v
echo dll_vctl_drift_mv = $&dll_vctl_drift_mv
.endc

.end
