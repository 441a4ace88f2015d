outbuf bench, 600 MHz ring-like pair into the serializer clock load and the prescaler

.param swing=0.83 level=0.38 kick=0 kick_at=40.8333n
.param freq=600meg

vsupply vdd 0 {vdd}
vdivider vdd_div 0 {vdd}

* ring pair behind a ring stage's drive, with an optional common-mode kick like an injection's
bpos source_p 0 V = level + swing/2*sin(6.283185*freq*time) + kick*exp(-((time - kick_at)/60p)**2)
bneg source_n 0 V = level - swing/2*sin(6.283185*freq*time) + kick*exp(-((time - kick_at)/60p)**2)
rpos source_p inp 400
rneg source_n inn 400
xw_inp inp 0 cparasitic c=14f
xw_inn inn 0 cparasitic c=14f

xdut vdd 0 inp inn clk_out clk_div outbuf
xload clk_out 0 cap_cmim w=11.55u l=11.55u
xw_clk_div clk_div 0 cparasitic c=4f
xdivider vdd_div 0 clk_div div8 prescaler
xw_div8 div8 0 cparasitic c=10f

* a 1 Tohm shunt on every node, because without it the operating point fails to converge at -40 C with ss or tt devices
.option rshunt=1e12

.control
set num_threads=1
option reltol=1e-4

* duty over one steady period, and the delay from the input crossing
tran 2p 44n
let half = v(vdd)[0]/2
set half_text = "$&half"
meas tran out_rise when v(clk_out)=$&half rise=1 td=35n
meas tran out_fall when v(clk_out)=$&half fall=1 td=$&out_rise
meas tran out_next when v(clk_out)=$&half rise=1 td=$&out_fall
let duty_pct = 100*(out_fall - out_rise)/(out_next - out_rise)
meas tran in_rise when v(inp)=v(inn) rise=1 td=35n
meas tran out_after when v(clk_out)=$&half rise=1 td=$&in_rise
let delay_ps = (out_after - in_rise)*1e12
print duty_pct delay_ps

meas tran div_rise when v(clk_div)=$&half rise=1 td=35n
meas tran div_fall when v(clk_div)=$&half fall=1 td=$&div_rise
meas tran div_next when v(clk_div)=$&half rise=1 td=$&div_fall
let div_duty_pct = 100*(div_fall - div_rise)/(div_next - div_rise)
print div_duty_pct

* power over 10 output periods, output buffer and prescaler apart
let supply_power = -v(vdd)*i(vsupply)
meas tran power_avg avg supply_power from=30n to=43.3333n
let power_mw = power_avg*1e3
let divider_power = -v(vdd_div)*i(vdivider)
meas tran divider_avg avg divider_power from=30n to=43.3333n
let prescaler_power_mw = divider_avg*1e3
print power_mw prescaler_power_mw

* ring load, from the charge each input draws over one input half period
meas tran charge_p integ i(bpos) from=40.4167n to=41.25n
meas tran charge_n integ i(bneg) from=40.4167n to=41.25n
meas tran swing_p pp v(inp) from=35n to=44n
meas tran swing_n pp v(inn) from=35n to=44n
let cin_p_ff = abs(charge_p)/swing_p*1e15 - 14
let cin_n_ff = abs(charge_n)/swing_n*1e15 - 14
print cin_p_ff cin_n_ff

* edge to compare against the kicked run: the first output edge after the input crossing at 40.83 ns
meas tran edge_plain when v(clk_out)=$&half cross=1 td=40.8333n
let edge_plain_ps = edge_plain*1e12
set plain_values = ( $&edge_plain_ps )
destroy all

* a 60 mV common-mode kick on both inputs, centred on that input crossing
alterparam kick=0.06
reset
tran 2p 44n
meas tran edge_kicked when v(clk_out)=$half_text cross=1 td=40.8333n
let cm_shift_ps = abs(edge_kicked*1e12 - $plain_values[1])
print cm_shift_ps
destroy all

* the slowest ring swing, duty counted on a fixed grid so that a stalled output reads 0 or 100
alterparam kick=0
alterparam swing=0.6
reset
tran 2p 44n
linearize v(clk_out)
let high = v(clk_out) gt $half_text
let points = length(high)
let first = floor(points*35/44)
let last = floor(points*41.6667/44)
let duty_low_swing_pct = 100*mean(high[first,last])
print duty_low_swing_pct
.endc

.end
