# ilpll_ctrl

ilpll_ctrl finds the codes of the injection-locked ring and then keeps it locked. It runs on clk_logic, the inverted 50 MHz reference, so its rising edge comes at the falling reference edge and half a period after samplers A and C decide. A count domain runs on div8 (up to 190 MHz) and the APB registers on pclk (up to 100 MHz, asynchronous). Each domain's reset asserts at once and is released through its own two-flop synchroniser. Every flop has a reset, and no initial value is relied on.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk_logic | in | 1 | inverted reference from s2d |
| div8 | in | 1 | prescaler output, ring / 8 |
| early_rise | in | 1 | sampler A, p1/n1 at the rising reference edge |
| early_fall | in | 1 | sampler B, p1/n1 at the falling reference edge |
| early_cross | in | 1 | sampler C, p2/n2 at the rising reference edge |
| rst_n | in | 1 | reset of the clk_logic and div8 domains, active low |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB |
| prdata[31:0], pready, pslverr | out | | APB |
| band[4:0], fine[9:0] | out | | DCO codes |
| trim_a[5:0], trim_b[5:0], trim_c[5:0] | out | | sampler trims, offset binary (32 is zero) |
| short | out | 1 | sampler inputs shorted for the offset calibration |
| inj_en | out | 1 | injection enabled |
| lengthen[5:0], shorten[5:0] | out | | duty corrector |
| dac_startup | out | 1 | DAC start-up bypass during BIAS_WAIT |
| pd | out | 1 | power down while disabled |
| locked, lost_lock, ref_lost, cal_fail, band_fail | out | 1 | status |
| state[3:0] | out | 4 | sequencer state |

All analog controls come from flops. inj_en and locked are gated by ref_lost, which comes from the div8 domain, so they fall while clk_logic is stopped.

## Sequence

| state | code | what happens | leaves when |
|---|---|---|---|
| RESET | 0 | pd high, codes at their reset values | enable is written: to INJECT in preset mode, else to BIAS_WAIT |
| BIAS_WAIT | 1 | dac_startup high for 64 cycles | 64 cycles |
| OFFSET_CAL | 2 | short high, trims of A, B and C found side by side, band search beside it | the offset calibration ends |
| BAND_SEARCH | 3 | band search alone | band found; stays here with band_fail set if the target lies outside the bands |
| FINE_SEARCH | 4 | fine search | fine found |
| CROSSING | 8 | injection on, loop held 8 cycles, then 16 decisions of sampler C | vote taken |
| INJECT | 5 | loop acquires, centring the ring between both edges; the duty calibration starts | loop converged to half a code (preset mode: lock found) |
| DUTY_CAL | 6 | duty calibration, counting decisions once the loop steps by a code or less; after the band step, waits for lock | calibration done: to BAND_STEP, or to LOCKED on lock when no band step is measured; after the band step, to LOCKED on lock |
| BAND_STEP | 9 | neighbour band with fine preloaded from the searches' estimate; the step in fine codes is read once the loop converges | back to the found band and fine, to DUTY_CAL |
| LOCKED | 7 | loop on early_rise, band tracking, background duty tracking | loss of lock |
| REF_HOLD | 10 | codes held, injection off | ref_lost clears, then to BAND_SEARCH |

A change of N returns to BAND_SEARCH (to RESET in preset mode, which reloads the presets), loss of lock returns to BAND_SEARCH with lost_lock set, and clearing enable returns to RESET from any state. INJECT and DUTY_CAL return to BAND_SEARCH if lock is not found within 2048 cycles. BAND_STEP gives up after 256 cycles and keeps the estimated step. The duty calibration runs in the found band and the band step is measured after it, so that a neighbour band that does not lock costs only the accuracy of the step.

In preset mode (control bit 1) the controller goes from RESET to INJECT on the preset band, fine, trims, duty code and crossing, and from INJECT to LOCKED on lock, with the register gains from the first edge. The trims then follow their registers. A non-zero BAND_STEP register enables band tracking in preset mode with that step in both directions.

## Blocks

| file | block |
|---|---|
| sequencer.sv | state machine, band register, fine preloads, start pulses |
| offset_cal.sv | successive approximation of the three trims over 6 bits, 16 decisions a bit after 2 cycles of settling. A higher trim makes early more likely, so a majority of early clears the bit. A trim that ends at 0 still voting early, or at 63 still voting late, sets cal_fail and keeps the end code. |
| freq_counter.sv | Gray counter on div8 read through a two-flop synchroniser, 64-cycle windows that count 8N at lock |
| band_search.sv | counts at bands 0 and 31 at mid fine, interpolates the band by 1/f linear in band, counts it and its neighbour towards the target and keeps the nearer. band_fail when the target lies outside the two end counts. It also gives u, the relative band step at the target. |
| fine_search.sv | uses the band search's mid-fine count and counts the end of the fine range on the target's side, interpolates, counts three windows at that code and corrects along the same slope |
| crossing_detect.sv | vote of sampler C, then C's decision at every edge signs early_rise and early_fall (C reads 1 at the rising crossing of p1 − n1) |
| loop_filter.sv | integral path at 2^−ki_shift codes a decision and proportional path at 2^−kp_shift codes, clamped at the rails. Acquisition starts at 8 codes and halves at each change of sign. Until the duty code is found the falling edge's decision counts too, and disagreeing decisions cancel. |
| duty_cal.sv | successive approximation of the 7-bit duty code, 16 decisions a bit counted only where the two edges' decisions disagree and the loop steps by a code or less, then ±1 code per 256 cycles when three quarters of them agree, a step back waiting 32 such periods. Each code step brings the loop's step back to one code. |
| lock_detect.sv | lock from the count windows and early's activity, loss from the count error summed since lock or from band and fine both at an end |
| band_track.sv | band step towards the middle when fine leaves 102 to 921, with fine preloaded by the measured step |
| ref_watch.sv | in the div8 domain, ref_lost when no edge of the reference divided by four comes within N/2 + 6 div8 cycles |
| regs.sv | APB registers |
| divider.sv | sequential divider rounding to nearest, shared within each search |
| bus_sync.sv, sync2.sv, reset_sync.sv | clock-domain crossings and reset synchronisers |

The duty code maps to the corrector as lengthen = code − 64 above 64 and shorten = 64 − code below it (63 at code 0), so 64 is no correction.

Lock is found when a window reads 8N after one that was off by at most one count, or two windows in a row are off by one count either way, and the last 32 decisions hold no run of 16 equal ones (a cycle in which the two edges' decisions disagree counts as a change). At lock div8 keeps a fixed phase to clk_logic, so a div8 edge near the sampling edge can make one window read a count either way and a later one read it back. While locked, lock is lost when the count error summed since lock exceeds one, which catches a slip of 0.9% at N = 12 that reads 0 or 1 in every window.

## Registers

Every register is 32 bits. Reserved bits read 0, and a write to STATUS, COUNT or an unmapped address, or a read of an unmapped address, answers with pslverr. Codes read back live from the controller. The code registers also hold the preset or override value that a write sets.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | rw | 0 | enable |
| | | 1 | rw | 0 | preset mode |
| | | 7:4 | rw | 12 | N (8, 10 or 12) |
| | | 11:8 | rw | 3 | ki_shift, integral step 2^−ki_shift codes |
| | | 15:12 | rw | 15 | kp_shift, proportional step 2^−kp_shift codes (0 above 8) |
| | | 16 | rw | 0 | trim override: trims from TRIM_A, TRIM_B, TRIM_C, no offset calibration |
| | | 17 | rw | 0 | duty override: code from DCC, no duty calibration |
| | | 18 | rw | 0 | band override: band from BAND, no band search, band step or band tracking |
| | | 19 | rw | 0 | fine override: fine from FINE, no fine search, loop held |
| | | 20 | rw | 0 | preset crossing, 1 for the falling crossing of p1 − n1 |
| 0x04 | DCC | 6:0 | rw | 64 | duty code |
| 0x08 | BAND | 4:0 | rw | 16 | band |
| 0x0c | FINE | 9:0 | rw | 512 | fine |
| 0x10 | TRIM_A | 5:0 | rw | 32 | trim of sampler A |
| 0x14 | TRIM_B | 5:0 | rw | 32 | trim of sampler B |
| 0x18 | STATUS | 0 | r | 0 | locked (0 while ref_lost) |
| | | 1 | r | 0 | lost_lock, held until enable is cleared |
| | | 2 | r | 0 | ref_lost, from the div8 domain |
| | | 3 | r | 0 | cal_fail |
| | | 4 | r | 0 | band_fail |
| | | 8:5 | r | 0 | state |
| | | 9 | r | 0 | last early_fall |
| | | 10 | r | 0 | falling crossing |
| | | 11 | r | 0 | band step measured or preset |
| | | 12 | r | 0 | decisions live |
| 0x1c | COUNT | 9:0 | r | 0 | count of the last window |
| 0x20 | TRIM_C | 5:0 | rw | 32 | trim of sampler C |
| 0x24 | BAND_STEP | 9:0 | rw | 0 | step to the faster band in fine codes; a write sets both directions |
| | | 25:16 | r | 0 | step to the slower band in fine codes |

Writes reach clk_logic through a handshake that moves the whole configuration at once. Codes and status reach pclk the same way, except ref_lost, which comes straight from the div8 domain through two flops, so STATUS reads while the reference is stopped.

## Timing

The model (model/README.md, typical set, target midway between two bands, N = 12, seed 1) gives this sequence from the release of reset:

| phase | time |
|---|---|
| reset synchroniser, enable write and its handshake | 0.19 us |
| BIAS_WAIT | 1.28 us |
| offset calibration (2.56 us) beside the band search | 5.96 us |
| fine search | 5.96 us |
| CROSSING | 0.52 us |
| INJECT | 0.56 us |
| DUTY_CAL (the calibration started in INJECT) | 2.42 us |
| BAND_STEP | 0.62 us |
| back home until lock | 0.02 us |
| total | 17.5 us |

Over 150 starts (N = 8, 10 and 12, the band table scaled from 0.95 to 1.05 in 25 steps, two seeds), the longest took 18.6 us and the largest fine-search residual was 0.66% (model, typical set). The logic bench (benches/logic.py) prints the lock time of each of its start cases.

Setup constraints that the flow must carry: the Gray count needs a maximum skew below one div8 period into its synchroniser, early_rise and early_cross are sampled on the rising edge of clk_logic a half period after they change, and early_fall is taken on the falling edge of clk_logic because sampler B decides on the rising one.
