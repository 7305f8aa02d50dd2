loop_filter response from the detector output to vc
* the ripple figure takes the fundamental of a full-swing 500 MHz square wave
Vsupply vdd 0 {vdd}
Vin in 0 dc 0 ac 1

Xfilter 0 in in vc vcap loop_filter
Cw_in in 0 {0.5f*wire_scale}
Cw_vc vc 0 {0.5f*wire_scale}
Cw_vcap vcap 0 {0.5f*wire_scale}

.control
op
ac dec 50 1k 1g
let supply = op1.v(vdd)
meas ac gain_low find vdb(vc) at=1k
meas ac gain_250 find vdb(vc) at=250meg
meas ac gain_500 find vdb(vc) at=500meg
let filter_dc_gain_db = gain_low
let filter_atten_250_db = -gain_250
let filter_atten_500_db = -gain_500
let filter_ripple_500_mv = 1000*(2*supply/3.14159265)*exp(gain_500*ln(10)/20)
echo "filter_dc_gain_db = $&filter_dc_gain_db"
echo "filter_atten_250_db = $&filter_atten_250_db"
echo "filter_atten_500_db = $&filter_atten_500_db"
echo "filter_ripple_500_mv = $&filter_ripple_500_mv"
.endc
.end
