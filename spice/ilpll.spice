* heartbeat-ilpll analog top
* wire loads are the kit's cparasitic and Rparasitic, estimated from the floorplan below
*   front end and bias left of the ring, samplers beside the injector, output buffer and prescaler right of the ring

.subckt ilpll vdd vss ref_in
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

* one supply sense for each block, positive on the block's side
Vsense_bias vdd_bias vdd 0
Vsense_dcc vdd_dcc vdd 0
Vsense_s2d vdd_s2d vdd 0
Vsense_dco vdd_dco vdd 0
Vsense_sa vdd_sa vdd 0
Vsense_sb vdd_sb vdd 0
Vsense_sc vdd_sc vdd 0
Vsense_ob vdd_ob vdd 0
Vsense_ps vdd_ps vdd 0

* bias
Xbias vdd_bias vss pd iref bias
Xw_iref iref vss cparasitic c=8f

* reference front end
Xdcc vdd_dcc vss ref_in lengthen[5] lengthen[4] lengthen[3] lengthen[2] lengthen[1] lengthen[0]
+ shorten[5] shorten[4] shorten[3] shorten[2] shorten[1] shorten[0] ref_dc dcc
Xw_ref_dc ref_dc vss cparasitic c=3f
Xs2d vdd_s2d vss ref_dc inj injb clk_logic s2d
Xw_clk_logic clk_logic vss cparasitic c=15f

* injection clocks: 60 um from the front end to the injector, samplers tapped 20 um further on
Xw_inj inj vss cparasitic c=9f
Xw_injb injb vss cparasitic c=9f
Xr_inj_a inj inj_a Rparasitic r=4
Xr_injb_b injb injb_b Rparasitic r=4
Xr_inj_c inj inj_c Rparasitic r=4
Xw_inj_a inj_a vss cparasitic c=3f
Xw_injb_b injb_b vss cparasitic c=3f
Xw_inj_c inj_c vss cparasitic c=3f

* oscillator
Xdco vdd_dco vss iref pd inj injb inj_en p1 n1 p2 n2 p3 n3
+ band[4] band[3] band[2] band[1] band[0]
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] dac_startup dco

* samplers at the injector: A and B on the injected stage, C on the next one for the crossing's sign
Xsa vdd_sa vss p1 n1 inj_a short trim_a[5] trim_a[4] trim_a[3] trim_a[2] trim_a[1] trim_a[0] early_rise sampler
Xsb vdd_sb vss p1 n1 injb_b short trim_b[5] trim_b[4] trim_b[3] trim_b[2] trim_b[1] trim_b[0] early_fall sampler
Xsc vdd_sc vss p2 n2 inj_c short trim_c[5] trim_c[4] trim_c[3] trim_c[2] trim_c[1] trim_c[0] early_cross sampler
Xw_early_rise early_rise vss cparasitic c=10f
Xw_early_fall early_fall vss cparasitic c=10f
Xw_early_cross early_cross vss cparasitic c=10f

* output and prescaler, the buffer compares p2 with n2
Xob vdd_ob vss p2 n2 clk_out clk_div outbuf
Xw_clk_div clk_div vss cparasitic c=4f
Xps vdd_ps vss clk_div div8 prescaler
Xw_div8 div8 vss cparasitic c=10f
Xw_clk_out clk_out vss cparasitic c=10f
.ends ilpll
