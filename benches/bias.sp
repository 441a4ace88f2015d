bias bench, start-up from two supply ramps into the DCO current DAC

.param ramp=1u pdlevel=0

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vdacsupply vdd_dac 0 pwl(0 0 {ramp} {vdd})
vpower pd_source 0 pwl(0 0 {ramp} {vdd*pdlevel})
rpower pd_source pd 2k
vsense iref iout 0
xdut vdd 0 pd iout bias

* the filter bypass is closed and the fine code is zero, as during the start-up sequence
xdac vdd_dac vring iref pd 0 0 0 0 0 0 0 0 0 0 vdd_dac 0 dco_dac
rring vring 0 1.5k

.control
set num_threads=1

* fast ramp, timed from the start of the ramp
alterparam ramp=1u
reset
tran 1n 4u 0 2n
let current = i(vsense)
let final = current[length(current)-1]
let outside = abs(current-final) gt 0.05*abs(final)
let startup_fast_us = vecmax(time*outside)*1e6
let iout_ua = final*1e6
let supply_ua = -i(vsupply)[length(current)-1]*1e6
set fast_values = ( $&iout_ua $&supply_ua $&startup_fast_us )

* slow ramp, timed from the end of the ramp
alterparam ramp=100u
reset
tran 10n 104u 0 20n
let current = i(vsense)
let final_slow = current[length(current)-1]
let outside = abs(current-final_slow) gt 0.05*abs(final_slow)
let late = vecmax(time*outside)*1e6 - 100
let startup_slow_us = (late+abs(late))/2
set slow_values = ( $&startup_slow_us $&final_slow )

setplot const
let iout_ua = $fast_values[1]
let supply_ua = $fast_values[2]
let startup_fast_us = $fast_values[3]
let startup_slow_us = $slow_values[1]
let final_slow = $slow_values[2]

* a core that never starts sits inside its own band at zero, so it gets a failing time instead
if iout_ua lt 5
  let startup_fast_us = 1e3
end
if final_slow lt 5e-6
  let startup_slow_us = 1e3
end
let startup_us = startup_fast_us
if startup_slow_us gt startup_us
  let startup_us = startup_slow_us
end

* power-down
alterparam ramp=1u
alterparam pdlevel=1
reset
tran 1n 3u 0 2n
let off_current = i(vsense)[length(i(vsense))-1]*1e9
set off_value = $&off_current
setplot const
let iout_off_na = $off_value

print iout_ua supply_ua startup_fast_us startup_slow_us startup_us iout_off_na
.endc

.end
