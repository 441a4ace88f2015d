Design review
=============

The architecture was reviewed before any circuit was designed, by reviewers who had only the requirements and the
architecture. Each finding below is a concrete failing case. The fix is the one taken into the design, and the last
column names the run that covers it. "Not yet run" means that the covering run does not exist yet, and the item is
listed in signoff/pending.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - high
     - Cold start. The band search leaves up to half a band step plus one count of error (about 3.8% at N = 12), and a
       bang-bang loop with injection off cannot tell the sign of a frequency error, so pull-in takes hundreds of
       microseconds against the 20 us lock-time limit.
     - A count-based fine search after the band search brings the residual inside half the injection lock range,
       and injection is turned on before the bang-bang loop closes.
     - logic bench (model, typical set): cold starts at N = 8, 10 and 12 with the target between bands and at band
       centres lock in 17.4 to 18.0 us, fine residual at most 0.16%. The model bench runs the same starts on the
       model fitted at each corner (lock_time row).
   * - R2
     - high
     - Tuning range. A DAC adding 8% of current moves the frequency only 4 to 6%, short of a band step, and at the slow
       corner a constant-gm bias pushes the header into triode and the fine range collapses.
     - Fine legs add 20% of current with 10 bits, the bias mixes rsil and rppd for a flat current, and the header keeps
       0.1 V of saturation margin at the slow corner.
     - dco bench, every corner (schematic, the DCO fed by the bias cell): smallest fine range 16.0, 14.4 and 17.6% at
       typical, slow and fast, largest band step 7.3, 8.1 and 6.5%, header margin 0.19, 0.11 and 0.23 V, kdco 89, 81
       and 97 kHz a code.
   * - R3
     - high
     - Band coverage. Binary units of 5% and off units that still load their node with about 16% of their value give a
       bank of 2.0 to 2.3:1, and an extracted ring runs well below its bare schematic.
     - Unit about 10% of the node load, off units held by a weak pull-up so they load the node by under 10%, and wire
       loads estimated in the schematic.
     - dco bench, every corner (schematic): f_min to f_max 250 to 935, 188 to 744 and 369 to 1288 MHz at typical,
       slow and fast, least overlap 53, 44 and 61%, bank ratio 3.19, 3.41 and 2.93. The extracted core is not drawn
       yet.
   * - R4
     - high
     - Reference duty error at the slow corner. With a static DCC code, 200 ps of duty error gives a spur of -28 to
       -18 dBc.
     - Sampler B on the falling edge and a duty calibration of the DCC code.
     - logic bench cases duty_plus and duty_minus (a 1% reference duty error each way): the duty code ends within
       one code of the error (model). The loop bench still sets the DCC code from a front-end run at its corner.
   * - R5
     - high
     - The reference stops while locked and the controller, clocked by it, freezes with locked = 1.
     - ref_watch in the div8 domain, status synchronised into pclk.
     - logic bench case ref_stop: the reference stops for 2 us while locked, ref_lost rises and the loop locks again
       16.4 us after it returns (model); unit bench tb_ref_watch from 28.5 to 102 MHz of div8.
   * - R6
     - high
     - The die warms after lock, fine reaches its rail and the loop loses lock with a full band search.
     - Band steps in LOCKED with a fine preload, loss of lock only with band and fine at their ends, clamped
       integrator, and a flat bias current.
     - logic bench case drift: a 10% drift after lock gives exactly one band step and keeps lock, with a largest
       phase excursion of 11 ps (model). The clamp is covered by the RTL unit bench of loop_filter.
   * - R7
     - medium
     - The sampler clock and the injection clock differ in load and delay, and an NMOS input pair samples a 0.45 V
       crossing in weak inversion.
     - The sampler is clocked by the injection net at the injector, injection is disabled by a static switch so inj
       always toggles, and the sense amplifier has a PMOS input pair.
     - loop bench: the sampler clock pins lie within 2.4 ps of the injector's crossing at every corner, and the loop holds the ring crossing 11 to 31 ps after the injection crossing (schematic). The sampler's own sampling delay (sampler bench: 15 to 21 ps typical, 29 to 39 ps slow, 0 to 3 ps fast) adds to this, and the reference spur at the slow corner is not met yet.
   * - R8
     - medium
     - Bias and DAC current noise reach the ring through the header and dominate the jitter at the slow corner.
     - RC low-pass below 100 kHz on the DAC mirror gate with a start-up bypass, and the bias and DAC noise as a line of
       the noise budget.
     - The filter is in dco_dac, and model/noise.py carries the bias and DAC current as a line of the budget at the
       slow corner (model bench, jitter row).
   * - R9
     - medium
     - The loop run is too short to show a held lock, and its CPU time was underestimated.
     - The run starts in INJECT from codes found at its corner with a 150 ps phase error, the lock detector needs two
       windows, and the CPU time is measured at typical first.
     - loop bench: the lock flag rises at 2.80 us and holds 24 reference cycles at every corner; the run takes 42.6, 36.4 and 50.2 CPU minutes at typical, slow and fast, so the two-run form is listed as not built (schematic).

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - case
     - severity
     - failing case
     - fix
     - covering test or run
   * - S1
     - high
     - Injection is turned on after a search made with it off. Disconnecting the CSI middle nodes takes about a
       quarter of stage 1's load away, so a search at 600 MHz leaves the ring 4 to 8% off once injection
       reconnects them, far outside the lock range of about 1.3%.
     - With inj_en = 0 each middle node stays on one ring node through a static hold switch, so both states load
       the ring alike and inj keeps toggling the gates. The loop bench searches its codes with inj_en = 1.
     - dco bench, inj_shift_pct at typical, slow and fast: 0.014, 0.21 and 0.044% (schematic). The model's two frequency tables come with the model.
   * - S2
     - high
     - Injection holds the ring at both crossings of p1 and n1, and the detector's sign is reversed at the falling
       one, so about half of all starts walk fine the wrong way and DUTY_CAL drives the DCC code the wrong way.
     - A second ring phase sampled at the reference edge picks the crossing before the loop closes, and both early
       signals are inverted at the falling one.
     - Sampler C on p2/n2 and crossing_detect (F4 below): logic bench case falling_start locks with the right sign
       (model).
   * - S3
     - medium
     - Band tracking in LOCKED with a window of the middle half of fine, while a band step moves fine by up to 67% of
       its range: the preload lands outside the window and the band steps back and forth.
     - The trigger window must be wider than the largest band step (the middle 80% of fine), and the logic bench
       must show one band step for one drift.
     - logic bench case drift: one band step for one drift (model).
   * - S4
     - medium
     - A band step in LOCKED preloads fine from a step measured by 64-cycle counts, which can be one count (1%) wrong,
       so the ring settles about 200 ps off before each injection until the loop walks 100 codes.
     - Measure the band step in fine codes with injection on in two adjacent bands before LOCKED, and bound the phase
       excursion in the drift case.
     - The band step is measured in fine codes in both directions before LOCKED. logic bench case drift: largest
       phase excursion 11 ps after the band step (model).
   * - S5
     - high
     - Loss of lock is missed when the ring slips continuously by less than one count a window (0.9% at N = 12 reads
       0 or 1 in every window), and the detector's decisions largely cancel.
     - While locked, the count error is summed over windows without reset, and lock is lost once the sum exceeds one
       count.
     - RTL unit bench tb_slip (0.9% slip at N = 12, both signs, six start phases): lock is lost within four windows.
   * - S6
     - medium
     - clk_logic rises on the falling reference edge, when sampler B decides, so early_fall changes at the edge that
       captures it and duty_cal can take a corrupt value.
     - early_fall is captured on the falling edge of clk_logic and passed on one edge later.
     - RTL unit bench tb_ilpll_ctrl (a pulse of early_fall present only around the falling edge is captured). The
       separate input constraints for the two samplers come with the flow, not yet run.
