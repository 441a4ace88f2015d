source /opt/signoff/sdc.tcl

# clocks
# clk_logic is the inverted 50 MHz reference, div8 reaches 190 MHz at N = 12 and the
# DCO's top code, and pclk comes from the bus at up to 100 MHz
create_clock -name clk_logic -period 20.0 -waveform {0 10} [get_ports clk_logic]
create_clock -name div8 -period 5.263 [get_ports div8]
create_clock -name pclk -period 10.0 [get_ports pclk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr}]
set logic_outputs [get_ports {band[*] fine[*] trim_a[*] trim_b[*] trim_c[*] short inj_en lengthen[*] shorten[*]
    dac_startup pd locked lost_lock cal_fail band_fail state[*]}]

# samplers
# Samplers A and C decide on the rising edge of inj, which is the falling edge of clk_logic at
# the port, and B on the falling edge of inj. They are clocked beside this block's clock port,
# not through its tree, so the delays count from the port. The sense amplifier with its latch
# takes 0.47, 0.72 and 1.04 ns from its clock to early at fast, typical and slow (model bench
# sampler fit, schematic); 0.4 and 1.5 ns leave room for the wire to this block and for
# temperatures that the fit did not run.
set_input_delay -clock clk_logic -clock_fall -max 1.5 [get_ports {early_rise early_cross}]
set_input_delay -clock clk_logic -clock_fall -min 0.4 [get_ports {early_rise early_cross}]
set_input_delay -clock clk_logic -max 1.5 [get_ports early_fall]
set_input_delay -clock clk_logic -min 0.4 [get_ports early_fall]

# apb
set bus [at_mean_arrival pclk]
set_input_delay {*}$bus -max 4.0 $apb_inputs
set_input_delay {*}$bus -min 0.2 $apb_inputs
set_output_delay {*}$bus -max 4.0 $apb_outputs
set_output_delay {*}$bus -min 0.0 $apb_outputs

# analog controls and status
# the codes hold still between calibration steps, but each still gets a fifth of its clock
set logic [at_mean_arrival clk_logic]
set_output_delay {*}$logic -max 4.0 $logic_outputs
set_output_delay {*}$logic -min 0.0 $logic_outputs
set counter [at_mean_arrival div8]
set_output_delay {*}$counter -max 1.0 [get_ports ref_lost]
set_output_delay {*}$counter -min 0.0 [get_ports ref_lost]
set_output_delay {*}$counter -max 1.0 -add_delay [get_ports {inj_en locked}]
set_output_delay {*}$counter -min 0.0 -add_delay [get_ports {inj_en locked}]

# ref_lost gates inj_en and locked so that they fall with clk_logic stopped, so each
# output is timed against the clock of the register that drives it and not the other
set_false_path -from [get_clocks div8] -through [get_ports {inj_en locked}] -to [get_clocks clk_logic]
set_false_path -from [get_clocks clk_logic] -through [get_ports {inj_en locked}] -to [get_clocks div8]

# reset synchronisers
# rst_n and presetn assert at once on the first two flops of each synchroniser and are
# released through them, so the paths from the ports are not timed
set_false_path -from [get_ports rst_n] -to [get_pins {logic_reset.*/RESET_B div8_reset.*/RESET_B}]
set_false_path -from [get_ports presetn] -to [get_pins {pclk_reset.*/RESET_B}]

# crossings
# Each crossing into a two-flop synchroniser keeps a bound of the shorter period of its two
# clocks. The Gray count needs a skew below one div8 period. The handshakes' words wait two
# destination cycles behind their request, so they take the request's bound.
proc crossing {from to bound pins} {
    set ends [get_pins $pins]
    set_max_delay -ignore_clock_latency -from [get_clocks $from] -to $ends $bound
    set_false_path -hold -from [get_clocks $from] -to $ends
}

crossing pclk clk_logic 10.0 {config_sync.request_synchroniser.meta*/D config_sync.destination_data*/D}
crossing clk_logic pclk 10.0 {config_sync.acknowledge_synchroniser.meta*/D}
crossing clk_logic pclk 10.0 {live_sync.request_synchroniser.meta*/D live_sync.destination_data*/D}
crossing pclk clk_logic 10.0 {live_sync.acknowledge_synchroniser.meta*/D}
crossing div8 clk_logic 5.263 {counter.gray_synchroniser.meta*/D ref_lost_logic_synchroniser.meta*/D}
crossing div8 pclk 5.263 {ref_lost_synchroniser.meta*/D}
crossing clk_logic div8 5.263 {watch.quarter_synchroniser.meta*/D watch.n_synchroniser.meta*/D
    watch.searching_synchroniser.meta*/D}
