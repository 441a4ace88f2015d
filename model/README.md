# Real-number model of the loop

The model closes the loop around the real ilpll_ctrl (rtl/) in Verilator. The analog blocks are replaced by real-number SystemVerilog models that read their parameters from a text file at run time, so one build serves every corner. model/fit.py writes that file at each corner from its fits. tests/cases/model_typical.txt holds a default set for the typical corner, formed from the first loop's schematic figures.

## Blocks

| file | block | model |
|---|---|---|
| frontend_model.sv | reference, dcc, s2d | The reference at ref_hz with a duty error. The duty corrector moves the falling edge by (lengthen − shorten) × dcc_step_ps. inj follows the corrected reference, and clk_logic is its inverse, clk_logic_delay_ps later. A hold input stops the reference low. |
| dco_model.sv | DCO with CSI | The ring phase θ in cycles, with p1 − n1 rising at whole cycles. Between events θ advances by f dt, and f relaxes towards the code's frequency with time constant tune_tau_ns. Each injection edge subtracts the realignment of that edge (below). White frequency noise is added at every injection edge. A change of the kick input moves θ by kick_ui at once, which the benches use to start at the falling crossing or to force a half-cycle slip. |
| ssbbpd_model.sv | sampler (A, B, C) | Decides on the phase sampled sampler_skew_ps after each injection edge. Its input in picoseconds is (T / 2π) sin(2π(θ + lead)), which near a crossing is the time since that crossing, plus its offset, plus (trim − 32) × trim_step_ps, plus Gaussian noise. Inside ±aperture_ps / 2 the decision is random. With short = 1 the ring term is zero. Sampler C has lead = cross_lead_ui. |
| prescaler_model.sv | prescaler | div8 is bit 2 of a count of ring cycles, prescaler_delay_ps after the ring edge. |
| harness.sv | closed loop and scenarios | Instantiates the blocks, ilpll_ctrl, an APB master on a 97 MHz pclk, invariant assertions and the scenarios. |

The frequency of the ring at band b and fine code k is

    f = s · (low[b] + (high[b] − low[b]) · shape(k)) · (1 + temp_coeff · ΔT) · (1 + offset) · (1 + inj_off_shift if inj_en = 0)

where shape is the piecewise-linear curve through (fine_codes, fine_shape), s is the harness's band_scale and ΔT its temperature offset.

At an injection edge the error e is the distance in cycles from θ to the nearer crossing of p1 − n1, rising or falling, so e lies within ±0.25. The edge corrects θ by

    c(e) = β e                                   for |e| ≤ e_k
    c(e) = sign(e) · c_max · (0.25 − |e|) / (0.25 − e_k)   beyond

with β = beta_rise or beta_fall, c_max = lock_range_hz / (2 ref_hz) and e_k = c_max / β. The largest correction, c_max cycles at each of two edges a reference period, sets the one-sided lock range at lock_range_hz whatever the ring frequency.

## Parameter file

Every line is `name = value`, or `name = [v, v, ...]` for a table, which may continue over several lines until its closing bracket. `#` starts a comment and blank lines are ignored. Every name below must be given exactly once. An unknown name, a value that is not a number, a missing name, a band table without 32 entries, or fine_codes that do not rise from 0 to 1023 stop the model with a message that names the file and line.

| name | unit | meaning | typical |
|---|---|---|---|
| ref_hz | Hz | reference frequency | 50e6 |
| band_low_hz | Hz, 32 values | ring frequency at fine 0 for bands 0 to 31, injection enabled | 652e6 to 265e6 |
| band_high_hz | Hz, 32 values | ring frequency at fine 1023 | 737e6 to 299e6 |
| fine_codes | codes, rising from 0 to 1023 | fine codes of the shape points | [0, 1023] |
| fine_shape | fraction | position between band_low_hz and band_high_hz at those codes | [0, 1] |
| inj_off_shift | fraction | frequency change when inj_en = 0 | 0.00014 |
| beta_rise, beta_fall | | realignment factor of the rising and falling injection edge, 0 to 1 | 0.5 |
| lock_range_hz | Hz | one-sided injection lock range, below β ref_hz / 2 | 7.8e6 |
| temp_coeff | 1/K | frequency change per kelvin of the harness's temperature offset | −0.004 |
| ring_jitter_ps | ps rms | timing jitter that the free-running ring gathers over 10 ns | 0.3 |
| offset_a_ps, offset_b_ps, offset_c_ps | ps | input offset of samplers A, B and C before trim, in ring timing | 8, −12, 5 |
| trim_step_ps | ps | offset change per trim code, a higher code making early more likely | 0.5 |
| aperture_ps | ps | window of random decisions | 0.5 |
| sampler_noise_ps | ps rms | sampler input noise | 0.5 |
| sampler_skew_ps | ps | sampling instant after the injection instant | 4 |
| sampler_delay_ps | ps | clock to early output | 100 |
| cross_lead_ui | cycles | lead of p2 − n2 over p1 − n1 (p2 is p1 inverted one stage later) | 0.3333 |
| prescaler_delay_ps | ps | ring edge to div8 edge | 150 |
| dcc_step_ps | ps | falling-edge shift per duty-corrector code | 6 |
| tune_tau_ns | ns | settling of the frequency after a code change | 20 |
| clk_logic_delay_ps | ps | inj edge to clk_logic edge | 50 |

The searches wait 6 cycles after each code change, of which the count synchroniser takes 2. For the largest code change of a search (about 70 counts a window) the settling then costs about 0.02 count with tune_tau_ns = 20 and 0.3 count with 40, so a DCO that settles more slowly needs a longer wait in rtl/band_search.sv and rtl/fine_search.sv.

In the typical set the band tables follow 1/f linear in band between 652 MHz (band 0) and 265 MHz (band 31) at fine 0, with fine adding 13% in every band, which gives band steps of 2 to 4.7% and about 76 kHz a code at 600 MHz. The lock range of 7.8 MHz is 1.3% at 600 MHz.

## Running it

`make model` builds build/model/harness. A run is

    build/model/harness +params=FILE +scenario=NAME [+n=8|10|12] [+seed=S] [placement] [+verbose] [+limit_us=U]

The target N · ref_hz is placed in the band table by one of:

| plusarg | placement |
|---|---|
| +band_scale=X | every band frequency multiplied by X |
| +place=between | target midway (geometrically) between the mid-fine frequencies of two neighbouring bands |
| +place=centre | target at mid fine of the nearest band |
| +place_fine=K | target at fine code K of the band nearest at mid fine |

Without one the table is used as it stands. The run prints `name = value` figures, one `ok` or `FAIL` line a check, and ends with `RESULT checks=C failures=F`. An unusable parameter file or plusarg stops it with a non-zero exit. +verbose prints every state change, and +limit_us (default 500) bounds the simulated time.

The cold_start scenario serves the lock-time measurement: it releases reset, writes enable with the register default gains and prints

| figure | meaning |
|---|---|
| lock_time_us | from the release of reset to LOCKED |
| fine_residual_pct | frequency error of the free-running ring at the end of the fine search |
| half_lock_range_pct | lock_range_hz / (2 N ref_hz), the bound on that residual |
| largest_rise_error_ps, largest_fall_error_ps | largest distance of the ring from the rising and falling injection edges over 10 us of lock |
| rise_error_rms_ps, fall_error_rms_ps | rms of the same |

## Scenarios

benches/logic.py (the logic bench, `signoff sim signoff/ilpll.toml logic`) runs 16 cases of these scenarios with the typical set and the Icarus reset test tests/logic/tb_reset.sv, and prints failures (failed checks and cases that did not finish), cases (cases run to the end) and reset_unknowns (output bits unknown after reset), with the lock time of each start case. Its logs go to the run folder.

| scenario | what it does | checks |
|---|---|---|
| cold_start | reset, enable, lock | LOCKED within 20 us, fine residual within half the lock range, count 8N within one count, offsets trimmed within 1.5 steps, duty code within 1.5 codes, no failure flag, lock held 10 us with the ring within 10 ps of the rising edge and one duty code more of the falling one |
| cal_fail | offset_a beyond the trim range by 18 ps | cal_fail raised and read in status, trim_a at its end code, loop still locks |
| band_fail | band table halved, target above every band | band_fail raised and read in status, band at the fast end, no injection, no lock |
| ref_stop | reference held low for 2 us while locked | ref_lost within 0.5 us, injection off and locked clear, status read with the reference stopped, codes held, ref_lost clears, lost_lock set, relock within 20 us |
| drift | the die cools until the ring runs 10% fast over 250 us after lock, from fine near 600 | one band step to the slower band, lock kept, fine back inside its window, phase within 30 ps |
| falling_start | ring moved just past its falling crossing at the first injection edge, 1% duty error | crossing read as falling, lock, duty code right, then a half-cycle slip is followed by the sign |
| duty_plus, duty_minus | ±1% reference duty error | duty code within 1.5 codes of the error, lock held, then a 3-code change tracked in the background |
| slip | injection lost and the ring 0.9% fast while locked | lock dropped within 5 windows, search restarted |
| n_change | N = 12 to 10 while locked | lock left at once, relock within 20 us at a count of 80 within one count, lost_lock not set |
| overrides | band and trims from their registers | lock within 20 us on them, no band step measured, calibration and hold checks as cold_start |
| registers | APB map | reset values, bus errors, overrides at the pins, readback of live codes and status, band steps, preset mode from the found codes |

Invariants are asserted at every clk_logic edge in every scenario: locked implies injection, the inputs are never shorted with injection on, and nothing injects while powered down. ref_lost must have dropped injection and locked, and the band moves by one step at a time while watched.
