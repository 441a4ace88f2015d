* heartbeat-ilpll digitally controlled ring oscillator
* the bank sits beside the ring with one column for each of p2, n2, p3 and n3, the dac header above the ring
* p1 and n1 carry no bank units, so that the injected node's load, and with it beta, does not change with the band

.subckt dco vdd vss iref pd inj injb inj_en p1 n1 p2 n2 p3 n3
+ band[4] band[3] band[2] band[1] band[0]
+ fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] startup

Xcore vring vss p1 n1 p2 n2 p3 n3 inj injb inj_en vdd dco_core
Xbank vdd vss p2 n2 p3 n3 band[4] band[3] band[2] band[1] band[0] dco_bank
Xdac vdd vring iref pd fine[9] fine[8] fine[7] fine[6] fine[5] fine[4] fine[3] fine[2] fine[1] fine[0]
+ startup vss dco_dac

* ring nodes
* p3 and n3: about 55 um inside the core and 100 um down a bank column, with coupling to the neighbouring node
Xw_p3 p3 vss cparasitic c=19f
Xw_n3 n3 vss cparasitic c=19f
* p2 and n2: the same, and 20 um more to the output buffer and sampler C
Xw_p2 p2 vss cparasitic c=21f
Xw_n2 n2 vss cparasitic c=21f
* p1 and n1: no bank column, 20 um from the core to the two samplers beside the injector
Xw_p1 p1 vss cparasitic c=10f
Xw_n1 n1 vss cparasitic c=10f

* ring supply strap over the three stages, the header drains and the leg switches
Xw_vring vring vss cparasitic c=45f
.ends dco
