Ramp capacitance of both banks of relax_osc, code by code
.param code=0 fsig=100meg
.options rshunt=1e10
.include $ROOT/circuits/relax_osc.sp

* supplies, bias and the ramp current's node
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Visrc isrc 0 {0.5*vdd}
Xbias vdd 0 en vbn vbp cgm_bias
Cvbn vbn 0 {0.5f*wire_scale}

* thermometer lines of the code
Vt1 t1 0 {code >= 1 ? vdd : 0}
Vt2 t2 0 {code >= 2 ? vdd : 0}
Vt3 t3 0 {code >= 3 ? vdd : 0}
Vt4 t4 0 {code >= 4 ? vdd : 0}
Vt5 t5 0 {code >= 5 ? vdd : 0}
Vt6 t6 0 {code >= 6 ? vdd : 0}
Vt7 t7 0 {code >= 7 ? vdd : 0}
Vt8 t8 0 {code >= 8 ? vdd : 0}
Vt9 t9 0 {code >= 9 ? vdd : 0}
Vt10 t10 0 {code >= 10 ? vdd : 0}
Vt11 t11 0 {code >= 11 ? vdd : 0}
Vt12 t12 0 {code >= 12 ? vdd : 0}
Vt13 t13 0 {code >= 13 ? vdd : 0}
Vt14 t14 0 {code >= 14 ? vdd : 0}
Vt15 t15 0 {code >= 15 ? vdd : 0}

* xa holds q high, so ra is the charging ramp, and xb holds q low, so rb is
Xa vdd 0 isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn qa qba relax_osc
Xb vdd 0 isrc t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn qb qbb relax_osc
Vqa qa 0 {vdd}
Vqba qba 0 0
Vqb qb 0 0
Vqbb qbb 0 {vdd}

* ac current into each charging ramp
Ira 0 xa.ra dc 0 ac 1
Irb 0 xb.rb dc 0 ac 1

.control
let pi2f = 2*pi*100e6
let cra = vector(16)
let crb = vector(16)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac lin 1 100meg 100meg
  let cra[$c] = imag(1/v(xa.ra))/pi2f
  let crb[$c] = imag(1/v(xb.rb))/pi2f
end

* each code's step over the code below it, on either ramp, and the ramps' mismatch
let step_ra = 100*(cra[1,15]/cra[0,14] - 1)
let step_rb = 100*(crb[1,15]/crb[0,14] - 1)
let low_a = vecmin(step_ra)
let low_b = vecmin(step_rb)
let high_a = vecmax(step_ra)
let high_b = vecmax(step_rb)
let bank_step_min_pct = (low_a + low_b - abs(low_a - low_b))/2
let bank_step_max_pct = (high_a + high_b + abs(high_a - high_b))/2
let bank_match_pct = vecmax(abs(100*(crb/cra - 1)))
let bank_c0_ff = 1e15*cra[0]
let bank_c15_ff = 1e15*cra[15]
print bank_step_min_pct bank_step_max_pct bank_match_pct bank_c0_ff bank_c15_ff
.endc
.end
