dll_line delay against vctl, reference at 250 MHz
.param fref=250meg vctl_mv=0 at_rail=1
.options method=trap

* supplies, the drivers kept apart from the line
Vbench vdd 0 {vdd}
Vline vddline 0 {vdd}

* floor bias from cgm_bias through the pump's mirror, the pump held in reset
Xbias vddline 0 vddline vbn vbp cgm_bias
Xpump vddline 0 vbn 0 0 vctl_pump vfloor dll_pump
Vctl vctl 0 {at_rail > 0.5 ? vdd : vctl_mv*1m}

* reference through two inverters
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref rs 0 pulse(0 {vdd} 200p 20p 20p {0.5/fref-20p} {1/fref})
Xref1 rs rsn vdd 0 bench_inv
Xref2 rsn in vdd 0 bench_inv

* line with the two detector inputs that the reference line drives
Xline vddline 0 vctl vfloor in out dll_line
Xload1 vdd 0 out 0 load1 xor_pd
Xload2 vdd 0 0 out load2 xor_pd

* port wire load
Cw1 in 0 {0.5f*wire_scale}
Cw2 out 0 {0.5f*wire_scale}
Cw3 vctl 0 {0.5f*wire_scale}
Cw4 vfloor 0 {0.5f*wire_scale}

* The line inverts, so a rising reference edge gives the falling output edge of the same count.
* The mean of the two delays is the one that the lock detector holds at T/4.
.control
let tref = 1/250e6
let t_stop = 6*tref
foreach mv 0 100 150 200 250 300 350 400 450 500 550 600 650 -1
  if $mv < 0
    alterparam at_rail = 1
    set tag = "rail"
  else
    alterparam at_rail = 0
    alterparam vctl_mv = $mv
    set tag = "$mv"
  end
  reset
  tran 1p $&t_stop 0 1p
  let half = v(vdd)[0]/2
  meas tran rise_delay trig v(in) val=$&half rise=2 targ v(out) val=$&half fall=2 > /dev/null
  meas tran fall_delay trig v(in) val=$&half fall=2 targ v(out) val=$&half rise=2 > /dev/null
  let mean = 1e12*(rise_delay + fall_delay)/2
  let skew = 1e12*(rise_delay - fall_delay)
  echo line_delay_ps_$tag = $&mean
  echo line_skew_ps_$tag = $&skew
  if $mv eq 0
    set longest = "$&mean"
    let bias_level = v(vbn)[0]
    let floor_level = v(vfloor)[0]
    echo line_vbn_v = $&bias_level
    echo line_vfloor_v = $&floor_level
  end
  if $mv < 0
    set shortest = "$&mean"
  end
  destroy all
end
echo line_delay_max_ps = $longest
echo line_delay_min_ps = $shortest
.endc

.end
