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
| FINE_SEARCH | 4 | fine search, with injection on for its two phase windows | fine found |
| CROSSING | 8 | injection on, loop held 8 cycles, then 8 decisions of sampler C | vote taken |
| INJECT | 5 | loop acquires from 2-code steps, centring the ring between both edges; the duty calibration starts | loop converged to half a code: to BAND_STEP when a neighbour band was counted, else to DUTY_CAL (preset mode: to LOCKED on lock) |
| DUTY_CAL | 6 | duty calibration goes on, counting decisions once the loop steps by a code or less | calibration done and lock found |
| BAND_STEP | 9 | neighbour band with fine preloaded from the searches' estimate; the step in fine codes is read once the loop converges; the duty calibration pauses | back to the found band and fine, to DUTY_CAL |
| LOCKED | 7 | loop on early_rise, band tracking, background duty tracking | loss of lock |
| REF_HOLD | 10 | codes held, injection off | ref_lost clears, then to BAND_SEARCH |

A change of N returns to BAND_SEARCH (to RESET in preset mode, which reloads the presets), loss of lock returns to BAND_SEARCH with lost_lock set, and clearing enable returns to RESET from any state. INJECT and DUTY_CAL return to BAND_SEARCH if lock is not found within 2048 cycles. BAND_STEP gives up after 256 cycles and keeps the estimated step. The band step is measured as soon as the loop has converged in the found band, and the duty calibration pauses through it, so the count windows that judge lock are clean again by the time the duty code is found. A neighbour band that does not lock costs only the accuracy of the step.

In preset mode (control bit 1) the controller goes from RESET to INJECT on the preset band, fine, trims, duty code and crossing, and from INJECT to LOCKED on lock, with the register gains from the first edge. The trims then follow their registers. A non-zero BAND_STEP register enables band tracking in preset mode with that step in both directions.

## Blocks

| file | block |
|---|---|
| sequencer.sv | state machine, band register, fine preloads, start pulses |
| offset_cal.sv | successive approximation of the three trims over 6 bits, 16 decisions a bit after 2 cycles of settling. A higher trim makes early more likely, so a majority of early clears the bit. A trim that ends at 0 still voting early, or at 63 still voting late, sets cal_fail and keeps the end code. |
| freq_counter.sv | Gray counter on div8 read through a two-flop synchroniser, 64-cycle windows that count 8N at lock, or 32-cycle windows for the end bands of the band search |
| band_search.sv | counts at bands 0 and 31 at mid fine over 32-cycle windows (doubled), interpolates the band by 1/f linear in band, counts it and its neighbour towards the target and keeps the nearer. band_fail when the target lies more than 1/16 beyond an end count, or when the end counts lie within two counts of each other. A target just beyond an end count takes that end band, whose fine range still reaches it. It also gives u, the relative band step at the target. |
| fine_search.sv | uses the band search's mid-fine count and counts the end of the fine range on the target's side, then interpolates a centre code and divides a spread of two counts into codes. With injection on, it reads the ring's phase rotation for 32 cycles at the centre plus the spread and for 32 at the centre minus it, and sets fine where the two rates balance (below) |
| crossing_detect.sv | vote of sampler C, then C's decision at every edge signs early_rise and early_fall (C reads 1 at the rising crossing of p1 − n1) |
| loop_filter.sv | integral path at 2^−ki_shift codes a decision and proportional path at 2^−kp_shift codes, clamped at the rails. Acquisition starts at 8 codes after the band-step preload and at 2 codes after the crossing vote, and halves at each change of sign. Until the duty code is found the falling edge's decision counts too, and disagreeing decisions cancel. |
| duty_cal.sv | search of the 7-bit duty code from 64 in steps of at most 8 codes, halved at each change of direction and ended by a change at a step of 1, with 4 decisions a step of 4 or more and 8 below, counted only where the two edges' decisions disagree and the loop steps by a code or less (a decision with none within 32 cycles moves nothing and halves the step), then ±1 code per 256 cycles when three quarters of them agree, a step back waiting 32 such periods. Each code step brings the loop's step back to one code. |
| lock_detect.sv | lock from the count windows and early's activity, loss from the count error summed since lock or from band and fine both at an end |
| band_track.sv | band step towards the middle when fine leaves 102 to 921, with fine preloaded by the measured step |
| ref_watch.sv | in the div8 domain, ref_lost when no edge of the reference divided by four comes within N/2 + 6 div8 cycles, or 20 while the offset calibration and the band search run |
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

## Fine search by phase rotation

A count window reads the ring to one count, which is 1.0% of 8N at N = 12 and 1.6% at N = 8, while half the injection lock range is 0.15 to 0.28% at the fitted corners. The count-based part of the fine search therefore only brings fine within about a count of the target. The last step reads sampler A with injection on. Outside the lock range the sampled phase turns by N times the relative frequency error each reference cycle, and A flips at every half turn. The rate is the number of flips over the cycles between the first and the last flip of a 32-cycle window, so its resolution is set by the window and not by the count.

The rates are read at the centre code plus and minus a spread of two counts (a quarter of a ring cycle a reference cycle at every N). With rates r+ and r− and spreads d+ and d− in codes, the error at the centre is (d− r+ − d+ r−) / (r+ + r−) codes, whatever the DCO gain. The injection's own frequency shift (inj_en toggles the injector's load) is inside both rates, and the pull of the injection, an odd function of the error, cancels to first order. If one side does not turn at all (a lock range wider than the spread's distance from the target), the other side's rate is compared with the quarter cycle that the spread stands for. Two counts keep both sides outside the lock range for a centre within a count of the target and keep the faster side under half a turn a cycle, where the flip count would alias.

## Windows

| step | window | reason |
|---|---|---|
| bias wait | 64 cycles | bias and DAC start-up within 1 µs at every corner |
| offset calibration | 2 + 16 cycles a bit, 6 bits and an end check (126 cycles) | runs beside the band search and ends before it, so it costs nothing |
| band search, end bands | 32 cycles each | bands 0 and 31 lie far from any target, and the interpolation only needs to land within one band, which the candidate check then settles |
| band search, candidate and neighbour | 64 cycles each | the nearer band is chosen to one count, and the kept count is the fine search's middle count |
| fine search, end of range | 64 cycles | sets the slope that places the centre within about a count |
| fine search, phase windows | 4 cycles of settling and 32 of rotation, twice | the rate resolves to one cycle in 32, about 0.07% at N = 12 and 0.1% at N = 8 for a spread of two counts, within half the lock range |
| crossing vote | 8 cycles held, 8 decisions | injection holds the ring from the phase windows on, and C reads the crossing 60° or more from its own |
| loop acquisition | from 2-code steps | the fine search leaves the ring within the lock range |
| duty search | 4 decisions a step of 4 or more, 8 below, at most 32 cycles each | a step of 8 codes (about 80 ps) keeps the ring locked between the two edges, where a 32-code trial made it slip |
| lock | two 64-cycle windows | the architecture's lock rule, unchanged |

## Timing

The model (model/README.md, typical set, target midway between two bands, N = 12, seed 1) gives this sequence from the release of reset:

| phase | time |
|---|---|
| reset synchroniser, enable write and its handshake | 0.19 us |
| BIAS_WAIT | 1.28 us |
| offset calibration (2.56 us) beside the band search | 4.68 us |
| fine search | 3.46 us |
| CROSSING | 0.36 us |
| INJECT (the duty calibration started here) | 0.30 us |
| BAND_STEP | 0.60 us |
| DUTY_CAL until lock | 2.24 us |
| total | 13.1 us |

Over 150 starts (N = 8, 10 and 12, the band table scaled from 0.95 to 1.05 in 25 steps, two seeds), the longest took 15.1 us (model, typical set). The largest fine-search residual was 1.04%. With the typical set's lock range of 7.8 MHz (1.95% at N = 8) one side of the phase windows sits inside the lock range for some placements, and 6 of the 150 starts leave a residual above half the lock range (1.03 to 1.04% against 0.98% at N = 8), though still within it. The logic bench (benches/logic.py) prints the lock time of each of its start cases.

Setup constraints that the flow must carry: the Gray count needs a maximum skew below one div8 period into its synchroniser, early_rise and early_cross are sampled on the rising edge of clk_logic a half period after they change, and early_fall is taken on the falling edge of clk_logic because sampler B decides on the rising one.
