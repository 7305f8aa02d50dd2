vc_hold tap accuracy with the detector at either rail
.param code=0 det=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
* a 1 Gohm shunt on every node lets the operating point converge at ff_cold
.options rshunt=1e9

Vsupply vdd 0 {vdd}
Vhold hold 0 {vdd}
Vl0 l0 0 {vdd*b0}
Vl1 l1 0 {vdd*b1}
Vl2 l2 0 {vdd*b2}
Vl3 l3 0 {vdd*b3}
Vdet in 0 {vdd*det}

Xhold vdd 0 hold l0 l1 l2 l3 vc vcap vc_hold
Xfilter 0 in vc vcap loop_filter
Cw_hold hold 0 {0.5f*wire_scale}
Cw_in in 0 {0.5f*wire_scale}
Cw_vc vc 0 {0.5f*wire_scale}
Cw_vcap vcap 0 {0.5f*wire_scale}

.control
let worst = 0
let points = 0
let code = 0
while code < 16
  let det = 0
  while det < 2
    alterparam code = $&code
    alterparam det = $&det
    reset
    op
    let offset = 1000*(v(vc) - (0.3 + 0.4*code/15)*v(vdd))
    echo code $&code detector $&det vc offset $&offset mV
    if abs(offset) > abs(worst)
      let worst = offset
    end
    let points = points + 1
    let det = det + 1
  end
  let code = code + 1
end
if points = 32
  let hold_tap_err_mv = abs(worst)
  echo "hold_tap_err_mv = $&hold_tap_err_mv"
end
.endc
.end
