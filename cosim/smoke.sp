ilpll_ctrl smoke test through d_cosim

* presets: band 19, fine 613, trim_a 27, trim_b 41, trim_c 17, dcc 77, N = 12, rising crossing

.model ctrl d_cosim simulation="../build/cosim/ilpll_cosim.so" delay=100p queue_size=256

* clocks, 50 MHz reference and 75 MHz div8 (8N counts a window at N = 12)
vcontrol control 0 dc 0
aclk control clk_logic clock50
.model clock50 d_osc(cntl_array=[-1 1] freq_array=[50e6 50e6] duty_cycle=0.5
+ init_phase=0 rise_delay=20p fall_delay=20p)
adiv control div8 clock75
.model clock75 d_osc(cntl_array=[-1 1] freq_array=[75e6 75e6] duty_cycle=0.5
+ init_phase=0 rise_delay=20p fall_delay=20p)

* 200 MHz APB clock
apclk control pclk clock200
.model clock200 d_osc(cntl_array=[-1 1] freq_array=[200e6 200e6] duty_cycle=0.5
+ init_phase=0 rise_delay=20p fall_delay=20p)

* early_rise toggles after each falling edge of clk_logic
ainv clk_logic clk_logic_b inverter
.model inverter d_inverter(rise_delay=20p fall_delay=20p input_load=1p)
atoggle hi clk_logic_b null null early_rise early_rise_b toggle
.model toggle d_tff(clk_delay=100p set_delay=100p reset_delay=100p
+ ic=0 rise_delay=20p fall_delay=20p t_load=1p clk_load=1p set_load=1p reset_load=1p)

* reset released at 100 ns
vreset reset_a 0 pulse(0 1 100n 100p 100p 1 2)
areset [reset_a] [rst_n] reset_bridge
.model reset_bridge adc_bridge(in_low=0.4 in_high=0.6 rise_delay=20p fall_delay=20p)

* tie cells
apullup hi pullup
.model pullup d_pullup(load=1p)
apulldown lo pulldown
.model pulldown d_pulldown(load=1p)

* the first pin is the top bit of the vector, and sampler C reads the rising crossing
actrl [
+ lo
+ lo hi lo lo lo hi
+ hi
+ pclk
+ hi hi lo lo
+ hi lo lo hi hi lo hi
+ hi lo hi lo lo hi
+ lo hi hi lo hi hi
+ hi lo lo hi hi lo lo hi lo hi
+ hi lo lo hi hi
+ hi rst_n lo early_rise div8 clk_logic ] [
+ trim_c5 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0
+ state3 state2 state1 state0 lost_lock locked pd dac_startup
+ shorten5 shorten4 shorten3 shorten2 shorten1 shorten0
+ lengthen5 lengthen4 lengthen3 lengthen2 lengthen1 lengthen0
+ inj_en short
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ band4 band3 band2 band1 band0 ] ctrl

* outputs as 0 V / 1 V levels
abridge [
+ trim_c5 trim_c4 trim_c3 trim_c2 trim_c1 trim_c0
+ state3 state2 state1 state0 lost_lock locked pd dac_startup
+ shorten5 shorten4 shorten3 shorten2 shorten1 shorten0
+ lengthen5 lengthen4 lengthen3 lengthen2 lengthen1 lengthen0
+ inj_en short
+ trim_b5 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ trim_a5 trim_a4 trim_a3 trim_a2 trim_a1 trim_a0
+ fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ band4 band3 band2 band1 band0 ] [
+ v_trim_c5 v_trim_c4 v_trim_c3 v_trim_c2 v_trim_c1 v_trim_c0
+ v_state3 v_state2 v_state1 v_state0 v_lost_lock v_locked v_pd v_dac_startup
+ v_shorten5 v_shorten4 v_shorten3 v_shorten2 v_shorten1 v_shorten0
+ v_lengthen5 v_lengthen4 v_lengthen3 v_lengthen2 v_lengthen1 v_lengthen0
+ v_inj_en v_short
+ v_trim_b5 v_trim_b4 v_trim_b3 v_trim_b2 v_trim_b1 v_trim_b0
+ v_trim_a5 v_trim_a4 v_trim_a3 v_trim_a2 v_trim_a1 v_trim_a0
+ v_fine9 v_fine8 v_fine7 v_fine6 v_fine5 v_fine4 v_fine3 v_fine2 v_fine1 v_fine0
+ v_band4 v_band3 v_band2 v_band1 v_band0 ] level
.model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1p t_rise=20p t_fall=20p)

* codes as numbers
bstate code_state 0 v = 8*v(v_state3) + 4*v(v_state2) + 2*v(v_state1) + v(v_state0)
bband code_band 0 v = 16*v(v_band4) + 8*v(v_band3) + 4*v(v_band2) + 2*v(v_band1) + v(v_band0)
bfine code_fine 0 v = 512*v(v_fine9) + 256*v(v_fine8) + 128*v(v_fine7) + 64*v(v_fine6)
+ + 32*v(v_fine5) + 16*v(v_fine4) + 8*v(v_fine3) + 4*v(v_fine2) + 2*v(v_fine1) + v(v_fine0)
btrima code_trim_a 0 v = 32*v(v_trim_a5) + 16*v(v_trim_a4) + 8*v(v_trim_a3) + 4*v(v_trim_a2)
+ + 2*v(v_trim_a1) + v(v_trim_a0)
btrimb code_trim_b 0 v = 32*v(v_trim_b5) + 16*v(v_trim_b4) + 8*v(v_trim_b3) + 4*v(v_trim_b2)
+ + 2*v(v_trim_b1) + v(v_trim_b0)
btrimc code_trim_c 0 v = 32*v(v_trim_c5) + 16*v(v_trim_c4) + 8*v(v_trim_c3) + 4*v(v_trim_c2)
+ + 2*v(v_trim_c1) + v(v_trim_c0)
blengthen code_lengthen 0 v = 32*v(v_lengthen5) + 16*v(v_lengthen4) + 8*v(v_lengthen3)
+ + 4*v(v_lengthen2) + 2*v(v_lengthen1) + v(v_lengthen0)
bshorten code_shorten 0 v = 32*v(v_shorten5) + 16*v(v_shorten4) + 8*v(v_shorten3)
+ + 4*v(v_shorten2) + 2*v(v_shorten1) + v(v_shorten0)

.option noinit

.control
tran 0.1n 4u
meas tran inject_time when v(code_state)=4.5 rise=1
meas tran inj_en_preset find v(v_inj_en) at=90n
meas tran fine_preset find v(code_fine) at=90n
meas tran lock_time when v(v_locked)=0.5 rise=1
meas tran state_early find v(code_state) at=1u
meas tran band_early find v(code_band) at=1u
meas tran fine_early find v(code_fine) at=1u
meas tran trim_a_early find v(code_trim_a) at=1u
meas tran trim_b_early find v(code_trim_b) at=1u
meas tran trim_c_early find v(code_trim_c) at=1u
meas tran trim_c_preset find v(code_trim_c) at=90n
meas tran lengthen_early find v(code_lengthen) at=1u
meas tran shorten_early find v(code_shorten) at=1u
meas tran inj_en_early find v(v_inj_en) at=1u
meas tran short_early find v(v_short) at=1u
meas tran pd_early find v(v_pd) at=1u
meas tran dac_startup_early find v(v_dac_startup) at=1u
meas tran state_end find v(code_state) at=3.99u
meas tran locked_end find v(v_locked) at=3.99u
meas tran lost_lock_end find v(v_lost_lock) at=3.99u
meas tran fine_end find v(code_fine) at=3.99u
let inject_us = inject_time * 1e6
let lock_us = lock_time * 1e6
print inject_us lock_us
.endc
.end
