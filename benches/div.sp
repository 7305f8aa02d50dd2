Dividers at the input range ends and at the lock ratios
.param fclk=4g s0v=0 s1v=0
.options method=trap

* Nodes between off transistors are nearly singular at -40 C and the operating point fails.
* A 10 Gohm shunt on every node (70 pA) fixes that.
.options rshunt=1e10

* supplies, the drivers kept apart from the dividers
Vbench vdd 0 {vdd}
Vdiv345 vdd345 0 {vdd}
Vdiv2 vdd2 0 {vdd}

* clock driver with the strength of the oscillator latch
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vclk src 0 pulse(0 {vdd} 20p 20p 20p {0.5/fclk-20p} {1/fclk})
Xdrive1 src srcn vdd 0 bench_inv
Xdrive2 srcn clk vdd 0 bench_inv

* ratio select
Vs0 s0 0 {s0v*vdd}
Vs1 s1 0 {s1v*vdd}

* dividers, detector and controller input as loads
Xdiv345 vdd345 0 clk s0 s1 d345 div345
Xdiv2 vdd2 0 d345 clk_div div2
Xpd vdd 0 0 clk_div y xor_pd
Rf y vc {100k*res_scale}
Cf vc 0 {1p*cap_scale}
Cctl clk_div 0 1f

* port wire load
Cw1 clk 0 {0.5f*wire_scale}
Cw2 s0 0 {0.5f*wire_scale}
Cw3 s1 0 {0.5f*wire_scale}
Cw4 d345 0 {0.5f*wire_scale}
Cw5 clk_div 0 {0.5f*wire_scale}
Cw6 y 0 {0.5f*wire_scale}

.control
* ratio check over four output periods, 1 % of an input period allowed on each
* The dividers reach their cycle within three clocks of the operating point, so four input
* periods are waited, and each run is long enough for a count one too long to read as 0.
* The largest step is 1/250 of an input period, but never less than 2 ps or more than 5 ps,
* because longer steps stop on the driver's edges with 'timestep too small'.
* 8 GHz lies above the fastest band at every corner and crossing, and 0.45 GHz below the
* slowest, so one pair of frequencies serves them all.
foreach f 450 8000
  foreach r 3 4 5
    let fv = $f*1e6
    let s0 = $r eq 4
    let s1 = $r eq 5
    alterparam fclk = $&fv
    alterparam s0v = $&s0
    alterparam s1v = $&s1
    reset
    let tin = 1/fv
    let t0 = 4*tin
    let tstop = t0 + (5*$r + 6)*tin
    let tmax = 2e-12
    if tin/250 gt tmax
      let tmax = tin/250
    end
    if tmax gt 5e-12
      let tmax = 5e-12
    end
    tran 1p $&tstop 0 $&tmax
    let half = 0.5*v(vdd)[0]
    meas tran e1 when v(d345)=$&half rise=1 td=$&t0 > /dev/null
    meas tran e2 when v(d345)=$&half rise=2 td=$&t0 > /dev/null
    meas tran e3 when v(d345)=$&half rise=3 td=$&t0 > /dev/null
    meas tran e4 when v(d345)=$&half rise=4 td=$&t0 > /dev/null
    meas tran e5 when v(d345)=$&half rise=5 td=$&t0 > /dev/null
    let rt = $r*tin
    let lim = 0.01*tin
    let ok = (abs(e2-e1-rt) lt lim) and (abs(e3-e2-rt) lt lim) and (abs(e4-e3-rt) lt lim) and (abs(e5-e4-rt) lt lim)
    echo div$r{}_ok_$f{}mhz = $&ok
    destroy all
  end
end

* lock ratios: divided clock duty and divider power
foreach r 3 4 5
  let nt = 2*$r
  let fv = 500e6*$r
  let s0 = $r eq 4
  let s1 = $r eq 5
  alterparam fclk = $&fv
  alterparam s0v = $&s0
  alterparam s1v = $&s1
  reset
  let tin = 1/fv
  let t0 = 4*tin
  let tstop = t0 + (4*$r + 2)*tin
  let tmax = 2e-12
  if tin/250 gt tmax
    let tmax = tin/250
  end
  tran 1p $&tstop 0 $&tmax
  let half = 0.5*v(vdd)[0]
  meas tran c1 when v(clk_div)=$&half rise=1 td=$&t0 > /dev/null
  meas tran c2 when v(clk_div)=$&half fall=1 td=$&c1 > /dev/null
  meas tran c3 when v(clk_div)=$&half rise=2 td=$&t0 > /dev/null
  meas tran i345 avg i(vdiv345) from=$&c1 to=$&c3 > /dev/null
  meas tran i2 avg i(vdiv2) from=$&c1 to=$&c3 > /dev/null
  let duty = 100*(c2-c1)/(c3-c1)
  let power = -1e6*v(vdd)[0]*(i345 + i2)
  echo div2_duty_pct_n$&nt = $&duty
  echo div_power_uw_n$&nt = $&power
  destroy all
end
.endc

.end
