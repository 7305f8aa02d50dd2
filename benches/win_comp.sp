win_comp thresholds from a slow dc sweep of vc
.options rshunt=1e9

Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vc vc 0 0

Xwindow vdd 0 vc hi lo win_comp
Cw_vc vc 0 {0.5f*wire_scale}
Cw_hi hi 0 {0.5f*wire_scale}
Cw_lo lo 0 {0.5f*wire_scale}

.dc Vc 0 {vdd} 0.5m

.control
run
meas dc hi_at when v(hi)=v(half) rise=1
meas dc lo_at when v(lo)=v(half) fall=1
let win_hi_frac = hi_at/v(vdd)[0]
let win_lo_frac = lo_at/v(vdd)[0]
echo "win_hi_frac = $&win_hi_frac"
echo "win_lo_frac = $&win_lo_frac"
.endc
.end
