vc_hold settling from 0 V and drift after release
.param code=8
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
* a 1 Gohm shunt on every node lets the operating point converge at ff_cold
* and moves vc by less than 0.02 mV in 500 ns, and the tight charge tolerance
* avoids a time step collapse at the hold edge at ff_cold
.options method=trap rshunt=1e9 chgtol=1e-16

Vsupply vdd 0 {vdd}
Vhold hold 0 pwl(0 0 2n 0 2.05n {vdd} 400n {vdd} 400.05n 0)
Vl0 l0 0 {vdd*b0}
Vl1 l1 0 {vdd*b1}
Vl2 l2 0 {vdd*b2}
Vl3 l3 0 {vdd*b3}

* in is left open, so R1 carries no current after release
Xhold vdd 0 hold l0 l1 l2 l3 vc vcap vc_hold
Xfilter 0 in vc vcap loop_filter
Cw_hold hold 0 {0.5f*wire_scale}
Cw_in in 0 {0.5f*wire_scale}
Cw_vc vc 0 {0.5f*wire_scale}
Cw_vcap vcap 0 {0.5f*wire_scale}
.ic v(vc)=0 v(vcap)=0 v(in)=0

.control
let worst_drift = 0
let worst_step = 0
let runs = 0
foreach level 8 0 15
  alterparam code = $level
  reset
  tran 0.05n 950n
  let stop_time = time[length(time) - 1]
  if stop_time < 949n
    echo tran at code $level stopped at $&stop_time
    break
  end
  meas tran vcap_end find v(vcap) at=398n
  meas tran vc_held find v(vc) at=399n
  meas tran vc_start find v(vc) at=450n
  meas tran vc_stop find v(vc) at=950n
  let step = 1000*(vc_start - vc_held)
  let drift = 1000*(vc_stop - vc_start)
  echo code $level release step $&step mV drift $&drift mV
  if abs(drift) > abs(worst_drift)
    let worst_drift = drift
  end
  if abs(step) > abs(worst_step)
    let worst_step = step
  end
  if $level = 8
    let error = abs(v(vcap) - vcap_end)
    meas tran settle_at when error=1m cross=last from=2n to=399n
    let hold_settle_ns = (settle_at - 2n)*1e9
    echo "hold_settle_ns = $&hold_settle_ns"
  end
  let runs = runs + 1
end
if runs = 3
  let hold_leak_mv = abs(worst_drift)
  let hold_release_step_mv = abs(worst_step)
  echo "hold_leak_mv = $&hold_leak_mv"
  echo "hold_release_step_mv = $&hold_release_step_mv"
end
.endc
.end
