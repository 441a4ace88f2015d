outbuf bench, 600 MHz ring-like pair into the serializer clock load

.param swing=0.8 period=1.6667n edge=150p

vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}
vpos source_p 0 pulse(0 {swing} 0 {edge} {edge} {period/2-edge} {period})
vneg source_n 0 pulse({swing} 0 0 {edge} {edge} {period/2-edge} {period})
rpos source_p inp 300
rneg source_n inn 300

xdut vdd 0 inp inn clk_out clk_div outbuf
xload clk_out 0 cap_cmim w=11.55u l=11.55u
xdivider vdd_div 0 clk_div div8 prescaler
ccounter div8 0 10f

.control
set num_threads=1
tran 2p 80n
let half = mean(v(vdd))/2
let swing_level = vecmax(v(source_p))
let input_half = swing_level/2

* one steady period after the coupling capacitors settle
meas tran out_rise when v(clk_out)=$&half rise=1 td=60n
meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
meas tran out_next when v(clk_out)=$&half rise=1 td=$&out_fall
let duty_pct = 100*(out_fall-out_rise)/(out_next-out_rise)
print duty_pct

meas tran in_rise when v(inp)=$&input_half rise=1 td=60n
meas tran out_after when v(clk_out)=$&half rise=1 td=$&in_rise
let delay_ps = (out_after-in_rise)*1e12
print delay_ps

let supply_power = -v(vdd)*i(vsupply)
meas tran power_avg avg supply_power from=60n to=76.667n
let power_mw = power_avg*1e3
print power_mw

* charge drawn from the source on one rising input edge
meas tran charge_in integ i(vpos) from=60n to=60.8333n
let cin_ff = -charge_in/swing_level*1e15
print cin_ff

meas tran div_rise when v(clk_div)=$&half rise=1 td=60n
meas tran div_fall when v(clk_div)=$&half fall=1 td=$&div_rise
meas tran div_next when v(clk_div)=$&half rise=1 td=$&div_fall
let div_duty_pct = 100*(div_fall-div_rise)/(div_next-div_rise)
print div_duty_pct

let divider_power = -v(vdd_div)*i(vdivider)
meas tran divider_avg avg divider_power from=60n to=73.333n
let prescaler_power_mw = divider_avg*1e3
print prescaler_power_mw

* the slowest ring swing, counted on a fixed grid so that a stalled output reads 0 or 100
alterparam swing=0.6
reset
tran 2p 80n
linearize v(clk_out) v(vdd)
let high = v(clk_out) gt mean(v(vdd))/2
let points = length(high)
let first = floor(points*60/80)
let last = floor(points*76.667/80)
let duty_low_swing_pct = 100*mean(high[first,last])
print duty_low_swing_pct
.endc

.end
