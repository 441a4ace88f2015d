* heartbeat-ilpll top for the loop's settling run, with a behavioural ring and divider
* bias, front end and samplers are the IP's cells with the wire loads of spice/ilpll.spice
* the ring and divider parameters (ring_*, divider_*) are .param lines of the deck

.subckt ilpll_settle vdd vss ref_in
+ band[4] band[3] band[2] band[1] band[0]
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0]
+ trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0]
+ trim_c[5] trim_c[4] trim_c[3] trim_c[2] trim_c[1] trim_c[0]
+ short inj_en
+ lengthen[5] lengthen[4] lengthen[3] lengthen[2] lengthen[1] lengthen[0]
+ shorten[5] shorten[4] shorten[3] shorten[2] shorten[1] shorten[0]
+ dac_startup pd
+ early_rise early_fall early_cross clk_logic div8 clk_out

* bias, loaded by a copy of the DAC's mirror input
Xbias vdd vss pd iref bias
Xw_iref iref vss cparasitic c=8f
XMmirror iref iref vdd vdd sg13_lv_pmos w=100u l=2u ng=25 m=1

* reference front end
Xdcc vdd vss ref_in lengthen[5] lengthen[4] lengthen[3] lengthen[2] lengthen[1] lengthen[0]
+ shorten[5] shorten[4] shorten[3] shorten[2] shorten[1] shorten[0] ref_dc dcc
Xw_ref_dc ref_dc vss cparasitic c=3f
Xs2d vdd vss ref_dc inj injb clk_logic s2d
Xw_clk_logic clk_logic vss cparasitic c=15f

* injection clocks
Xw_inj inj vss cparasitic c=9f
Xw_injb injb vss cparasitic c=9f
Xr_inj_a inj inj_a Rparasitic r=4
Xr_injb_b injb injb_b Rparasitic r=4
Xr_inj_c inj inj_c Rparasitic r=4
Xw_inj_a inj_a vss cparasitic c=3f
Xw_injb_b injb_b vss cparasitic c=3f
Xw_inj_c inj_c vss cparasitic c=3f

* the injector's switch gates, copied from dco_core by the deck, with channels at the ring's level
Xinjector vdd vss inj injb injector_load

* behavioural ring and divider
Xring vdd vss inj injb inj_en fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ p1 n1 p2 n2 div8 ring_model
Xw_p1 p1 vss cparasitic c=14f
Xw_n1 n1 vss cparasitic c=14f
Xw_p2 p2 vss cparasitic c=14f
Xw_n2 n2 vss cparasitic c=14f

* samplers at the injector, C on p2 and n2
Xsa vdd vss p1 n1 inj_a short trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0] early_rise sampler
Xsb vdd vss p1 n1 injb_b short trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] early_fall sampler
Xsc vdd vss p2 n2 inj_c short trim_c[5] trim_c[4] trim_c[3] trim_c[2] trim_c[1] trim_c[0] early_cross sampler
Xw_early_rise early_rise vss cparasitic c=10f
Xw_early_fall early_fall vss cparasitic c=10f
Xw_early_cross early_cross vss cparasitic c=10f

* no output buffer in this run
Rclk_out clk_out vss 100k
Xw_div8 div8 vss cparasitic c=10f
.ends ilpll_settle

* Ring phase theta = ring_f0 * time + phi, in cycles. Only the deviation phi is
* integrated, because a node near 1800 cycles would lose the picoseconds to reltol.
* Each crossing of inj and injb opens a window of exactly ring_width, made by
* logic gates so that its edges are breakpoints of the run. Adler-type pulling of
* strength ring_pull_rise (ring_pull_fall) over the window takes a fraction
* 1 - exp(-pull) = beta of a small phase error at every rising (falling) injection
* edge, and nothing with the ring crossing ring_instant_* after it. The window
* opens at the crossing, so the pulling aims half a window later.
.subckt ring_model vdd vss inj injb inj_en
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ p1 n1 p2 n2 div8

* fine code from the pins
Bcode code 0 V=(512*v(fine[9]) + 256*v(fine[8]) + 128*v(fine[7]) + 64*v(fine[6]) + 32*v(fine[5])
+ + 16*v(fine[4]) + 8*v(fine[3]) + 4*v(fine[2]) + 2*v(fine[1]) + v(fine[0])) / v(vdd, vss)

* injection windows after the rising and the falling crossing of inj - injb
Benable enable 0 V=0.5*(1 + tanh(20*(v(inj_en, vss)/v(vdd, vss) - 0.5)))
Bdiff diff 0 V=v(inj, injb)
Aedge [diff] [d_inj] edge
.model edge adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1e-15 fall_delay=1e-15)
Alate d_inj d_late late
.model late d_buffer(rise_delay={ring_width} fall_delay={ring_width} input_load=1e-15)
Ainj_n d_inj d_inj_n invert
Alate_n d_late d_late_n invert
.model invert d_inverter(rise_delay=1e-15 fall_delay=1e-15 input_load=1e-15)
Arising [d_inj d_late_n] d_rise both
Afalling [d_inj_n d_late] d_fall both
.model both d_and(rise_delay=1e-15 fall_delay=1e-15 input_load=1e-15)
Awindow [d_rise d_fall] [rise fall] window
.model window dac_bridge(out_low=0 out_high=1 out_undef=0 input_load=1e-15 t_rise=8p t_fall=8p)

* phase deviation, 1 nF a cycle
* The source is off at the operating point, where the deck's .ic sets phi, and the
* leak gives the node a DC path while losing under a femtocycle in a run.
Cphi phi 0 1n
Rphi phi 0 1e12
Bphi 0 phi I=(time > 0) * 1n*(ring_fcode + ring_kdco*(v(code) - ring_finecode) - ring_f0
+ - v(enable)*ring_pull_rise/ring_width*v(rise)*sin(4*pi*(ring_f0*(time + ring_instant_rise - ring_width/2) + v(phi)))/(4*pi)
+ - v(enable)*ring_pull_fall/ring_width*v(fall)*sin(4*pi*(ring_f0*(time + ring_instant_fall - ring_width/2) + v(phi)))/(4*pi))

* ring nodes behind a low source resistance, p2 - n2 falling ring_p2 cycles after p1 - n1 rises
Bp1 p1_src vss V=ring_vcm + ring_amp*tanh(ring_shape*sin(2*pi*(ring_f0*time + v(phi))))/tanh(ring_shape)
Bn1 n1_src vss V=ring_vcm - ring_amp*tanh(ring_shape*sin(2*pi*(ring_f0*time + v(phi))))/tanh(ring_shape)
Bp2 p2_src vss V=ring_vcm - ring_amp*tanh(ring_shape*sin(2*pi*(ring_f0*time + v(phi) - ring_p2)))/tanh(ring_shape)
Bn2 n2_src vss V=ring_vcm + ring_amp*tanh(ring_shape*sin(2*pi*(ring_f0*time + v(phi) - ring_p2)))/tanh(ring_shape)
Rp1 p1_src p1 100
Rn1 n1_src n1 100
Rp2 p2_src p2 100
Rn2 n2_src n2 100

* divide by 8, rising divider_delay after every eighth rising crossing from divider_start
Bdiv div_src vss V=0.5*v(vdd, vss)*(1 + tanh(30*sin(2*pi*(ring_f0*(time - divider_delay) + v(phi) - divider_start)/8)))
Rdiv div_src div8 1k
.ends ring_model
