Phase detector mean output into the loop filter input
.param fref=250meg phase=90
.options method=trap

* Nodes between off transistors are nearly singular at -40 C and the operating point fails.
* A 10 Gohm shunt on every node (70 pA) fixes that.
.options rshunt=1e10

* supplies, the drivers kept apart from the detector
Vbench vdd 0 {vdd}
Vpd vddpd 0 {vdd}

* reference and divided clock, b lagging a by phase degrees
.subckt bench_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=42n nfin=2
Nn y a vss vss nmos_lvt l=42n nfin=2
.ends
Vref ra 0 pulse(0 {vdd} 200p 20p 20p {0.5/fref-20p} {1/fref})
Vdiv rb 0 pulse(0 {vdd} {200p+phase/360/fref} 20p 20p {0.5/fref-20p} {1/fref})
Xref1 ra ran vdd 0 bench_inv
Xref2 ran a vdd 0 bench_inv
Xdiv1 rb rbn vdd 0 bench_inv
Xdiv2 rbn b vdd 0 bench_inv

* detector into the filter input resistor, capacitor started at the ideal mean
Xpd vddpd 0 a b y xor_pd
Rf y vc {100k*res_scale}
Cf vc 0 {1p*cap_scale}
.ic v(vc)={vdd*phase/180}

* port wire load
Cw1 a 0 {0.5f*wire_scale}
Cw2 b 0 {0.5f*wire_scale}
Cw3 y 0 {0.5f*wire_scale}

.control
foreach deg 45 90 135
  alterparam phase = $deg
  reset
  let tref = 1/250e6
  let t0 = 2*tref
  let t1 = 6*tref
  let tstop = t1 + 0.1*tref
  tran 1p $&tstop 0 2p
  let vs = v(vdd)[0]
  set vsup = "$&vs"
  meas tran ym avg v(y) from=$&t0 to=$&t1 > /dev/null
  meas tran ipd avg i(vpd) from=$&t0 to=$&t1 > /dev/null
  set mean$deg = "$&ym"
  echo xor_mean_v_$deg{}deg = $&ym
  if $deg eq 90
    let lo = 0.2*vs
    let hi = 0.8*vs
    meas tran rlo when v(y)=$&lo rise=1 td=$&t0 > /dev/null
    meas tran rhi when v(y)=$&hi rise=1 td=$&rlo > /dev/null
    meas tran fhi when v(y)=$&hi fall=1 td=$&t0 > /dev/null
    meas tran flo when v(y)=$&lo fall=1 td=$&fhi > /dev/null
    let rise = 1e12*(rhi-rlo)
    let fall = 1e12*(flo-fhi)
    let err = 180*ym/vs - 90
    let power = -1e6*vs*ipd
    echo xor_phase_err_deg_90deg = $&err
    echo xor_rise_ps = $&rise
    echo xor_fall_ps = $&fall
    echo xor_power_uw = $&power
  end
  destroy all
end
let gain = ($mean135 - $mean45)/(pi/2)
let ideal = $vsup/pi
echo xor_gain_v_per_rad = $&gain
echo xor_gain_ideal_v_per_rad = $&ideal
.endc

.end
