# Co-simulation wrapper

ilpll_cosim.sv places ilpll_ctrl behind one 53-bit input vector and one 55-bit output vector, which is the form that d_cosim takes from a Verilator model built by vlnggen. After rst_n is released the wrapper waits four cycles of the bench's pclk (input bit 44) for the controller's reset synchronisers, writes the preset pins into the registers over APB and then sets enable with preset mode on. The controller then goes from RESET to INJECT on the preset codes and the preset crossing, skipping the calibrations and searches.

Until the controller reaches INJECT the output vector carries the preset codes themselves (inj_en = preset_en, short, pd and dac_startup low), so the analog blocks run on the preset codes from time zero, as on a chip whose registers were written before the run. The controller then drives the same codes. The presets are written once, so a later change on those pins has no effect until the next reset.

The wrapper writes the register default gains, ki_shift 3 (1/8 code a decision) and kp_shift 15 (no proportional path). In preset mode the loop runs on early_rise alone from the first edge. Sampler C signs every decision once injection has held the ring for 8 reference cycles, and the preset crossing (input bit 52) signs them until then. With inp on p2 and inn on n2, sampler C reads 1 at the rising crossing of p1 − n1, because p2 − n2 leads p1 − n1 by a third of a cycle. A bench without sampler C ties early_cross to 1 for the rising crossing.

`make cosim` builds build/cosim/ilpll_cosim.so from rtl/*.sv and ilpll_cosim.sv. In the d_cosim instance the first pin of each vector is its top bit, so the pins are listed from bit 52 (input) or bit 54 (output) down to bit 0.

## Input vector

| bits | signal |
|---|---|
| 0 | clk_logic |
| 1 | div8 |
| 2 | early_rise |
| 3 | early_fall |
| 4 | rst_n |
| 5 | preset_en |
| 10:6 | preset_band |
| 20:11 | preset_fine |
| 26:21 | preset_trim_a |
| 32:27 | preset_trim_b |
| 39:33 | preset_dcc |
| 43:40 | n_div (8, 10 or 12) |
| 44 | pclk |
| 45 | early_cross |
| 51:46 | preset_trim_c |
| 52 | preset_falling (1 for the falling crossing) |

## Output vector

| bits | signal |
|---|---|
| 4:0 | band |
| 14:5 | fine |
| 20:15 | trim_a |
| 26:21 | trim_b |
| 27 | short |
| 28 | inj_en |
| 34:29 | lengthen |
| 40:35 | shorten |
| 41 | dac_startup |
| 42 | pd |
| 43 | locked |
| 44 | lost_lock |
| 48:45 | state |
| 54:49 | trim_c |

Bits 0 to 44 and the low three bits of state are where they were in the 48-bit vector of the first loop, so a deck adds its new pins at the top of each list. The state codes are those of rtl/README.md (INJECT 5, LOCKED 7).

## Shim

The verilator_shim.cpp installed with ngspice 45 sets and tests port bits with `1 << bit`, an int shift, so every bit above 31 of a vector is lost or aliased onto a low bit. With the stock shim the smoke deck read trim_b as 9 instead of 41 and a garbled state. The make rule builds from a copy of the installed shim with 64-bit shifts (`1ULL << bit`) and points vlnggen at it through a .spiceinit in build/cosim. Vectors wider than 64 bits would need more than this change.

## Smoke deck

smoke.sp holds no transistors. It drives clk_logic at 50 MHz and div8 at 75 MHz, which is 8N counts a window at N = 12, and toggles early_rise after every falling edge of clk_logic. early_cross is tied high (rising crossing). The presets are tied with d_pullup and d_pulldown to band 19, fine 613, trim_a 27, trim_b 41, trim_c 17, dcc 77, N = 12 and the rising crossing. Every XSPICE delay and edge is set explicitly. The div8 edges are kept at least 3.3 ns away from the rising edges of clk_logic. When div8 was started at 90° its rising edges met those of clk_logic every 40 ns, the order in which d_cosim took the two inputs then decided the sampled count, and the deck did not reach LOCKED within 4 µs.

Run it from this directory with `ngspice -b smoke.sp` after `make cosim`, or through `pytest tests/test_cosim.py`, which checks these figures:

| figure | expected |
|---|---|
| state_early (at 1 µs) | 5 (INJECT) |
| band_early, trim_a_early, trim_b_early, trim_c_early | 19, 27, 41, 17 |
| lengthen_early, shorten_early | 13, 0 |
| fine_early, fine_end | 611 to 615 |
| inj_en_early, short_early, pd_early, dac_startup_early | 1, 0, 0, 0 |
| inject_us (state reaches INJECT) | 0.1 to 0.5 |
| inj_en_preset, fine_preset, trim_c_preset (at 90 ns, reset still asserted) | 1, 613, 17 |
| lock_us − inject_us | 2.56 to 2.8 |
| state_end, locked_end, lost_lock_end (at 3.99 µs) | 7 (LOCKED), 1, 0 |

The last run gave inject_us 0.270 and lock_us 2.890.
