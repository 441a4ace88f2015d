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
     - A count-based fine search after the band search, ending on the rotation of sampler A's phase with injection
       on at two codes either side of the count estimate, so the residual (0.07 to 0.1% at best resolution)
       includes the shift that enabling injection causes. Injection is on before the bang-bang loop closes.
     - logic bench (model, typical set): cold starts at N = 8, 10 and 12 with the target between bands and at band
       centres lock in 12.9 to 13.3 us. model bench on the model fitted at each corner: worst lock time 13.01,
       13.35 and 12.75 us at typical, slow and fast, fine residual at most 0.06% (signoff sim model).
   * - R2
     - high
     - Tuning range. A DAC adding 8% of current moves the frequency only 4 to 6%, short of a band step, and at
       the slow
       corner a constant-gm bias pushes the header into triode and the fine range collapses.
     - Fine legs add 20% of current with 10 bits, the bias mixes rsil and rppd for a flat current, and the
       header keeps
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
     - ref_watch in the div8 domain, status synchronised into pclk. It allows 20 div8 cycles a divided reference
       period while the offset calibration and band search run, since band 0 drives div8 to about 150 MHz at the
       fast corner and tripped the N = 8 limit, and N/2 + 6 after.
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
     - loop bench at typical (two-run form, schematic): the sampler clock pins lie 1.96 ps (A) and −1.01 ps (B)
       from the injector's crossing, and the sampler's own instant is matched to the injector's by its track and hold
       (F3 below).
   * - R8
     - medium
     - Bias and DAC current noise reach the ring through the header and dominate the jitter at the slow corner.
     - RC low-pass below 100 kHz on the DAC mirror gate with a start-up bypass, and the bias and DAC noise as a
       line of
       the noise budget.
     - The filter is in dco_dac, and model/noise.py carries the bias and DAC current as a line of the budget at the
       slow corner (model bench, jitter row).
   * - R9
     - medium
     - The loop run is too short to show a held lock, and its CPU time was underestimated.
     - The run starts in INJECT from codes found at its corner with a 150 ps phase error, the lock detector needs two
       windows, and the CPU time is measured at typical first.
     - The first full transistor loop held lock for 24 reference cycles at every corner in 36 to 50 CPU minutes, so
       the two-run form replaced it (F5 below).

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
     - dco bench, inj_shift_pct at typical, slow and fast: 0.014, 0.21 and 0.044% (schematic). The model's two
       frequency tables come with the model.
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

Findings on the first closed loop
---------------------------------

The first transistor loop was reviewed from its netlists, benches, waveforms and CI, and its fixes were reviewed
again (V1 to V5, folded into the rows below). Figures are from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - F1
     - high
     - The DAC's mirror gate, kicked through the header's drain overlap whenever vring moved, relaxed with a time
       constant near 12.6 us and sat 0.6 mV off iref, so the free-running ring drifted by 0.15 to 0.3% a
       microsecond and the loop needed ki_shift 1.
     - Moderate-inversion header with unit legs steered to vring or a dump switch (no leg leaves saturation), a gate
       filter that settles within 1 us, a start-up bypass that conducts at the gate's level, and a quieter bias
       (four devices in parallel for each one before). The wrapper writes the register default gains.
     - dco bench: gate_settle_us 0.78, 0.86 and 0.68 us and ring_drift_pct 0.009, 0.005 and 0.027% over the first
       microsecond at typical, slow and fast. The loop runs at the register default gains (ki_shift 3) and locks
       at typical and fast (CI signoff run, loop bench, two-run form) and at slow (signoff sim loop). The 0.4%
       fall that the loop bench's transistor ring showed after injection started is the mirror gate relaxing
       from the kick it takes when the bench starts the ring from its static operating point, 17 ns before the
       first injection, with a time constant of 0.10 us (bypass closed) to 0.4 us (open). Started at its running
       vring level, the ring changes by -0.021, -0.054 and 0.017% at typical, slow and fast, against 0.339, 0.113
       and 0.462% from the static start (benches/drift.py, schematic). The loop and agreement benches still start
       from the static point (signoff/pending, ring_drift).
   * - F2
     - high
     - Binary legs of different finger widths carried different current per micron, so the major carries stepped
       -1.9 LSB and eleven steps went backwards, and a 1 um² unit would give sigma = 2.2 LSB at 511 to 512.
     - Every leg is built from one unit device, with thermometer-coded MSBs of large units.
     - dco bench: dnl_max_lsb 0.0003, 0.0011 and 0.0002 LSB over all 1024 codes at typical, slow and fast,
       monotonic. dac bench, 10 mismatch samples at typical: monotonic on every sample, smallest step 0.45 LSB,
       worst DNL 0.66 LSB (signoff run). The loop's phase wander over microseconds waits for make loop-full on
       the merged cells (signoff/pending, loop_phase_dither).
   * - F3
     - high
     - The sense amplifier decided 15 to 39 ps after its clock, so the loop held the ring crossing 11 to 31 ps after
       the injection crossing and the spur at slow was -22.7 dBc, while the sampler row cancelled that delay by
       construction.
     - The sampler is a track and hold on the injection clock net, whose NMOS switches open on one inverter of the
       clock and whose sense amplifier resolves later. The hold's lag moves the instant earlier as the inverter's
       delay moves it later, so the instant tracks over corners. Its rows measure the flip from the injector's
       crossing of the same edge (V1, V2).
     - sampler bench, 10 mismatch samples at each corner (CI signoff run): worst offset_trimmed_ps 5.66 ps
       (slow), 30 runs from 0.21 to 5.66 ps. loop bench (CI signoff run): the ring crossing sits 13.6 ps (typical) and 10.4 ps (fast)
       before the injection crossing, and the spur is −38.8 and −43.4 dBc at clk_out. At slow, signoff sim of
       the loop bench gives −11.1 ps and −33.7 dBc at clk_out (40 transistor cycles). After the sampler bench's
       trial stops were mended, all 10 samples at ss, 1.14 V, −40 °C ran, worst 5.33 ps, and the worst over 10
       samples is 6.33, 5.67 and 3.05 ps at typical, slow and fast (signoff sim sampler).
   * - F4
     - high
     - Injection holds the ring at both crossings of p1 - n1, and the detector's sign is reversed at the falling one,
       so about half of all starts drive fine the wrong way.
     - Sampler C on p2/n2, clocked by inj. crossing_detect reads it after injection has held the ring with the
       integrator frozen for 8 reference cycles, by a vote over 8 decisions (16 in the first cut), and from then on C's decision signs both
       early signals at every edge (V3).
     - logic bench case falling_start: locks with the right sign (model). The transistor run from
       the falling crossing (make loop-falling) has not run with the loop bench's anchor run (signoff/pending,
       falling_start_transistor).
   * - F5
     - medium
     - The transistor loop took 36 to 50 CPU minutes a corner and CI took 66 minutes.
     - The two-run form at every corner: a settling run with a behavioural ring and prescaler fitted at the corner
       around the transistor front end, bias and samplers, then a short transistor run from the lock it reached, with
       the fine code refined on the transistor DCO (V4). The full transistor loop is make loop-full at typical.
     - The two-run form locks at typical and fast (CI signoff run) but takes 45 to 50 CPU minutes a corner, and
       a clean-clone CI run took 82.2 minutes and 387.1 CPU minutes on 8 cores, and with the agreement bench and the
       jitter fault added, 86.7 minutes and 463.8 CPU minutes (signoff/pending, ci_time). With
       shorter DCC-search and plan runs the bench took 45.9 and 49.5 CPU minutes at typical and slow with the same
       figures (signoff sim loop). The settling run's fine-code walk from the anchored code to the held one and
       the transistor runs' 50 steps a ring period bound it; three attempts are recorded in doc/failures.rst.
   * - F6
     - high
     - Benches fed blocks from stand-ins the chip does not have: an ideal 20 uA into the DCO, ideal clocks into the
       sampler, a fixed 0.8 V sine for its volts-to-picoseconds conversion, and a DCC code found into 150 fF.
     - The DCO benches run from the bias cell, the sampler is clocked by s2d with the injector and the other samplers
       as its load and converts from a short DCO run at its own corner, the DCC code is found with the injector and
       samplers as the load, and the loop prints the injection clock's high-time error.
     - dco, sampler, frontend and loop benches as changed, at every corner. The loop prints the injection
       clock's high-time error: −2.34 ps at typical and −5.59 ps at fast (CI signoff run).
   * - F7
     - medium
     - Planted bugs in the bench scripts and measurements survived pytest, and the spur left out the N/2 multiple.
     - Figures computed in the benches moved into measure/ with tests on synthetic signals, and the spur includes the
       N/2 multiple.
     - make fault-tests: 13 of 13 planted measurement bugs caught (lock offset sign, power halved, spur window of 5
       cycles, N/2 multiple dropped, carrier tolerance tenfold, f_min from band 0, overlap reversed, three in the
       PDR slope, and the three of G10: the ring's crossing level one sample early, the phase guard at half a
       period, and the correction judged from edge 0).
   * - F8
     - medium
     - In an empty HOME, several xschem processes raced for fontconfig's cache and one netlist failed.
     - The netlist rule creates the cache directory first and matches xschem's own errors only.
     - Two clean-clone CI runs with an empty HOME built every netlist (82.2 and 86.7 minutes in all, the second on
       the tree with the agreement bench and the jitter fault). A third is not yet shown.
   * - F9
     - high
     - At ff, 1.14 V, 125 °C and with slow transistors against fast passives the DCC range fell to 233 to 257 ps,
       and the sampler at ss, 1.14 V, -40 °C did not resolve.
     - The DCC's two stage capacitors grew by 1.45 and 1.6 times with a shorter stage-two pull-up resistor, and the
       sampler was redesigned (F3). The crossings are rows of their own, and every other block's shortest bench
       was run once at the crossings
       (doc/crossings.rst).
     - frontend bench at the crossings: DCC range at least 345 ps (ff, 1.14 V, 125 °C) and 358 ps (skewed passives,
       125 °C). doc/crossings.rst: bias, prescaler, DAC, output buffer and DCO at nine crossings; the DCO's low
       end misses at ff, 1.26 V, 125 °C (402.4 MHz, pending row crossing_dco_low_end). The pdr bench at ss, 1.14
       V, −40 °C gives beta_600 0.604 and 0.635 (signoff sim pdr), and the sampler with skewed passives 1.81 ps
       worst on 2 samples at −40 and 125 °C (signoff sim sampler; 10 samples not run).
   * - F10
     - medium
     - f_max at slow was 680 MHz on the wire-loaded schematic, too little room for extraction.
     - Wider ring devices and bank, and the bank off p1/n1, so the ring runs faster at the same current. A goal
       holds f_max at slow at 690 MHz or more on the schematic.
     - dco bench: f_max_mhz 744 MHz at slow (goal 690). The extracted core is not drawn yet.
   * - F11
     - high
     - clk_out came from p2 alone through an AC-coupled inverter, so the injection's common-mode disturbance became
       timing (-22.7 dBc at clk_out against -30.1 dBc at the ring's crossings at slow).
     - The output buffer compares p2 with n2 and rejects their common mode, with equal loads on both.
     - loop bench (CI signoff run): −38.8 dBc at clk_out against −39.6 dBc at p1 − n1 and p2 − n2 at typical,
       −43.4 against −44.0 dBc at fast, and at slow −33.7 dBc against −35.0 dBc (signoff sim loop at slow);
       outbuf bench: a common-mode kick moves clk_out by 3.1 to 4.6 ps.

Model agreement and noise
-------------------------

The agreement bench compares the whole transistor deck with the real-number model fitted at the same corner on a
100 ps reference phase step from lock. Its first form started the transistor deck on the code that the fits found
for the DCO alone, so at the fast corner the injected ring ran 0.38% slow, beyond the fitted lock range of 0.289%,
and the model slipped while the transistors held (143%). A locked loop's integral path holds the injected ring near
the target, so the bench now trims the fine code from an 8-cycle injected run before the step. The largest
difference per edge is then 12.01, 15.30 and 15.93% of the step at typical, slow and fast (signoff sim agree,
schematic against the model, limit 20%). The transistor ring's starting phase still comes from the plan run at the
untrimmed code, so the ring is still pulling in at the step at fast and typical, and the last kept edge sets the
figure there.

Jitter depends more on the injector's series switches than on its capacitors, since the ring and DAC lines go
about as 1/beta. The circuit fault injector_switches_narrow draws those switches at 0.8 um in one finger instead of
8 um in two, beta falls from 0.52 to 0.13 and the jitter estimate rises from 3.11 to 10.41 ps at slow, so the jitter
row fails (signoff sim model at slow with and without the patch, schematic, model estimate). At slow the bias and
DAC line is set below a few MHz by the bias cell and above about 5 MHz by the DAC header's own thermal noise, so
bypassing the mirror gate's filter resistor would raise the total only to about 5.4 ps (estimate from the stored
decks of that run).

The full loop and the drawn core
--------------------------------

On the merged cells the full transistor loop at typical wanders 1.1 ps peak to peak once locked, against 47 ps in
the first loop, which ran a higher integral gain on a drifting DAC (make loop-full, schematic). The two-run form
started at the falling crossing of p1 − n1 holds lock at typical with correction sign +1, so sampler C's crossing
vote and the signed early_rise and early_fall work on transistors (make loop-falling, schematic).

The same full loop shows a finding that the sampler's rows do not. The sampler's decision instant matches the
injector's crossing within a few picoseconds, but the injector corrects nothing with the ring 48 ps before that
crossing (the fitted lock offset at typical). The integral path holds the ring where the sampler balances, so the
free ring runs 0.26% slow and the injection cuts about 22 ps from the period after each edge, which gives −34.9 dBc
at clk_out against −38.8 dBc from the two-run form. The two-run form's transistor run starts near the injector's null
and ends before the integral path has walked the ring to the sampler's balance, so its spur is optimistic by 4 to 7
dB. The static offset, measured against the injection crossing, does not show the error. The sampler's balance has
to move to the injector's null at every corner, by a delay in the injector's clock that tracks the null or by a
calibration of the sampler offset against the injection's work. This is open.

The DCO core is drawn and signed off alone (signoff run signoff/dco_core.toml: DRC clean, LVS matched, core.beta_600
0.521, 0.520 and 0.473 at typical, slow and fast, extracted). The first drawing put 78 to 88 fF of wiring on each ring
node, because tracks at minimum pitch coupled neighbouring nodes by 12 to 25 fF and the generator's Metal2 stripes
added 3 to 5 fF a node. Ring tracks at a 1 um pitch, joiners inside each node's span, and Metal1 stripes strapped on
Metal2 brought this to 31 to 41 fF. At slow the extracted core needs band 1, fine 719 for 600 MHz, against band 2,
fine 393 on the schematic, so the DCO's top at slow has little room left once the extracted core is in the loop's
benches, which it is not yet.

Findings on the calibrating loop
--------------------------------

The calibrating loop was reviewed from a clean-clone CI run, its netlists, benches, RTL, flow and model, and from
planted measurement bugs and solver trials on the fits' ring deck and the loop decks. The rows below are those whose
fixes have landed, in part or in full. The others (the detector at the injector's null, the spur at the loop's
equilibrium, the drawn core in every bench, the small controller and its hazards, the lock time over every target
placement) are open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - G8
     - medium
     - The agreement figure's worst edge was the last one kept, where the transistor ring still drifted from its
       static start (+19.2 ps against the model's +3.3 ps at fast), and a model beta anywhere from 0.35 to 0.71
       passed 20%. The lock range's fit at fast was not compared at its edge.
     - The transistor ring starts with vring and the DAC mirror gate at their running levels, the anchor run is gone,
       and the response is the difference between a stepped and an unstepped run from the same state, edge by edge.
       The bench prints the beta that each response implies. The lock range's fit stays listed (lock_range_fit).
     - agree bench (CI signoff run of 4bff68b, schematic): 6.65, 16.37 and 4.21% at typical, slow and fast, the
       worst edge now the first or third after the step; transistor beta 0.46, 0.48 and 0.43 against the model's
       0.51, 0.52 and 0.43. Not run: a case at the edge of the lock range.
   * - G9
     - high
     - CI took 503 CPU minutes and 101 minutes of wall time on 8 cores, with the flow not yet in it.
     - The front end is loaded by the samplers' and the injector's clock-pin devices, the DCC fault is aimed at a
       row at typical alone, the loop and agreement benches start the ring from its running state without an anchor
       run, the fits' and the DCO bench's reference-free runs leave out static loads, samplers B and C are loads
       without their latches in the sampler bench, and every bench prints its CPU minutes.
     - clean-clone CI runs of 763e076 (twice), a52a444, 1b7d4fa and 35c6eb4: 46.9 to 51.9 minutes of wall time and
       288.4 to 334.1 CPU minutes, against 50 and 300, with the same figure for every row. One of the five is inside
       both. A deck takes about 1.4 times the CPU with every core busy that it takes alone, and the spread between
       runs comes from the same source. The budget is not met after three recorded attempts; README gives the CPU by
       bench and corner, and signoff/pending (ci_time) what is left.
   * - G10
     - low
     - Three of 22 planted measurement bugs survived pytest (the crossing level read one sample early, the phase
       guard widened to half a period, the correction sign judged from edge 0).
     - A test for each, on a ring with a drifting common mode, on offsets between a quarter and half a period, and
       on a run whose first edge and first judged edge disagree in sign, with the three bugs as planted patches.
     - make fault-tests: 13 of 13 caught. The samplers as detector noise and the output buffer at clk_out are lines
       of the budget (signoff sim model at slow on 0555723: 0.125 and 0.547 ps, 3.167 ps in all, an estimate), and
       the loop deck gives each block its own supply (signoff sim loop on c661082). The reference floor is still a
       constant, the fine code's limit cycle is still taken as white quantisation, and the flow's slew, capacitance
       and fanout counts are not yet done.
