heartbeat-ilpll front end: duty corrector and single-to-differential converter over every code

.param shorten_code=0 lengthen_code=0
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

vsupply vdd 0 {vdd}

* reference, 300 ps edges behind 500 ohm, 10 ns high at the source's mid level
* it starts high, so the measured rising edge at 11 ns follows a full falling edge
vreference source 0 pulse({vdd} 0 1n 300p 300p 9.7n 20n)
rreference source ref_in 500

* static codes through the logic's drive
vlengthen5 lengthen_source5 0 {vdd*bit(lengthen_code, 5)}
vlengthen4 lengthen_source4 0 {vdd*bit(lengthen_code, 4)}
vlengthen3 lengthen_source3 0 {vdd*bit(lengthen_code, 3)}
vlengthen2 lengthen_source2 0 {vdd*bit(lengthen_code, 2)}
vlengthen1 lengthen_source1 0 {vdd*bit(lengthen_code, 1)}
vlengthen0 lengthen_source0 0 {vdd*bit(lengthen_code, 0)}
rlengthen5 lengthen_source5 lengthen[5] 2k
rlengthen4 lengthen_source4 lengthen[4] 2k
rlengthen3 lengthen_source3 lengthen[3] 2k
rlengthen2 lengthen_source2 lengthen[2] 2k
rlengthen1 lengthen_source1 lengthen[1] 2k
rlengthen0 lengthen_source0 lengthen[0] 2k
vshorten5 shorten_source5 0 {vdd*bit(shorten_code, 5)}
vshorten4 shorten_source4 0 {vdd*bit(shorten_code, 4)}
vshorten3 shorten_source3 0 {vdd*bit(shorten_code, 3)}
vshorten2 shorten_source2 0 {vdd*bit(shorten_code, 2)}
vshorten1 shorten_source1 0 {vdd*bit(shorten_code, 1)}
vshorten0 shorten_source0 0 {vdd*bit(shorten_code, 0)}
rshorten5 shorten_source5 shorten[5] 2k
rshorten4 shorten_source4 shorten[4] 2k
rshorten3 shorten_source3 shorten[3] 2k
rshorten2 shorten_source2 shorten[2] 2k
rshorten1 shorten_source1 shorten[1] 2k
rshorten0 shorten_source0 shorten[0] 2k

xdcc vdd 0 ref_in lengthen[5] lengthen[4] lengthen[3] lengthen[2] lengthen[1] lengthen[0]
+ shorten[5] shorten[4] shorten[3] shorten[2] shorten[1] shorten[0] ref_dc dcc
xs2d vdd 0 ref_dc inj injb clk_logic s2d

* next stages: injector gates and a sampler clock on each phase, one logic input
xinj_load inj 0 cparasitic c=150f
xinjb_load injb 0 cparasitic c=150f
xclock_load clk_logic 0 cparasitic c=10f

.control
set num_threads=1

* supply power over one reference period at code 0
tran 20p 26n
let supply_power = -v(vdd)*i(vsupply)
meas tran power_avg avg supply_power from=6n to=26n
let power_uw = power_avg*1e6
print power_uw
destroy all

* one run per code in the order shorten 63 ... 1, 0, lengthen 1 ... 63
set codes = ( )
set order = ( )
let code = 63
while code gt 0
  set codes = ( $codes "$&code" )
  set order = ( $order 1 )
  let code = code - 1
end
set codes = ( $codes 0 )
set order = ( $order 1 )
let code = 1
while code lt 64
  set codes = ( $codes "$&code" )
  set order = ( $order 0 )
  let code = code + 1
end

set highs = ( )
set skews = ( )
foreach value $codes
  set side = $order[1]
  shift order
  if $side eq 1
    alterparam shorten_code = $value
    alterparam lengthen_code = 0
  else
    alterparam shorten_code = 0
    alterparam lengthen_code = $value
  end
  reset
  tran 20p 29n
  let half = v(vdd)[0]/2

  * high time of inj between its vdd/2 crossings, from 11 ns to 21 ns at the source
  * ref_dc is still a few millivolts off the rail when the next edge comes, so an edge
  * straight out of the operating point is 15 to 25 ps off and is not used
  meas tran inj_rise when v(inj)=$&half rise=1
  meas tran inj_fall when v(inj)=$&half fall=2
  meas tran injb_fall when v(injb)=$&half fall=1
  meas tran injb_rise when v(injb)=$&half rise=2
  let high = inj_fall - inj_rise
  let skew = abs(inj_rise - injb_fall)
  let skew_fall = abs(inj_fall - injb_rise)
  if skew_fall gt skew
    let skew = skew_fall
  end
  set highs = ( $highs "$&high" )
  set skews = ( $skews "$&skew" )
  destroy all
end

compose high_times values $highs
compose crossing_errors values $skews
let count = length(high_times)
let reference = high_times[63]
let steps = high_times[1, count - 1] - high_times[0, count - 2]

let dcc_shorten_ps = (reference - vecmin(high_times[0, 62]))*1e12
let dcc_lengthen_ps = (vecmax(high_times[64, count - 1]) - reference)*1e12
let dcc_step_max_ps = vecmax(abs(steps))*1e12
let dcc_step_min_ps = vecmin(steps)*1e12
let inj_cross_skew_ps = vecmax(crossing_errors)*1e12
let inj_high_code0_ps = reference*1e12
let codes_run = count
print dcc_shorten_ps dcc_lengthen_ps dcc_step_max_ps dcc_step_min_ps
print inj_cross_skew_ps inj_high_code0_ps codes_run
.endc

.end
