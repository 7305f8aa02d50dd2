vc_hold settling from 0 V and leakage with hold low
.param code=8 held=1 offset=0
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)}
.param tap={(0.3+0.4*code/15)*vdd}
.param start={(1-held)*(tap+offset)}
* the shunt is that of the loop deck, because 1 Gohm would draw a large share
* of the leakage from a floating bus, and the tight charge tolerance avoids a
* time step collapse at the hold edge at ff_cold
.options method=trap rshunt=1e12 chgtol=1e-16

Vsupply vdd 0 {vdd}
Vhold hold 0 pwl(0 0 2n 0 2.05n {vdd*held} 400n {vdd*held} 400.05n 0)
Vl0 l0 0 {vdd*b0}
Vl1 l1 0 {vdd*b1}
Vl2 l2 0 {vdd*b2}
Vl3 l3 0 {vdd*b3}

* in is left open, so R1 carries no current with hold low
Xhold vdd 0 hold l0 l1 l2 l3 vc_port vcap_port vc_hold
Vsense_vc vc_port vc 0
Vsense_vcap vcap_port vcap 0
Xfilter 0 in vc vcap loop_filter
Cw_hold hold 0 {0.5f*wire_scale}
Cw_in in 0 {0.5f*wire_scale}
Cw_vc vc 0 {0.5f*wire_scale}
Cw_vcap vcap 0 {0.5f*wire_scale}
.ic v(vc)={start} v(vcap)={start} v(in)={start}

* the sense sources' currents ring from step to step under trap, so only
* their mean over the last 100 ns of each run is used
.control
let worst_drift = 0
let worst_step = 0
let worst_current = 0
let runs = 0

* settling and release at three taps
alterparam held = 1
alterparam offset = 0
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
  let current = 1e9*(i(vsense_vc) + i(vsense_vcap))
  meas tran late_current avg current from=850n to=950n
  let step = 1000*(vc_start - vc_held)
  let drift = 1000*(vc_stop - vc_start)
  echo code $level release step $&step mV drift $&drift mV leakage $&late_current nA
  if abs(drift) > abs(worst_drift)
    let worst_drift = drift
  end
  if abs(step) > abs(worst_step)
    let worst_step = step
  end
  if abs(late_current) > abs(worst_current)
    let worst_current = late_current
  end
  if $level = 8
    let error = abs(v(vcap) - vcap_end)
    meas tran settle_at when error=1m cross=last from=2n to=399n
    let hold_settle_ns = (settle_at - 2n)*1e9
    echo "hold_settle_ns = $&hold_settle_ns"
  end
  let runs = runs + 1
end

* never held, with the filter preset off the tap as in the loop
alterparam held = 0
foreach level 8 0 15
  foreach shift 9m -9m
    alterparam code = $level
    alterparam offset = $shift
    reset
    tran 0.05n 550n
    let stop_time = time[length(time) - 1]
    if stop_time < 549n
      echo tran at code $level offset $shift stopped at $&stop_time
      break
    end
    meas tran vc_start find v(vc) at=50n
    meas tran vc_stop find v(vc) at=550n
    let current = 1e9*(i(vsense_vc) + i(vsense_vcap))
    meas tran late_current avg current from=450n to=550n
    let drift = 1000*(vc_stop - vc_start)
    echo code $level offset $shift drift $&drift mV leakage $&late_current nA
    if abs(drift) > abs(worst_drift)
      let worst_drift = drift
    end
    if abs(late_current) > abs(worst_current)
      let worst_current = late_current
    end
    let runs = runs + 1
  end
end

if runs = 9
  let hold_leak_mv = abs(worst_drift)
  let hold_leak_na = abs(worst_current)
  let hold_release_step_mv = abs(worst_step)
  echo "hold_leak_mv = $&hold_leak_mv"
  echo "hold_leak_na = $&hold_leak_na"
  echo "hold_release_step_mv = $&hold_release_step_mv"
end
.endc
.end
