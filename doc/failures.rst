Design failures
===============

Each entry is a failure met while the first closed loop was built, with its cause and the fix that was kept.
Figures come from schematic simulations or logic simulation, as each entry says.

Output buffer duty cycle
------------------------

The first output buffer biased its AC-coupled input inverter with a single NMOS feedback device. It rectified the
full output swing and pulled the input bias down, so clk_out had 43.8% duty at typical (outbuf bench). A transmission
gate of NMOS and PMOS in parallel, with the PMOS width matched, brought the duty to 50 ± 0.6% at every corner.

Output buffer load on the ring
------------------------------

With a 1 um long feedback gate the output swing coupled back onto the input, which loaded p2 and n2 with 6 to 9 fF.
A 6 um gate cut the load to 3 to 4 fF. An 8 um gate attenuated the signal so far that the buffer stopped toggling at
the slow corner with a 0.6 V ring swing, so 6 um was kept (outbuf bench, hand runs at 0.6 V swing).

Bias start-up detector
----------------------

The first start-up detector was too weak to pull its node low, because the core gate sits at only 0.25 to 0.3 V.
The kick transistor stayed half on and added current, so iout moved by 12 to 15 uA unevenly over temperature. The
detector became a copy of the core NMOS and the pull-up was lengthened to 20 um (bias bench, --at temp sweeps).

Bias output resistance
----------------------

Without a cascode, iout rose by 17% as its node moved from 0.3 to 0.65 V, and into the real DAC it read 23.5 uA
against 20.0 uA into a diode load. A cascode with its gate on the PMOS gate rail fixed it (bias bench with dco_dac as
the load).

Bias resistor mix
-----------------

Every share of rppd that was tried in the beta multiplier's resistor made the current rise further at the hot end, in
moderate inversion as well as with other device ratios, so the resistor is rsil alone. The current still rises by
12% from 27 to 125 °C at the slow corner, against the ±10% that the architecture aims for (bias bench).

Verilator shim of ngspice
-------------------------

The verilator_shim.cpp installed with ngspice 45 sets and tests the bits of a d_cosim vector with an int shift
(``1 << bit``), so every bit above 31 of the wrapper's vectors was lost or aliased onto a low bit. The first smoke run
read trim_b as 9 instead of 41 and a garbled state. ``make cosim`` now builds from a copy of the installed shim with
64-bit shifts and points vlnggen at it. With only .sv sources vlnggen also names its library ``.so``, which the make
rule renames.

Coincident clock edges in the smoke deck
----------------------------------------

With div8 started at 90°, its rising edges met those of clk_logic every 40 ns in the smoke deck. The order in which
d_cosim took the two inputs then decided the sampled Gray count, and the deck never reached LOCKED within 4 us.
Starting div8 at phase 0 keeps the edges at least 3.3 ns apart. On silicon the same phase relation can put the
synchroniser in its aperture, so a window can read 8N ± 1. Because the summed count error telescopes, this can delay
lock but cannot cause a false loss.

Continuous slip below one count
-------------------------------

The lock detector as first written declared loss of lock when the count error of a window exceeded one count
twice. A ring slipping by 0.9% at N = 12 reads 0 or 1 in every window and was never caught (RTL unit bench tb_slip).
The error is now summed over windows while locked, and lock is lost once the sum exceeds one count.

Preset codes in the closed loop
-------------------------------

The co-simulation wrapper first wrote the preset codes over APB with clk_logic as pclk, so the analog blocks ran on
the registers' reset codes for the first 600 ns of the loop run (smoke deck: inj_en rose at 0.61 us). The wrapper now
drives the preset codes from time zero until the controller has entered INJECT with the same codes, and writes the
registers on a 500 MHz bench pclk.

Sampler latch without pull-ups
------------------------------

The first sampler was a footer-clocked latch whose only pull-ups were the input PMOS devices. In triode they loaded
the NMOS latch, both nodes settled at one level, small DC asymmetries decided, and the trim had no effect. The cell
became a PMOS-input StrongARM without a tail, with the input sources on vdd, a PMOS and NMOS latch, and NMOS resets
on the inverted clock (sampler bench).

Sampler trim loading
--------------------

Trim capacitors with their source and drain on the trim lines still loaded their node when switched off, and with a
reference that matched only the switched-on units early was stuck at one value for every code. A second reference
device now matches bits 0 to 4 when they are off. The zero code then sat eight codes off centre, because the trim[5]
capacitor is seen through the logic's 2 kOhm drive while the reference was tied straight to vdd, so the reference has
29 units instead of 32. Trim capacitors on the internal PMOS source nodes had no effect, because those nodes barely
move before the decision, so the trim sits on the latch outputs. With 0.15 um by 0.13 um units the trim range was
about ±8 ps and the worst mismatch sample needed code 1 at every corner, so the unit length became 0.2 um (about
0.5 ps a step, ±17 ps of range).

Sampler sampling delay
----------------------

With a small clock inverter the sampler decided 33 ps after the clock's 50% point at typical, which adds directly to
the sampler-to-injector skew. A 4 um NMOS in the inverter brought it to about 18 ps (sampler bench,
sampling_delay_ps).

DCC monotonicity
----------------

With 8 um NMOS legs on the switching side of the DCC's second stage, the step from code 31 to 32 was +22 ps instead of
about −45 ps. The switching node kicked each leg's gate through its gate capacitance, and the gate recovered through
the logic's 2 kOhm drive with a time constant that grew with the bit weight. The legs' sources moved to the static
rail and the legs became 2 um long (frontend bench, dcc_step_min_ps).

DCC spread over corners
-----------------------

A DCC that set its slopes with transistors alone varied 2.9:1 in range between corners, and its code-0 high time
drifted by about 900 ps. rppd base resistors now set the slopes with the legs in parallel, which brought the range
spread at the three corners to about 1.1:1. An always-on PMOS beside the rising chain's resistor brought the code-0
duty error from +212 / −150 ps to −47 / −13 ps across corners.

Injection clock crossing
------------------------

The pass-gate branch of the single-to-differential converter was fed from a node with 200 ps edges, so inj and injb
crossed 20 to 30 ps apart. A third sharpening inverter before the split and a predriver on each phase brought the
crossing error under 5 ps at every corner. A 30 um PMOS drawn with one finger gave only 55% of the current of six
fingers in the kit's model, so every wide device uses fingers of at most 5 um.

Wide single-finger devices
--------------------------

The kit's models break down for single fingers wider than about 12 um: a 48 um PMOS gave 16 uA instead of 220 uA,
and a 48 um NMOS about twice its current, so the DAC's largest legs carried almost nothing and the fine range fell to
4.8%. Every device in the DCO is split into fingers of 4 um or less (dco bench).

Ring channel length
-------------------

At twice the minimum length the ring reached only about 516 MHz at a vring of 0.8 V, even with the bank off and a
near-zero injection capacitance, and a higher vring breaks the header's margin at the slow corner. The ring inverters
and latches use the minimum length (0.13 um), which costs flicker noise (dco bench).

DAC header in triode at the slow corner
---------------------------------------

With a 1/50 mirror the header's saturation voltage was 0.28 V against 0.26 V across it at the slow corner. The header
became 720 devices of 4 um by 0.5 um on a 1/30 mirror, and the ring current was set so that vring stays at or below
0.885 V at the slow corner, which leaves 0.10 V of margin (dco bench, header_margin_v).

Injection enable switch on one side
-----------------------------------

The injection capacitor was first reached through one enable switch in one phase of inj and through two in the other.
The enabled ring then ran 1.2% faster with inj low than with inj high, and toggling injection moved the free-running
frequency by 1.29%, as much as the lock range. An enable switch on both sides of each path makes the two phases mirror
images, and holders and ties give the disabled state the same on-channel area (dco bench, inj_shift_pct 0.014% at
typical). An earlier closed-loop run on the first injector showed the ring period changing by 1.6% with the level of
inj (1693 ps with inj high, 1666 ps with inj low).

Slow charge transfer in the injector
------------------------------------

With a 52 fF MIM capacitor behind 2.5 um transmission gates the charge transfer took about 100 ps and the phase-domain
response was strongly skewed. The injector uses 8 um NMOS gates alone, since the PMOS half is off at the 0.42 V
crossing, and a 39 fF capacitor.

Floating injector tail
----------------------

With injection disabled, the tail node of each path floated between inj edges and kicked the ring when it reconnected.
Ties now hold the head and tail nodes on the same side as the middle node.

Closed loop does not raise the lock flag
----------------------------------------

The transistor loop at N = 12 was run three times from INJECT with a 150 ps phase error (loop bench, schematic).

1. On the first injector the ring slipped continuously, because its frequency depended on the level of inj (see the
   enable switch above). lock_held = 0 at typical and slow, 43 and 36 CPU minutes.
2. On the final cells with the register default integral gain (ki_shift 3, one eighth of a code a decision), the
   injection held 12 ring cycles in every reference cycle at every corner, and the first injection took the phase
   error from 150 ps to about 60 to 90 ps. The ring phase then drifted late by about 150 ps over 1.5 us while the
   integral path slewed fine at its full rate, and the ring slipped near the end of the run at typical. The lock flag
   never rose (typical 44 CPU minutes, slow 37). A free-running run of the DCO for 1.2 us showed the cause: the DAC
   mirror gate, behind its 624 kOhm filter resistor and about 15 pF of header gate capacitance, settles from its
   operating point with a time constant near 9 us, and the header runs in weak inversion, so 0.12 mV of gate drift
   moved the ring by 0.22% in 1.1 us. A filter resistor five times smaller settled sooner but drifted faster at first.
   The DAC's start-up bypass, an NMOS switch between nodes near 0.83 V with its gate at vdd, barely conducts, so it
   cannot settle the gate either.
3. The integral gain was raised to half a code a decision (ki_shift 1), which slews about 0.5% a microsecond against a
   drift of about 0.2%. The loop then locked at every corner, with the lock flag at 2.80 us and 24 reference cycles
   held to the end (CI run of the loop bench, schematic). At typical the phase wanders by 47 ps peak to peak once
   locked, which is not understood yet. The lock is held while the loop tracks a steady drift: from 1.2 us to the
   end fine rises by about 16 codes a microsecond at every corner (about 0.3% a microsecond of ring frequency), so at
   that rate fine would reach its rail in some tens of microseconds. A further run at typical with the DAC filter
   resistor cut to about 2 kOhm still drifted (the ring fell to 580 MHz within 3.3 us, though its loop filter did
   not run in that run), so the DAC filter is not the only cause, and the cause is not found yet.

The DAC needs a bypass that conducts at the mirror's gate level and a header less sensitive to its gate, and the
remaining drift must be traced to its node before the loop gain goes back to the register default.

Reference watch aliasing
------------------------

ref_watch first took the reference divided by two, whose levels last 20 ns, into the div8 domain. In the logic
bench's band_fail case the halved band table put div8 near 22 MHz, the sampled levels aliased to a slow beat, and
ref_lost rose with the reference running. At the slow corner's lowest band div8 runs near 28 MHz, where a 20 ns
level can also fall between two of its edges. The reference now comes in divided by four (40 ns levels), and the
limit is N/2 + 6 div8 cycles, above the count of the fastest band at N = 8 (unit bench tb_ref_watch at 28.5 to
102 MHz, model).

Duty calibration against a loop held on the rising edge
-------------------------------------------------------

With the loop held on the rising edge, a duty error d needs a frequency offset of beta d / (2 - beta) a half period,
so each step of the successive approximation (192 ps for the first bits) asked the integral path for about 48 codes,
which it walks at 1/8 code a cycle. The falling sampler then read the previous step's error, and with a 1% duty error
the calibration ended at code 13 against 30.7 (logic bench, duty_plus case, model). During the calibration the loop
now counts both edges' decisions and holds where they disagree, which needs no change of frequency for a change of
the duty code, and a decision counts only in a cycle where the two samplers disagree, where the falling one has the
sign of d. Each code step restarts the loop's acquisition. The code now ends within one code of the error in both
duty cases.

Lock detection with a div8 edge at the sampling edge
----------------------------------------------------

At lock div8 keeps a fixed phase to clk_logic. When one of its edges lies near the sampling edge, any move of the
ring's phase (the band-step measurement, the duty calibration's code steps) makes one window read a count either way
and a later one read it back. Lock needed two windows of zero error in a row, so it came one or two windows after the
duty calibration had ended (lock at 18.3 us in a cold start at N = 12, model). Lock is now also found on a window of
zero after one that was off by a count, or on two windows off by a count in opposite directions, while loss of lock
still sums every window since lock.

Fine search residual
--------------------

With two windows at the interpolated code, the fine search left up to 0.99% of residual at N = 8, against the 0.975%
that half the lock range allows, in 2 of 150 starts with the band table scaled from 0.95 to 1.05 (model, typical set).
The slope comes from single windows at mid fine and at one end, so a correction of half a count can be 40% off. Three
windows at the interpolated code bring the largest residual to 0.66%, and the time is made up by starting the duty
calibration with the acquisition in INJECT.

Band step to the neighbour not measured
---------------------------------------

The band step is measured in fine codes to one neighbour only. Since 1/f is linear in band, the step to the slower
neighbour is smaller by the relative band step u, about 4% or 14 codes at 600 MHz, and a preload with the measured
step left the ring up to 50 ps from the injection edge for about 3 us after a band step in the drift case (model).
The band search now also gives u, and band tracking scales the step by 1 - u or 1 + u for the other direction and
again after every step. The drift case's largest phase excursion is now 20 ps.

Delayed assignments and static initialisers in the Verilator model
------------------------------------------------------------------

In Verilator 5.046 a nonblocking assignment with an intra-assignment delay taken from a package variable held up the
whole process for that delay. The reference model's period came out 20.1 ns, and the search windows counted about 1%
high. Each delayed edge of the models now runs in a process of its own (fork with join_none). In the sampler model a
variable declared with an initialiser inside an always block was static, so it kept the value of time zero, every
decision was random, and the offset calibration landed anywhere. Those variables are now assigned at every decision.

Code steps inside one DCO run
-----------------------------

The first band tables stepped the code through eight codes in one run, a few ring periods each. A fine step from 0
to 1023 at band 0 read 794.8 MHz, where the same code started from its own operating point runs at 736.2 MHz, and
band 3 read 702.4 MHz against 651.5 MHz. The step raises vring, and the header's drain overlap carries it onto the
DAC mirror gate, which keeps it for microseconds (F1 of the review). A step of 32 codes at the 600 MHz code lands
0.31% above the new code's own frequency, 1.7 times the static step. Band steps that open bank switches settle
slowly as well: from band 15 to band 16 the period crept from 2331 to 2359 ps over six cycles, against 2390 ps from
band 16's own operating point, while a step that only closes a switch (band 2 to 3) settles within three cycles.
The plates of opened switches are left floating and are the likely cause; this was not checked further. The fits now
run every table code from its own operating point (model/fit.py, hand runs at typical on the schematic). The DAC and
the bank are not mended here, and the logic's searches count right after such steps.

Injection instant and sampling instant
--------------------------------------

The phase-domain response corrects nothing when the ring's crossing of p1 − n1 lies 45 ps before the crossing of
inj and injb, at 600 and at 400 MHz (pdr bench, typical, schematic). Sampler A flips when the ring crosses 16.7 ps
after it (2.4 ps from the injector's crossing to its clock pin, 14.3 ps from the clock pin to its sampling instant),
so the loop holds the ring about 62 ps from the injection's own lock point. There each edge pulls the ring about
31 ps earlier, half the largest pull that the response shows, and the ring is held only if its own frequency lies
0.31% below N times the reference, which the integral path then keeps it at. The spur follows from those uneven
periods (F3). The switches that connect the
injection capacitor to the ring probably close and open well before the crossing of their gate drives, because
their sources sit near 0.37 V. This was not mended here: the sampler's instant has to be matched to the lock point of
the response, not to the crossing of inj and injb.

Duty calibration in a neighbour band that does not lock
-------------------------------------------------------

For a while the duty calibration ran beside the band-step measurement, in the neighbour band. The neighbour's fine
code is preloaded from a slope measured on single count windows, which can be 40% of a band step off. With a
parameter set made to probe the fast side (lock range 5 MHz, beta 0.35, not a fitted corner), the ring did not lock
in the neighbour band at N = 8, the samplers' decisions came from a slipping ring, and the duty code ended at 127
for an ideal 97 (duty_minus case, model). The duty calibration now runs at home, starting with the acquisition in
INJECT and counting decisions only once the loop steps by a code or less, and the band step is measured after it. A
neighbour that does not lock then costs only the step's accuracy. With the same set the logic bench's cases pass
except the drift case, where that table leaves about 30 codes of margin for a single band step.

DCO top at the slow corner with the bias cell
---------------------------------------------

Fed by the bias cell and loaded as in the IP, the DCO runs at only 584.4 MHz on band 0 at fine 1023 at the slow
corner, so no code reaches 600 MHz there. The bias cell delivers 16.4 uA into the DAC's diode at the slow corner
against the 20 uA that the dco bench feeds from an ideal source, and 680 MHz from that bench shrinks to 584 MHz
(noise budget's ring runs and model/fit.py dco_frequency at the slow corner, schematic). The DCO must reach
600 MHz from the bias cell's own current before the slow-corner rows can use codes found at that corner. The
reworked DCO cells (wider ring and bank, quieter bias) reach it: model/fit.py finds band 2, fine 719 at 600.4 MHz at
the slow corner (noise budget run on the merged cells, schematic).

DCO range with the bias cell and every load
-------------------------------------------

Fed from the bias cell instead of an ideal 20 uA, and loaded with all three samplers on their clocks and the prescaler
behind the output buffer, the first DCO reached only 583 MHz at the slow corner (band 0, top fine code), against
680 MHz on the old bench. The bias gives 16.4 uA at the slow corner and 28 uA at the fast one, so the ring's current
spreads 1.7:1 across corners and the band 31 bottom sat at 391 MHz at the fast corner (hand runs of the old cells).
The injector and its matched dummies are about half of every node's load, and removing them is not an option because
beta follows their share. The inverters and latches doubled in width, so that the ring runs at a lower vring for the
same current, the injector and dummy capacitors grew by 1.3 in area to keep their share of the node load, the bank
units doubled, and the header current rose to about
48 times the old reference current.

Beta with bank units on the injected pair
-----------------------------------------

With the larger bank on every node, the phase-domain response at the fast corner, where 600 MHz sits in band 15, gave
beta = 0.28 against the specification's 0.3 (the pdr bench of the model fits, run on a copy of the project with this
DCO; the first DCO gave 0.32 there). The bank loads p1 and n1 like every other node, and beta = 2Cp/(CL + Cp) falls
as the band adds to CL. The bank units now sit on p2, n2, p3 and n3 only, half as large again, so p1 and n1 keep one
load in every band. The same bench then gave 0.52 at the slow corner, and the slope of its 600 MHz points at the fast
corner is 0.43 (its 400 MHz search at band 31 did not find the lock point, so the bench itself stopped there).

DAC legs switched at the drain
------------------------------

With the moderate-inversion header and 4 um long unit legs, a leg whose drain switch opens is pulled into triode by
its own current, and its channel charge returns to the mirror gate when the switch closes. A step of 256 fine codes
kicked the gate by 8 mV (DAC alone at typical). Each leg now steers its current either to vring or to a dump switch, so
it stays saturated. With a minimum-length dump switch the leg drain sat 0.14 to 0.16 V below vring and the same step
still kicked the gate by 0.3 mV. A 4 um long dump switch holds the drain within a few tens of millivolts of vring at
every corner, and the step settles within one LSB in 0.02 to 0.3 us (dco bench, fine_settle_us).

DAC current under trapezoidal integration
-----------------------------------------

Read through the voltage source that holds vring, the DAC current after a fine step seemed to creep by 20% of a
segment's current over 3 us at the fast corner, although every device's channel current was steady. The current of a
source that drives a capacitive node rings from step to step under trapezoidal integration, and the samples that were
written fell on one phase of the ringing. The DAC-only benches now use gear integration, under which the same step
settles in 0.01 us. The ring benches keep trapezoidal integration and read frequencies, not source currents.

DAC filter noise and bias current
---------------------------------

A gate filter fast enough to settle within 1 us, with its corner near 200 kHz, passes the bias cell's white noise
between that corner and the injection bandwidth. At 16 uA the bias cell's output noise was about 4.4e-7 of its
current per root hertz at 1 MHz, about three times shot noise, and gave 1.5 ps of the 1.8 ps that the bias and DAC
line came to at beta 0.5 (estimate from .noise of the DAC output current at the slow corner). Larger devices in the bias cell cut its
noise only at low frequency, because the floor is thermal. The bias now runs four devices in parallel for each one
before, with a quarter of the resistor, at 64 to 110 uA over corners, which halves its relative noise. Its start-up
stays under 1 us (bias bench).

Ring start from a static operating point
----------------------------------------

A transient that starts the ring from an operating point with its nodes held static finds vring 39 mV above where the
running ring holds it (typical). With the filter in circuit the header's drain overlap kicks the mirror gate by about
0.6 mV, which relaxes with a time constant near 0.5 us, and the ring drifts by about 0.4% over the first microsecond
(dco bench, start_drift_pct). On the chip the ring starts during the start-up wait with the bypass closed, and the
gate then follows the mirror input within about 0.2 us; over the microsecond after the bypass opens the ring moves
by 0.005 to 0.026% at the three corners (ring_drift_pct), and by up to 0.064% with fast transistors at 125 °C,
where the header's gate leakage through the filter resistor sets the gate 0.2 mV off the mirror input. A bench that starts in lock from preset codes should keep dac_startup high for the
first 0.5 us, or hold vring at the running value in its initial conditions.

Saved states for the DCO runs
-----------------------------

The fixture's operating point needs about 1500 Newton iterations through gmin stepping (10 s), and .nodeset is
ignored in a transient that also has .ic lines. The DCO bench therefore finds it once and starts every later run from
the saved state. When every node was held, the first band of each run read a fine range up to 6% too wide, because
the code inputs, the DAC legs and the bank started at the saved run's codes and the change at the first step kicked
the mirror gate. Those nodes now start free and settle to each run's codes during the operating point.

DCO at the crossings
--------------------

The dco bench was run once at each crossing of the specification's ranges (schematic). No locked row is missed, but
three of the DCO's own goals, which hold at the three corners, are missed at a crossing. At ss, 1.14 V and −40 °C the
bias gives 15% less current than at 125 °C and f_max falls to 652 MHz, against the 690 MHz kept at the slow corner
for the extracted ring, so this crossing has the least room for extraction. With slow transistors and fast passives at
125 °C the bias current is highest against the weakest devices, and the header keeps only 0.04 V of saturation margin
at band 0 and the top fine code (960 MHz), although the 600 MHz code sits in band 7 with more. With fast transistors
at 125 °C the drift after the bypass opens is 0.062 to 0.064% (see the ring start above).

Sampler decision late against the injector
------------------------------------------

The first closed loop held the ring crossing where sampler A flipped, 11 to 31 ps after the injection crossing, because
the sense amplifier decided 15 to 39 ps after its clock. Its bench reported (flip_rise - flip_fall)/2, which cancels
that common delay. The decision instant was then measured from the crossing of inj and injb (hand runs of the sense
amplifier alone with 33 ps clock edges, and of the present sampler bench, no mismatch), and four structures were tried.

1. The tail-less PMOS sense amplifier with its resets on the clock and no inverter decided at 8 ps (typical), 10.6 ps
   (slow) and -9.3 ps (fast), and did not resolve at ss, 1.14 V, -40 C.
2. A latch equalised at its trip point by a switch on the clock followed its input through the equaliser with a long
   lag and decided 40 to 100 ps before the clock. The equaliser's clock feedthrough also pushed the nodes far below the
   trip point at the slow corners.
3. With a stronger clock inverter and a wider input pair the amplifier decided at 0 to 8 ps at most corners but at
   17.5 ps at ss, -40 C, where the NMOS thresholds set the integration time. No inverter delay tracks that.
4. A track and hold whose NMOS switches open on one inverter of clk, resolved later by the sense amplifier. The hold's
   lag and early turn-off move the instant earlier as the inverter's delay moves it later, and a weak inverter also
   keeps the cold corners from lagging the hot ones. This structure was kept.

The first sizing of the track and hold (4 um series switches, 1 um sampling switches) loaded each ring node with 18 fF
against 6.8 fF for the first sampler, and the DCO at band 4 fell from 584 to 555 MHz (hand runs at typical). The
switches and the input pair were made smaller and the inverter weaker, which gave 6.8 fF and an instant of -3.1 to
-1.0 ps at the typical, slow, fast and ss -40 C corners without mismatch.

Sampler bench decisions read too early
--------------------------------------

The first form of the new sampler bench read early 0.7 ns after the clock. At the slow corners the latch had not
resolved by then, so the previous state was read as a decision, and the flip moved by up to 30 ps with the history of
the input pair. The bench waits 1.5 ns and checks that the latch nodes have parted. A latch still balanced then is an
input at the flip itself, which the extraction takes as the flip (first seen on typical sample 1, twice in 22 trials).

Output buffer common mode
-------------------------

A PMOS pair with resistive loads followed by the self-biased inverters on each side still moved clk_out by 32 ps for a
60 mV common-mode kick on both inputs (outbuf bench, typical), because each inverter sees one output of the pair
alone. A first mirror-loaded design that set a NOR latch from two amplifiers gave 55.4% duty. One mirror-loaded pair
before the self-biased inverter gave 50.7% duty and 3.1 ps, but loaded p2 with 2.7 fF and n2 with 4.8 fF because the
output side of the pair carries Miller charge. A second pair with swapped inputs, which drives clk_div, balances the
two loads.

DCC range at the hot fast crossings
-----------------------------------

At ff, 1.14 V, 125 C the corrector reached 230 ps (shorten) and 244 ps (lengthen), and with ss transistors against
fast passives at 125 C 238 and 260 ps (hand runs of the end codes with the front end's real loads). The slopes there
are set by the rppd resistors and the cap_cmim loads, which are both at their low end. The stage-one capacitor grew
by 1.45 times and the stage-two one by 1.6 times, which gave 343 and 359 ps, and 353 and 406 ps. The larger loads
moved the code-zero high time by up to -390 ps, and a shorter stage-two pull-up resistor (0.85 um) brought it back
to within 200 ps of 10 ns.

Front-end bench print precision
-------------------------------

ngspice's echo prints five digits, so the first long-transient front-end bench reported the high times in whole
picoseconds and its steps were quantised to 1 ps. The high time is now printed against 10 ns.

Loop codes from the DCO alone
-----------------------------

The first transistor run of the two-run loop bench took band 3, fine 356 from the DCO alone (model/fit.py, 600.0 MHz
at typical) and slipped a cycle every few reference periods, because the ring in the analog top ran at 612.6 MHz on
the same code. There were two causes. The logic's bridges hold every code pin low at the operating point, so the DAC's
mirror gate starts from the state of fine code 0 and keeps it for microseconds. The transistor decks now start every
code pin at its preset level with .ic, which brought the top to 606 MHz (plan run, typical). The fits also load p2 and
n2 with sampler C, which spice/ilpll.spice does not carry yet, and that load is worth 1% of frequency. With sampler C
added to a local copy of the top, the ring ran at 600.2 MHz and the two-run form locked (loop bench, typical,
schematic). Until sampler C is in the top, the transistor runs start about 1% off the fitted frequency.

Injection window of the behavioural ring
----------------------------------------

The settling run's behavioural ring was tried with three injection windows (loop bench, schematic).

1. A Gaussian in inj - injb, normalised by the time derivative of inj - injb. It was about 4 ps wide, the simulator's
   steps did not resolve it, and the windows integrated to 0.84 and 0.91 instead of 1 at typical. The ring realigned
   by about 0.4 where the fits give 0.5, and the settling run held the ring at +13 ps on a fine code that put the
   transistor ring at -2 ps.
2. The time derivative of a smooth step in inj - injb, which trapezoidal integration returns as the step's height.
   It integrated to 0.95 and 0.97 at typical, and the two runs agreed within 2 ps. At slow, on a merge with the
   repaired DCO, the derivative spiked where the simulator cut its step, the pulling moved the ring by half a cycle
   within 2 ps at 0.85 us, and the loop then ran fine the wrong way, because the detector's sign is reversed at the
   other crossing.
3. A window of fixed width (30 ps) made by logic gates from the crossing of inj and injb. It integrates to 1.04 and
   0.97 of its width at typical (settle_window_rise and settle_window_fall), cannot spike, and the settling run then
   held the ring at +20.4 ps where the transistor run held it at +20.6 ps.

Slow corner below 600 MHz
-------------------------

At the slow corner the loop bench stops in its code search: fed by the bias cell, the DCO alone reaches only 584.1 MHz
at band 0, fine 1023 (model/fit.py through the loop bench, schematic), because the bias delivers 16.4 uA there against
20.3 uA at typical (bias bench). The dco bench fed an ideal 20 uA and printed 679.6 MHz. In the analog top the same code
gave 584.2 MHz with the code pins started at their levels, and 618.3 MHz with the pins held low at the operating point,
as the first loop bench started them (plan runs at slow, schematic, with sampler C added to a local copy of the top).
The first loop's lock at slow therefore rested on the DAC's mirror gate relaxing from a wrong starting state, which
also fits the ring drift of about 0.3% a microsecond that every first-loop run showed. The DCO's range at slow must
be restored before the loop can run there.

Sampler bench decisions at the slow corner
------------------------------------------

The sampler bench read each decision from early_rise 1.5 ns after the injection clock's crossing. At the slow corner
the latch parts about 1.0 ns after the crossing, but early_rise follows only 1.64 ns after it, so a trial that ended
with the latch decided low still read high (hand run of the trim trial at code 16, slow, mismatch sample 1,
schematic). The trim search then ended at code 11 instead of 19, the trimmed flips came out at -7.3 and +7.0 ps, and
the bench stopped with unresolved trials outside a flip's bracket in both samples run (slow, samples 1 and 2). The
bench also set reltol = 1e-4 and trtol = 1 with an option command and changed its trials with alterparam and a
reset, which drops such options. Every trial after the first ran at the default tolerances, and the input pair
crossed at the sampler pins 2.2 ps earlier than the first run's pin delay predicted (typical, sample 1).
Each trial now alters source values in place without a reset, reads the decision from the latch nodes, and ends
once a latch node passes 0.9 vdd or 3 ns after the clock's crossing. Slow sample 1 then trims to code 19 and leaves
0.36 ps of offset, with no unresolved trial.

Sampler bench ring at the slow cold crossing
--------------------------------------------

At ss, 1.14 V and -40 C the sampler bench stops in its reference ring run, before any sampler trial. The ring deck
(the DCO at band 4, fine 512 with the bias cell and every load, nominal models) has no operating point there: gmin
stepping, source stepping and the transient operating point all fail, with the ring's initial conditions and without
them (sampler bench, slow corner at -40 C, samples 1 to 10, schematic). Started from zero instead, the ring makes one
crossing and stops, with vring settling at 0.53 V against 0.79 V at typical (hand run of the same deck with uic). The
deck at the bench's earlier 12 ns, 2 ps settings fails in the same way, so the row sampler_offset_trimmed_slow_cold
could not be measured by either form of the bench. The DCO's code and bias at that crossing were not examined here.

Phase-domain response at the slow corner
----------------------------------------

At the slow corner the pdr bench stopped at 600 MHz with "the first corrections [-34.7, -61.7, -71.2] ps never fall
through zero", and the model and loop benches, which take the same fits, stopped with it (pdr bench at slow,
schematic). The front end delays a rising reference edge by 6.49 ns there, against 4.78 ns at typical, 3.52 ns at fast
and the 3.3 ns that the first run guesses. Its falling delay also grows with the time the reference has been high,
because the front end has not settled 8 to 10 ns after a rising edge. At slow it was 5.74, 5.80 and 6.15 ns after
8.33, 8.49 and 9.69 ns high (about 0.3 ns for every nanosecond), against about 0.13 ns at typical and 0.02 ns at fast.
The fits carried the first run's falling delay into every later run, although the reach runs move the high time by
0.4 of a ring period either way, so two of the three falling injections landed beside a falling crossing of p1 - n1.
Each edge was read from the nearest crossing, so points about two different crossings were mixed in one response,
which then never fell through zero. The first run at typical 400 MHz had the same fault without stopping the bench:
both its edges lay 0.41 of a period from the rising crossing and were read from the falling one, and the lock range
and both betas at 400 MHz rested on that point. At the fast corner the 400 MHz response turned back up within a fifth
of a period (+9.4 ps at +498 ps), so its three reach points never fell through zero either.

The fits now work as follows:

- The falling delay is taken along the line through the two runs nearest in high time, and the high time that places
  the falling injection is found by iteration.
- Both edges are read from the rising crossing on which they were placed.
- A run with an edge more than a quarter period from that crossing, or a near run with an edge outside the slope
  window around its place, is run again with the delays it measured (three runs at most), and its points are dropped.
- The reach also places points at a tenth of a period either side, and a response that has still not fallen through
  zero is probed between its points.

With these changes the bench completes at the three corners (pdr bench, schematic).

======= ============ ============ ============= ============ ============ ============= ===========
corner  beta_600     beta_600     lock range    beta_400     beta_400     lock range    CPU minutes
        rising       falling      600 MHz       rising       falling      400 MHz
======= ============ ============ ============= ============ ============ ============= ===========
slow    0.517        0.529        0.371%        0.480        0.504        0.504%        13.7
typical 0.526        0.504        0.370%        0.469        0.434        0.421%        15.1
fast    0.425        0.445        0.289%        0.429        0.357        0.311%        13.9
======= ============ ============ ============= ============ ============ ============= ===========

Some figures at typical and fast moved although nothing in the cells changed. The response is curved within the
±40 ps slope window, so beta depends on where the near points land. At fast 600 MHz the falling response gives 0.537
over ±25 ps and 0.445 over ±40 ps from the same points, and the points of the earlier bench, which lay mostly on the
flat side of the lock point, gave 0.413. The lock range is taken from the largest corrections sampled, so it is a
lower bound that moves with the points. The earlier bench at typical gave 0.532 and 0.537 at 600 MHz with a lock range
of 0.319%, and 0.422 and 0.454 at 400 MHz (with the point read from the falling crossing) with 0.423%.

Front-end bench start at the slow corner
----------------------------------------

The front-end bench at the slow corner read a step of -35.8 ps from shorten code 63 to 62, against steps of +6 to
+8 ps around it, and failed the DCC step and monotonicity rows (whole signoff run on the merged tree, schematic). The
step was the bench's own: the first reference period after the start read 36 to 42 ps long, because the corrector's
slow nodes had not settled, and the second read within 0.5 ps of the third (a short sweep of the same bench at slow).
The first code now runs two extra periods that are not measured.

At ss, 1.14 V and -40 C the sampler bench stopped in its reference ring run, before any sampler trial. The ring deck
(the DCO at band 4, fine 512 with the bias cell and every load, nominal models) had no operating point there: gmin
stepping, source stepping and the transient operating point all failed, the last at the bias cell's gate_n, with the
ring's initial conditions and without them (sampler bench, slow corner at -40 C, samples 1 to 10, schematic). Started
from zero instead, the ring made one crossing and stopped, with vring at 0.53 V against 0.79 V at typical (hand run of
the same deck with uic). That run holds the supply from the first instant and lasts 6 ns, far shorter than the bias
cell's start-up, so it does not show whether the DCO starts.

The DCO bench converges at the same crossing only because it shunts every node to ground with 1 Tohm
(.option rshunt=1e12). The ring deck now carries the same shunt. It then finds its operating point by dynamic gmin
stepping, and the ring runs at 452.0 MHz with vring at 0.813 V (sampler bench, slow at -40 C, schematic). Over ten
samples the edge run then failed its operating point once and the trial run twice (once at the duty corrector's
lengthen[0]), so the edge and trial decks carry the shunt as well. With the shunt in every deck the offset figures at
typical and at slow moved by at most 0.02 ps (samples 1 and 2 of each).

A chip start-up at this crossing (1 us supply ramp, dac_startup high for 64 reference cycles after it, then low) was
run once by hand for 2.8 us from zero and finished without a convergence failure, but its waveforms were not kept, so
whether the ring runs after the chip's own sequence is not shown.

The trials then ran, but sample 1 stopped on a trial whose input crossing was read 395.8 ps before the clock. The
ring's crossing slope scaled to 600 MHz is 6.39 mV/ps at this crossing against 5.56 at typical, so the sine that
stands in for the ring runs near 1.23 GHz. Its previous crossing at the sampler pins then fell inside the 0.4 ns
window in which the bench looked for the input crossing. The window now opens a quarter of the sine's period before
the clock.

With both changes, nine of ten samples ran at this crossing (sampler bench, slow at -40 C, samples 1 to 10,
schematic). The worst offset_trimmed_ps was 5.67 ps (sample 7), and three trials were unresolved (one each in samples
4, 7 and 8). Sample 6 stopped in the last trial of its trimmed falling search, whose transient returned a single point.
That failure was not examined.

Transistor ring slower than the settling run's ring
---------------------------------------------------

On the merged cells with the register default gains (ki_shift 3), the settling run at typical raised the lock flag at
2.81 us and held the behavioural ring 1.9 ps after the injection crossing on fine 455, but the transistor run started
from that code did not stay there. Its ring moved from 37 ps before the injection crossing to 47 ps after it within
the 20 reference cycles, and transistor_correction_sign came out -1, because the decisions are judged against the
settling run's lock point (loop bench, typical, schematic). The run with the ring started at the falling crossing
did the same (fine 456, +39 ps at the end).

Over the first 0.3 us of the transistor run, the ring's periods between injection edges lengthened from 1669.4 to
1674.8 ps. Corrected to one fine code, the ring fell from 599.4 to 597.0 MHz with a time constant near 0.1 us and
then stayed within 0.02%, while the supply current fell by 8 uA. The plan run at the same code, without injection,
ran at 598.6 to 599.1 MHz over its 24 ns, and the behavioural ring is anchored to that run, so the settled fine code
lies about 26 codes (0.4%) below the code that the transistor ring needs. At 1/8 code a decision the loop moved fine
by one code in the twelve decisions of the run. A ring 0.4% slow is pulled to where two injections a reference cycle
make up 100 ps, which at beta 0.53 and a lock offset of -48.7 ps is +46 ps, as observed. The fall did not change
when the DAC bypass opened at 0.21 us. An injected run at fine 467 that started at the injection's lock offset fell
in the same way, from 600.4 to 598.1 MHz, while its ring moved only from -46 to +12 ps, so the fall follows the time
since the injection started rather than the ring's offset. The node that carries it (the DAC mirror gate or iref
averaging the injection's disturbance of vring are the likely ones) was not traced.

The bench now anchors the behavioural ring on an injected transistor run of 16 reference cycles at the planned code,
from the mean of the periods that no injection edge pulls over its last four cycles (anchor_injected_mhz), which
costs about 8 CPU minutes a corner. At typical it read 598.1 MHz at fine 467, the settling run then held the ring at
+2.1 ps on fine 476, and the transistor run from there gave lock_held = 1, a static offset of -11.0 ps and a spur of
-38.0 dBc at clk_out (loop bench with the code search results of the typical run above reused, schematic).

Front-end delay at the slow corner in the benches' windows
----------------------------------------------------------

In the clean-clone CI run the model bench stopped at the slow corner with "the sampler clock did not rise within
5 ns of the reference edge", and the loop bench stopped in its plan run with "clk_logic did not rise after the probe
edge" (CI signoff run, schematic). Both windows were sized on the typical front end, whose delay from a reference
edge to the injection clock is about 4.8 ns, where the slow corner's is about 6.5 ns (pdr bench records). The same
held for the window of the DCC step fit. The fit's clock run now lasts 12 ns, the DCC step runs 10 ns past the
falling edge, and the plan run 10 ns past it. With them the model bench at slow went on to the noise budget, whose
deck of the ring's bias elements still placed the bank on p1 and n1, which the bank no longer has, so ngspice read
an incomplete netlist; the deck now places the bank on p2, n2, p3 and n3 (signoff sim model at slow, schematic).

Sampler trial ended at its first point at ss, 1.14 V, -40 C
-------------------------------------------------------------

At ss, 1.14 V and -40 C, mismatch sample 6 of the sampler bench stopped in the last trial of its trimmed search with
"indexing a scalar (xsa.sa)", because the transient had returned one point. The trial before it resolved slowly and
ran to its end with no pause in the log. ngspice keeps a stop that is met at a run's last point pending, and the next
tran then ends at its first point. A deck cut down from the same sample's trials showed this: a trial whose end was
set to the step at which sb crossed the stop level of 0.9 vdd (1.026 V) was followed by a trial of one point, while
with its end 4 ps later or 100 ps earlier the next trial ran normally (sample 6 trial deck, schematic). The latch's
high level there is only about 1.03 V, so a stop on either node near vdd is met late and can fall on the run's end.

The trials now stop when the latch nodes are half a supply apart, which is also the level at which a decision counts
as resolved, and the stop conditions hold only until 1 ps before the run's end. A trial that still returns fewer than
three points prints an error and fails the bench. Sample 6 then ran through with a trimmed offset of 1.24 ps (sampler
bench at ss, 1.14 V, -40 C with seed 6, run outside signoff, schematic). All ten samples then ran, with a worst
trimmed offset of 5.33 ps on sample 7 (signoff sim sampler at slow with temp=-40 and 10 samples, schematic).

Agreement bench at the fast corner
----------------------------------

The agreement bench met its row at typical (9.37%) and slow (14.96%) but missed it at fast with 143%
(signoff sim agree at each corner, schematic, model fitted on the schematic). Two causes were found in the fast
run's records.

The model's ring takes the frequency of the injected transistor ring over the four cycles before the step. At
fast that was 597.73 MHz, 0.38% below the target, because the transistor ring falls after injection starts (the
ring_drift finding) and was still falling at the step, its rising offset moving from -34.9 to +30.0 ps over the
eight cycles. The fitted lock range at fast is 0.289%, so its largest correction (28.9 ps an edge) cannot make up
the 38 ps that the slow ring loses in each half reference period. The model's ring slips by about 35 ps a cycle,
while the transistor ring holds at +68 ps from its lock offset, so the transistor's largest correction is larger
than the fit's.

The transistor ring's first edge after the step moved by 54.9 ps, not 100 ps. The front end delayed the shifted
rising edge by only 0.8 ps more than the others. In the cycles before the step, the falling injection edge pulled
the ring by about 38 ps over the following half period, and in the stepped cycle it did not (12 half periods of
837.0 ps against 833.8 ps). The low phase of the reference was 100 ps longer in that cycle, so the pull of a falling
injection edge appears to depend on the time until the next rising edge. The model corrects at the edge alone.

A second attempt, recomputed from the same transistor records with the model's ring anchored to the free-running
plan run instead (599.97 MHz), held the model in lock but gave 54.3% (worst at edge 1, -100 ps against -54.9 ps for
the transistor), and 16.2% and 14.96% at typical and slow. The bench keeps the injected anchor. A third attempt was
not made. The fit of the lock range at fast and the falling edge's pull over a lengthened low phase are open.

Lock time from reset
--------------------

Before this change the model locked from reset in 17.2 to 19.8 us at typical and left fine-search residuals up to
0.47% against half the fitted lock range of 0.19 to 0.28%. Over 120 starts a corner (band table scaled from 0.90 to
1.10 in 40 steps, N = 8, 10 and 12, seed 1) 117, 108 and 70 locked within 20 us at typical, slow and fast, and 40, 54
and 29 of those failed another check, mostly the residual (model fitted on the schematic at each corner by signoff sim
model, run with the harness of the earlier logic). Three causes were found.

The count windows read the ring to one count in 8N (1.0% at N = 12, 1.6% at N = 8), which no window that fits the
time can bring under the lock range, and they read the ring with injection off, while enabling injection moves it
by 0.04 to 0.25% (fits at fast, typical and slow). The last fine step now reads the rotation of sampler A's phase
with injection on, at two codes either side of the count estimate, and sets fine where the two rates balance. The
largest residual at the official placements fell to 0.06% (model at typical, slow and fast).

At the fast corner band 0 drives div8 to about 150 MHz during the band search, which puts 12 div8 cycles into each
divided reference period where the reference watch allowed N/2 + 6 = 10 at N = 8. ref_lost rose at every band-0
window, and the sequencer cycled between REF_HOLD and BIAS_WAIT. The watch now allows 20 cycles while the offset
calibration and the band search run, and keeps N/2 + 6 once the band is found (model at fast, N = 8).

With fewer duty decisions a bit, the duty code ended at 31 for an ideal 64 at typical, N = 12, band table scaled
by 0.915 (model). The sign bit's decisions dither at zero duty error, and a chance majority sent the next trial 32
codes (330 ps) the wrong way. There the two edges pull the ring apart, the ring slips through every phase and the
decisions mean nothing. The successive approximation was replaced by a search from 64 in steps of at most 8 codes,
halved at each change of direction, which keeps the ring locked. The same sweep then gave no duty failure at
typical or slow (model, 120 starts a corner).

With the same 120 starts the final logic locks every start at typical and slow, in 12.2 to 16.1 us with residuals up
to 0.094%, and 115 at fast, in 12.1 to 16.9 us. The five others are targets below band 31 at fine 0 (band table
scaled by 1.09 or more), where band_fail is right. The longest starts are those whose band-step preload, estimated from
counts, lands outside the lock range, so the loop takes up to 3.7 us to converge in the neighbour band, or gives up
after the 5.1 us timeout and keeps the estimate (model, fast, N = 8, band table scaled by 1.064).

Three smaller failures were met on the way. Counting the end bands over half windows made the ring that ignores the
bank read two counts apart, so the band search no longer failed in the RTL testbench (tb_ilpll_ctrl). End counts
within two counts now fail the search. At fast N = 8 the target lies just below band 31's count at mid fine (402.3
MHz), so the half window's two counts made the search fail for a band table scaled by 1.003 or more, though fine 0
reaches 368.8 MHz. A target up to 1/16 beyond an end count now takes that end band. When one side of the phase windows stayed inside the typical set's wide lock
range (7.8 MHz), the first form moved fine by the whole spread and left a residual of 1.6% (model, typical set).
That side now defers to the other side's rate, measured against the spread's two counts, which leaves 1.04% at worst
against half the set's lock range of 0.98% at N = 8 in 6 of 150 starts.

Operating point of the fits' fixture at ss, 1.14 V, -40 C
---------------------------------------------------------

The fixture that model/fit.py builds (the DCO with its bias, front end, samplers, output buffer and prescaler) had no
node shunt. At ss, 1.14 V, -40 C its operating point did not converge: ngspice stopped with "Transient op failed,
timestep too small" after 23.5 CPU seconds of gmin and source stepping (the fixture's operating-point deck run by hand
at that corner, schematic). With a 1 Tohm shunt on every node (`.option rshunt=1e12`), as the sampler and output
buffer benches have, the same deck converged in 4.8 s, and at ss, 1.14 V, 125 C it took 8.5 s instead of 12.5 s. The
fixture now carries the shunt. A deck started from the operating point of the fixture without the shunt falls back to
gmin stepping once the shunt is added, so the shunt must be in the deck that writes the nodeset as well.

With the shunt the pdr bench ran at ss, 1.14 V, -40 C and gave beta 0.604 (rising) and 0.635 (falling) at 600 MHz,
and 0.594 and 0.698 at 400 MHz, with a front-end delay of 6.72 ns from the reference edge to the injection (signoff
sim pdr --corner slow --at temp=-40, schematic). The falling edge at 400 MHz lies 0.002 inside the row's bound of
0.7, which is less than the scatter of that figure described below.

Scatter of the falling-edge response at 400 MHz
-----------------------------------------------

Three pdr bench runs at typical with the same sequence of placements gave beta 0.434, 0.467 and 0.459 for the falling
edge at 400 MHz, and lock offsets of -46.5, -43.0 and -43.8 ps, while the 600 MHz figures agreed within 0.001 and
0.07 ps (signoff sim pdr at typical before and after the node shunt, and with the runs started from the ring's saved
state, schematic). The three differ only numerically: the crossings of the first run at 400 MHz moved by under 0.5 ps
between them. Near the lock point two falling-edge points 2 ps apart in offset differ by up to 3.5 ps in correction,
so the near runs land in different places and the interpolated lock point moves. The likely cause is the ring's phase
error at 50 time steps a period, which at 400 MHz reaches about 2.5 ps a period and depends on where the reference
edges put the simulator's breakpoints. It was not confirmed with a finer step. Until it is, beta at 400 MHz carries an
uncertainty of about 0.03 and its lock offsets about 3 ps.

Loop bench CPU time
-------------------

The two-run form is meant to stay within 30 CPU minutes a corner, and the loop bench took 44.5 to 53.3. At slow the
code searches took 17.0 minutes (about 7.4 of them in the DCO fits of model/fit.py and 5.6 in the anchor run), the settling
run 16.7 and the transistor run with its plan 19.6 (signoff sim loop at slow, schematic). Every transistor run keeps
the fits' step of 50 a ring period, since the ring's simulated frequency depends on the step, so it needs about 750
points a reference cycle. The settling run needs about 360.

The DCC search runs now take a 40 ps step and end 10 ns after the second falling reference edge. At slow and code 55
this needed 4,820 Newton iterations against 15,202, and the high-time error moved from -1.85 to -1.67 ps (146.62 to
146.41 ps at code 64). An 80 ps step moved it by 3 ps, so it was not kept. The plan at the settled fine code stops at
20 ns, before its probe edge, and takes the front-end delay from the first plan. Its crossings matched those of the
full plan run to the femtosecond (slow corner, plan codes), and the two plans' delays differed by 0.06 ps in the
previous slow run.

With these two cuts the bench gave the same codes and figures as before at typical and slow: lock_held 1, spur -38.78
and -33.71 dBc at clk_out (-38.78 and -33.72 before), static offset -13.63 and -11.08 ps (-13.6 and -11.10), and the
same power (signoff sim loop, schematic). It took 45.9 CPU minutes at typical and 49.5 at slow, with a load average of
9 to 11 on the 8 cores. The code searches without the anchor run fell from 12.0 to 10.8 minutes at typical and from
11.4 to 10.5 at slow, but the other runs' CPU times moved by up to 3 minutes either way with the load, for the same
decks.

Two further cuts were tried and dropped. A 250 ps maximum step in the settling run, to 0.7 us at slow, took 77,554
Newton iterations against 66,604 at 80 ps, because the truncation error on the behavioural ring's nodes holds the
median step near 60 ps, and the rejected points rose from 3,076 to 5,359. A shorter anchor run would move the fine
code, because its estimate of the injected frequency still moves by 0.2 to 0.25 codes a reference cycle at the run's
end (anchor runs at slow and typical). By the injection model one code (84 kHz) moves the static offset by about
5 ps, beyond the 2 ps that the figures must keep. This was estimated, not run.

The settling run ends 21.5 reference cycles after the lock flag, which the 20 held cycles need. Before the flag the
fine code walks from the anchored code to the held one at 1/8 code a reference cycle (487 to 477 in 1.6 us at typical,
528 to 512 in 2.5 us at slow), and the flag rises at 2.81 and 3.10 us. Starting the run at the held code would shorten
it by about a half at typical and two thirds at slow, but it would no longer show the loop tracking out the frequency
error that the fine search leaves, so the run still starts at the anchored code.

Agreement bench, fine trimmed from an injected run
--------------------------------------------------

The third attempt starts the transistor deck the way the loop holds it. A locked loop trims fine until the sampled
phase balances, which leaves the injected ring near the middle of its lock range rather than at its edge. The bench
now runs the step deck without its step up to rising edge 8 (the anchor run), takes the injected frequency from the
unpulled ring periods of the last four cycles, and moves fine by the fitted gain to bring it to the target. The
step run follows at that code, and the model's ring is anchored to the injected frequency of the step run as
before.

At fast the anchor run gave 597.73 MHz at fine 438 (-131% of the fitted lock range), fine moved to 461, and the
step run held the injected ring at 600.02 MHz (+1.2% of the lock range). The figure fell from 143% to 15.93% (worst
at edge 10). The transistor's first edge after the step moved 92.0 ps against the model's 100.0 ps, so the 54.9 ps
of the earlier run came from the ring sitting beyond its lock range and not from the front end. The injector's
edges show a true phase step (rising edges 20.1008 ns apart at the step, falling edges 20.100 ns apart one half
period later), as do the model's injection edges (every edge from 941.1 ns on 100 ps later in the typical model
log), so neither the step nor the model's front end was changed.

At typical the anchor run gave 599.09 MHz at fine 468 (-41% of the lock range), fine moved to 478, the step run
held 600.01 MHz (+0.6%), and the figure was 12.01% (worst at edge 10), against 9.37% with the ring left at -41%. At
slow the anchor run gave 600.44 MHz at fine 528 (+20%), fine moved to 523, the step run held 600.00 MHz (+0.1%),
and the figure was 15.30% (worst at edge 0, -115.3 ps against -100.0 ps), against 14.96% before.

The worst edge at fast and typical is the last one kept, where the transistor ring reads +19.2 and +14.9 ps against
the model's +3.3 and +2.9 ps. This appears to be a residue of the start, not of the step. The ring's start phase
comes from the plan run at the fitted fine code, and at fine 461 the free ring runs 0.38% faster, so the first
injection found it 63 ps early (-98.5 ps against the fitted lock offset of -35.1 ps). It was still pulling in at
the step (rising offsets -49.2, -40.8 and -35.9 ps on the last three edges before it), and the transistor response
carries that drift on top of the step's. At typical the first injection found the ring 25.6 ps early, and its
rising offsets were still moving by 3 to 4 ps a cycle at the step (-51.4, -47.4 and -44.6 ps). A plan run at the
trimmed code would remove it for about 1.5 CPU minutes more. It was not run.

The anchor run cost 5.2, 4.8 and 3.1 CPU minutes at fast, typical and slow. The whole bench took 31.5, 28.2 and
24.4 CPU minutes (16.5, 15.1 and 15.2 in the fits, 8.2, 6.8 and 5.3 in the step run, the rest in the anchor and plan
runs).
Every figure here comes from signoff sim agree at each corner on the schematic, with the model fitted on the
schematic (runs agree2-fast, agree2-typical and agree2-slow).

CI time
-------

A clean-clone CI run of c24fd7a took 86.7 minutes of wall time and 463.8 CPU minutes on 8 cores, against 30 minutes
and 180 CPU minutes. On a 2-core machine it would need about 232 minutes, past CI's 120. By bench (CPU minutes, CI
signoff run, schematic): loop 130 over its three corners, agree 71, model 50, sampler 45 (40 runs), frontend 39
(eight corners and crossings), pdr 36, dco about 18, and the three planted faults about 65.

Three cuts were made and recorded above. The fits' CPU fell by 9 to 14% (one cached free-ring run per code, runs
restarted from saved states, the node shunt). The sampler bench's trials stop on the latch difference, which took
0.74 of the Newton iterations. The loop bench's DCC search and second plan were shortened, about 2 CPU minutes a
corner (Loop bench CPU time). Together they removed about 45 CPU minutes, while the agreement bench and the lock-time
logic added more.

The time of every transistor run is set by device evaluation. The free-ring run of the fits' fixture at slow
(ring_b2_f512, 22 ns, 492 PSP devices) took 15.9 s, of which 12.4 s was the matrix load, 0.5 s factoring and 0.2 s
solving, with 2,807 Newton iterations over 674 time points and none rejected (ngspice `rusage all`, run by hand on the
CI run's deck). The time points are set by the largest step of 50 a ring period, below which the ring's simulated
frequency stops moving by more than 0.1%. The same deck with KLU took 19.6 s instead of 15.9 s. A looser vntol
(1e-5), reltol (2e-3), abstol (1e-9) or chgtol changed the iterations by at most 5% (2,654 to 3,190), and gear
integration took 3,083. Each run also spends about 2.9 s reading and expanding the kit's model libraries, which over
the 420 or so fit runs of a CI run is about 20 CPU minutes.

So the CPU follows the simulated transistor time that the rows need. Benches share no results, so four of them (model,
pdr, agree and loop) fit the DCO, the realignment factor and the samplers at each corner, 6 to 16 CPU minutes each, and
the jitter fault repeats the model bench at slow. Meeting 180 CPU minutes would need these runs shared, the loop's
transistor and settling runs shortened below what the two-run form shows, or fewer corners and samples than the
locked rows ask, and each of those weakens a row or breaks a rule. The time stays in signoff/pending (ci_time).

Drawn core: N-wells read as pnp devices
---------------------------------------

The first drawing of the core gave each single-finger PMOS (the six latch devices and the enable inverter) its
generator's own N-well, 1.43 um wide. Magic reads an N-well narrower than 2.28 um that holds p+ as the emitter
island of a pnpMPA, so LVS found seven pnpMPA devices in place of those transistors. Every PMOS well is now at least
2.4 um wide and high. The well taps were first drawn on Magic's ntap layer, which its GDS output turns into nBuLay,
and DRC failed NBL.b. They are now drawn as nsd and psd diffusion (signoff run signoff/dco_core.toml --only lvs,drc).

Drawn core: ring-node wiring
----------------------------

The first drawing of the core put 78 to 88 fF of wiring on each ring node (Magic extraction, capacitance only). The
node tracks sat at the minimum pitch of 0.45 um, so neighbouring nodes coupled by 12 to 25 fF, and every track ran to
joiners at the left end of the channel. The generator's full-height Metal2 on each source and drain stripe added
about 0.8 fF for each pair of neighbouring stripes of a 3 um finger, which is 3 to 5 fF on each node from the
stage drivers alone. The ring-node tracks were moved to a 1 um pitch, the joiners into gaps inside each node's
span, and the stripes left on Metal1 with Metal2 straps across them. Each node now carries 31 to 41 fF (p1 40.5,
n1 41.3, p2 32.0, n2 33.1, p3 30.7, n3 31.8), with 331 fF of wiring in the whole cell (signoff extract
signoff/dco_core.toml).

Core bench: falling injection off its place
-------------------------------------------

The core bench first measured the drawn core with the two-edge runs of the phase-domain response in model/fit.py.
On the extracted core the falling injection of the first run near the lock point landed 63.6, 74.7 and 51.2 ps from
its place at typical, slow and fast in all three attempts, over the 40 ps that the slope window allows, so the bench
failed at every corner (signoff run signoff/dco_core.toml). The cause was not found. The bench now places one rising
injection a run and reads it with the same edge_response and slope functions, and its runs near the lock point
landed within 15 ps of their place at all three corners.

Reference spur of the full transistor loop
------------------------------------------

The first full transistor loop on the merged cells locked at typical (lock flag at 2.81 us, 21 reference cycles held
to the end) with a phase wander of 1.1 ps peak to peak over its held cycles, a static offset of +2.5 ps and a spur of
-34.9 dBc at clk_out, which misses the stretch goal of -35 dBc (make loop-full, typical, schematic, 61.3 CPU minutes
for the transistor run and 77.9 for the bench). The two-run form gave -38.8 dBc from the rising start (CI signoff run
of c24fd7a) and -41.7 dBc from the falling start at typical.

The loop settles where the sampler's decisions balance, about 2.5 ps after the injection crossing. The injector
corrects nothing with the ring 48.0 ps before that crossing (the fitted lock offset at typical), so in the full loop
the ring sits about 51 ps from the injector's null. From INJECT the loop walked fine from the anchored code 487 down
to 474 and 475 while the sampler called the ring early, and the ring then ran its unpulled periods at 1671.0 ps, 0.26%
slow. The periods that follow the rising and falling injection edges were cut by 22.4 and 21.5 ps and the ones before
them by 4 to 5 ps. The 27 ps cut in each half reference period is beta 0.525 times the 51 ps. The transistor run of
the two-run form starts 40 ps before the settling run's lock point and lasts 20 reference cycles, in which the
integral path moves fine by about one code. Its ring therefore stays between the injector's null and the sampler's
balance (static offsets of -13.6 ps and -16.9 ps), and its spur comes out 4 to 7 dB lower than the loop holds.

No fix was made. The sampler's balance must be moved to the injector's null, or the null to the sampler, as the design
review's finding on the sampler's instant asks at every corner. Note that the static offset against the injection
crossing does not show this error, because the lock offset is not at that crossing.

Ring fall after the loop bench's start
--------------------------------------

The fall of about 0.4% that the transistor ring showed once injected (see "Transistor ring slower than the settling
run's ring") does not come from the injection. The loop bench's anchor and transistor runs start the ring at time zero
from an operating point with its nodes held static, where vring sits 38 mV above the level that the running ring holds
(0.830 against 0.792 V at typical), and the first injection follows 17 ns later. As the ring starts, vring falls
within about 1 ns, and the header's drain overlap pulls the DAC's mirror gate down by 0.65 mV (0.66695 to 0.66630 V).
The gate then relaxes back to iref, with a time constant of 0.10 us while the start-up bypass is closed and about 0.4
us while it is open, and the ring slows with it (0.72% per mV of gate voltage at typical, 0.43% at slow and 0.75% at
fast).

benches/drift.py reproduces the anchor run in the fits' fixture at a fixed code, with the same start, the first
injection about 17 ns later and the bypass closed for the first 212 ns. It takes the ring's frequency from the periods
that hold no injection edge, as the anchor run does, in 30 ns windows from the first injection to 450 ns. It is a
diagnostic and is not part of signoff/ilpll.toml. It was run by signoff sim through a configuration outside the
project that includes signoff/ilpll.toml and adds the script as a bench (runs drift-bench-typ, drift-bench-typ492,
drift-bench-slow and drift-bench-fast, and drift-free2-typ and drift-holdgate2-typ for the diagnostics). Every figure
below is from the schematic, at band 6, fine 467 at typical where no code is given.

.. list-table::
   :header-rows: 1

   * - run (typical)
     - first window
     - end (450 ns)
     - gate moved
   * - static start, injected (the anchor run's conditions)
     - 599.92 MHz
     - 597.89 MHz
     - +0.47 mV
   * - static start, no reference
     - 600.45 MHz
     - 597.87 MHz
     - +0.55 mV
   * - static start, injected, mirror gate held at 0.66694 V by an ideal source
     - 597.76 MHz
     - 597.96 MHz
     - 0
   * - vring started at its running level, injected
     - 597.52 MHz
     - 597.65 MHz
     - +0.04 mV

A first form of the script, with windows counted from time zero, gave the same picture: 600.45 to 597.84 MHz with no
reference at all (fitted time constant 113 ns), and, with the bypass open throughout, 600.52 to 598.88 MHz over the
345 ns before the first injection and on to 598.06 MHz at 795 ns, with no step where the injection began (fitted time
constant 0.41 us). Holding the gate removes the fall, so the gate is the node that carries it. In the first form's
injected run with the anchor run's start, vring (-1.6 mV), iref (+0.2 mV, through the closed bypass) and the ring's
common mode (-0.8 mV) moved with the gate, and the injector's middle nodes showed no trend beyond 0.5 mV of scatter.
The supply is an ideal source in the fixture and in the loop bench's deck, so it can carry none of this.

Started with vring at the level that the first run ends on, and with the ring's high nodes at that level rather than
at 0.7 vdd (nodes above vring drive charge back into it as the ring starts), the ring moves far less. The table gives
the change from the first window to the end (positive for a fall) and the peak-to-peak spread of the windows.

.. list-table::
   :header-rows: 1

   * - corner, code
     - static start, change
     - running start, change
     - running start, spread
   * - typical, band 6, fine 467
     - 0.339%
     - -0.021%
     - 0.060%
   * - typical, band 6, fine 492
     - 0.336%
     - -0.021%
     - 0.058%
   * - slow, band 2, fine 528
     - 0.113%
     - -0.054%
     - 0.083%
   * - fast, band 15, fine 474
     - 0.462%
     - 0.017%
     - 0.041%

Two small steps remain. The first window reads 0.02 to 0.08% low while the ring's waveform settles after its start,
which the run with the gate held shows as well. When the bypass opens at 212 ns the gate steps by +0.03 to +0.05 mV as
its switches turn off and stays there, and the ring steps by -0.02 to -0.03%. At fast and fine 438 the settled ring
runs 0.6% below 600 MHz, beyond the lock range, and its windows spread by 0.106% as it slips against the injection.

The fall is therefore an artefact of the benches' start, not a fault of a cell. On the chip the ring starts during
BIAS_WAIT with the bypass closed, 1.28 us (about 12 time constants) before the band search, and the bypass opens
before any search. No cell was changed. The remedy belongs in the loop bench's anchor and transistor runs and the
agreement bench's runs, which were not changed here: start vring at the running ring's level in the initial
conditions, with the ring's high nodes at that level too. About 1.7% of a vring error reaches the gate, so a level
taken from the plan run within 3 mV would keep the kick near 0.05 mV and the ring within about 0.04% at typical
(estimated from these runs, not run). The fits' free-running runs in model/fit.py also read the ring 6 to 12 cycles
after a static start with the bypass open. At typical the first 30 ns of such a run read 600.52 MHz where the same
code settles near 597.7 MHz, so the fitted codes sit about 0.45% (about 29 codes) below the settled ring. The anchor
runs take this out for the loop and agreement benches.

Controller place and route
--------------------------

The first flow run mapped ilpll_ctrl for area (18,044 cells, 45% utilisation, placement density 0.62). After
global routing the timing repair stopped at -0.104 ns of setup slack at the slow corner on ``filter.fine[6]``. The
path starts at ``early_cross``, which settles 1.5 ns after the falling edge of clk_logic, and runs through the
crossing sign and the loop filter's shifted step, two sums and two clamps to the rising edge. That leaves half a
clk_logic period, less the sampler's delay, for about 9 ns of logic at the slow corner. Pin access took about 9 CPU
minutes in global routing and again in detailed routing, and the first pass of the detailed router still had 2,629
violations at 80%, so the run was stopped (hand run of the flow's make step).

The second run mapped for speed (19,331 cells) at 35% utilisation and density 0.5 to shorten the detailed routing.
Timing repair after the clock tree met setup and hold at both corners, but after global routing it stopped at
-0.374 ns on ``filter.fine[3]`` with the global router's parasitics. The first pass of the detailed router took
19.9 CPU minutes and left 5,768 violations (mostly Metal2 spacing and shorts), and the second 16.3 CPU minutes and
left 2,186 (signoff sim flow). The third pass left 1,916 and the
fourth 0. Three antenna violations were repaired with diodes and routed again, and the
block ended with 0 detailed-route and 0 antenna violations. The whole flow took 108.8 CPU minutes (61 minutes on two
cores), 44 of them in detailed routing.

Timed on the routed block with the PDK's OpenRCX rules, the slacks were -3.80 ns setup and +0.31 ns hold at the slow
corner (maximum RC) and +0.83 ns setup and +0.11 ns hold at the fast corner (minimum RC). The slow miss is on a
different path from the one the flow repaired: the fine search's interpolation, from ``fines.flips_above[2]``
through the multipliers into the divider's start value at ``fines.interpolation.remainder[22]``, with 23.3 ns of
data path in the 20 ns period.
The APB read path to ``prdata`` misses by up to 0.85 ns at slow as well.
Several nets on the divider path carry 0.1 to 0.22 pF with slews up to 3.2 ns, above the library's limit. The PDK's rules give
Metal2 about four times the coupling capacitance at minimum spacing of the platform's rules, which the flow's wire
estimates are fitted to, so the flow neither buffered these nets nor saw the path. flow/report.tcl run by hand on the
same routed block with the platform's rules gave +0.077 ns at slow (signoff sim flow of e4a85d7, and the hand run).

The next attempt gives the flow layer RC values fitted to the PDK's maximum rules (``LAYER_PARASITICS_FILE``), so
that repair_design and repair_timing see the heavier wires. It was not run. The path can also be cut in the RTL: the
numerator that the divider loads at its start comes straight from two chained multipliers in fine_search.sv
(``weight_above`` and ``phase_sum`` from the flip counts), and a register on those products one cycle ahead of the
start would split it.

Full transistor loop at slow
----------------------------

The full transistor loop was also run at slow, through a copy of signoff/ilpll.toml whose loop bench may take 200
minutes (LOOP_FORM=full signoff sim loop --corner slow, schematic, 85 CPU minutes). The lock flag rose at 3.91 us,
later than the bench's 4 us run allows for its 20 held cycles, so the run ended at the flag and lock_held reads 0
with no held cycle. Over the run's last cycles, with the fine code still settling, the spur at clk_out was -32.6 dBc
(-33.9 dBc at p1 - n1, -33.5 dBc at p2 - n2), against -33.7 dBc from the two-run form, with a static offset of -3.2
ps against the injector's null at -66 ps and 1.97 mW. The same deck run again by hand with its stop moved to 4.7 us
(ngspice on the bench's deck, 78 CPU minutes) held lock for 21 reference cycles with the right count and
correction sign, a phase wander of 2.5 ps, and a spur of -32.56 dBc at clk_out (-33.94 dBc at p1 - n1, -33.46 dBc at
p2 - n2) over its held cycles. The slow corner therefore meets the -32 dBc row by 0.56 dB once the loop holds the
ring at the sampler's balance, against the 1.7 dB that the two-run form shows.

Front-end bench load
--------------------

The front-end bench loaded inj and injb with the three sampler cells and the stopped ring core, although it needs
them only as a load. Every latch regenerated at each injection edge, and the full code sweep took 15.1 CPU minutes at
typical and 11.7 at fast (signoff sim frontend, schematic, on a machine shared with other runs). The bench now loads
the injection clocks with copies of the devices on the clock pins, at the cells' sizes and with the same wire loads:

- in each sampler, the clock inverters MG1 to MG4 and the sampling switches MSP, MSN, MDP and MDN, with the switches
  on the input levels,
- in dco_core, both injector paths (MNSa1 to CIb) and the 24 ring transistors with vring at 0 V, without the dummy
  injectors and the enable inverter.

The ring transistors stay because they hold p1 and n1. With p1 and n1 grounded the crossing skew fell by 0.06 ps at
typical, 0.13 ps in the three-code run at ff, 1.14 V, −40 °C and 0.17 ps at fast. FRONTEND_LOAD=cells restores the
sampler cells and the whole core, and FRONTEND_LOAD=samplers keeps the whole core with the samplers' clock pins. The
loads now have their own supply, so power_uw is the power of the DCC and s2d alone and no longer includes the
samplers.

Decks that differ only in the order of their lines repeat every figure exactly. The spread was therefore taken from a
change that cannot reach the clock pins, the full load with the samplers' output stages (MS1 to MS8) left out. It
moved single codes by up to 0.53 ps and dcc_lengthen_ps by 0.76 ps, because the time steps fall differently around
each edge. A 1 aF capacitor on inj_a moved single codes by up to 0.35 ps.

=================== ========= ================= ========== ==================
figure (typical)    full load samplers as clock clock pins full load less the
                              pins, core whole  (bench)    samplers' output
                                                           stages
=================== ========= ================= ========== ==================
dcc_shorten_ps      680.77    680.82            680.83     680.58
dcc_lengthen_ps     617.88    618.38            618.12     618.64
inj_high_code0_ps   10054.58  10054.56          10054.57   10054.35
inj_cross_skew_ps   3.28      3.28              3.29       3.28
dcc_step_max_ps     18.23     18.12             18.13      17.81
dcc_step_min_ps     6.24      6.27              6.20       6.25
CPU minutes         15.1      7.3               3.9        11.4
=================== ========= ================= ========== ==================

=================== ========= ==========
figure (fast)       full load clock pins
                              (bench)
=================== ========= ==========
dcc_shorten_ps      633.72    633.69
dcc_lengthen_ps     525.01    524.77
inj_high_code0_ps   10015.34  10015.34
inj_cross_skew_ps   2.84      2.80
dcc_step_max_ps     18.39     18.37
dcc_step_min_ps     4.82      4.86
CPU minutes         11.7      3.4
=================== ========= ==========

The columns are signoff sim frontend at each corner (schematic), except the last column at typical, which is an
ngspice run of the bench's typical deck. The middle column at typical was run with an earlier sampler fixture that
also held the input switches, hold devices and reset gates. Every figure of the bench moved by less than the spread
above, and by at most 0.24 ps.

Over every row's corner and crossing the bench took 11.0 CPU minutes (signoff sim frontend, schematic), of which
10.3 were the three full sweeps. That is over the 8 CPU minutes planned for the bench on this machine. Its worst
figures were dcc_shorten_ps 633.7 ps and dcc_lengthen_ps 524.8 ps at fast, dcc_step_max_ps 18.38 ps at slow,
dcc_step_min_ps 4.86 ps at fast, 345.1 and 357.6 ps at ff, 1.14 V, 125 °C, and 358.9 and 401.7 ps with slow
transistors and fast passives at 125 °C. The full load was not run at slow or at the crossings.

DCO bench static loads
----------------------

The DCO bench's runs without injection edges carried the samplers' trim banks and output stages, which see no signal
while the injection clocks are held. Those runs now use the sampler cell less its trim bank (MTD0P to MTR2) and
output stage (MS1 to MS8). The start run at the 600 MHz code, whose injection clocks toggle, keeps the whole cells,
because there the latches regenerate and the cut moved the frequency by 0.005%. DCO_LOAD=cells keeps the whole cells
in every run.

On one deck with the same start (dco_600_fine+64 at typical) the cut left the frequency at 601.581714 MHz. The output
buffer and the prescaler stay, since they set the ring's frequency. Leaving out the prescaler moved it by 0.014%, the
prescaler's second and third stages by 0.002%, and the output buffer past its gain stage by 0.09%. Holding the gates
of the samplers' input switches at the rail instead of the short inverter's output moved it by 0.015%.

The band sweeps take each group's time step from the frequencies measured before, and measure one cycle a band, so
their high end moves with the start. In the first group of the high sweep at typical, a change of 3 uV in the ring's
start with the whole cells moved single bands by up to 0.04%, and the cut with the same start by up to 0.03%.

================== ============== ============== ================
figure (typical)   whole cells    static loads   change
================== ============== ============== ================
f_min_mhz          249.588        249.588        0
f_max_mhz          934.987        934.949        −0.004%
overlap_min_pct    52.71          52.81          +0.10
fine_over_step     2.1848         2.1826         −0.10%
f_600_mhz          600.626        600.608        −0.003%
kdco_khz_per_code  88.599         88.601         +0.002%
inj_shift_pct      0.11457        0.11457        0
ring_drift_pct     0.009067       0.009067       0
CPU minutes        6.64           5.60           −16%
================== ============== ============== ================

The columns are signoff sim dco at typical with DCO_LOAD=cells and with the bench's default (schematic). The whole
cells repeat the figures of the bench before the change exactly. The band sweeps took 4.80 and 3.77 CPU minutes, the
600 MHz runs 0.95 and 0.87 and the DAC runs 0.89 and 0.96.

At the two crossings the bench was run once with each load (signoff sim dco --corner slow --at temp=-40 and
--corner fast --at temp=125, schematic).

==================== ============== ============== ============== ==============
figure               ss, 1.14 V,    ss, 1.14 V,    ff, 1.26 V,    ff, 1.26 V,
                     −40 °C, whole  −40 °C, static 125 °C, whole  125 °C, static
                     cells          loads          cells          loads
==================== ============== ============== ============== ==============
f_max_mhz            658.94         659.00         1305.57        1305.54
f_min_mhz            156.06         156.06         402.40         402.38
overlap_min_pct      43.76          43.52          56.82          56.99
code_600_fine        387            384            434            433
f_600_mhz            585.36         585.08         601.38         601.27
inj_shift_pct        0.139          0.146          0.046          0.042
ring_drift_pct       0.0173         0.0174         0.0650         0.0649
CPU minutes          6.82           5.86           6.20           5.50
==================== ============== ============== ============== ==============

The high end at ss, 1.14 V, −40 °C meets its row by 59 MHz, and the low end at ff, 1.26 V, 125 °C still misses by
2.4 MHz, as before. The 600 MHz code moved by three and one fine codes with the band tables, which accounts for the
change of f_600_mhz (81 to 88 kHz a code). With about 5.7 CPU minutes a run, the five runs of the DCO rows come to about
28 CPU minutes on this machine, over the 24 planned. The slow and fast corners were not run.

CPU of the fits
---------------

The fits' runs without a reference now use a quiet fixture. These are the code search, the band table, the fine
shape, the fine step, and the temperature and injection-enable runs. The quiet fixture holds inj and injb through
100 ohm at the levels that the front end gives with the reference low. It leaves out the DCC, the
single-to-differential converter, the samplers' trim plates and output latches, the output buffer's serializer driver
with its 200 fF pin, and the prescaler. The bank stays, and so do the samplers' input and sampling switches with the
latch's input pair and the output buffer's input stages. At the 600 MHz code at typical (band 6, fine 468) the quiet
ring ran at 600.0070 MHz against 600.0159 MHz loaded, a change of -0.0015% or a tenth of a fine code, in 17.7 CPU
seconds instead of 26.8. The same ring with the front end held but the samplers and the output buffer whole ran at
600.0462 MHz (hand runs through model/fit.py, schematic).

The runs with a reference keep the loaded fixture, and so does the free ring that anchors them. Its crossings place
the realignment points, so a quiet anchor moves the points and the fit with them. With a quiet anchor the reach points
moved by 0.2 to 0.8 ps, the near points at 400 MHz by up to 8.6 ps, and beta_400_fall went from 0.459 to 0.470
(signoff sim pdr at typical, schematic). The loaded ring at the 600 MHz code also serves the sampler fit and the
prescaler delay.

The saved operating point now leaves free every node that follows the code (the band and fine pins and their
drives, the DAC and the bank). From the saved levels of band 16 at fine 512, band 0 at fine 0 took 1,605 Newton
iterations and 12.1 s to its operating point. Without them it took 187 iterations and 2.0 s, and the ring's
frequency agreed to within 1e-9 (hand runs of the model bench's deck at typical).

The sampler fit's clock now comes at 1 ns instead of 3 ns. The sine pair and the clock start at their steady levels.
The flips moved by at most one step of the search (0.1 ps), the offset went from 0.719 to 0.656 ps and the trim step
stayed at 0.465 ps (signoff sim model at typical, schematic).

The ring's start was not changed. The fits read the ring over cycles 6 to 12 after a static start, and over those
cycles the ring's frequency still rises by about 0.01% a cycle. At band 6, fine 468 at typical it went from
599.25 MHz in cycle 1 to 600.01 MHz over cycles 6 to 12 and 600.38 MHz in cycle 28. With vring and the DAC mirror gate
started at the levels that the static start reached in cycle 6 (0.7928 V and 0.66635 V), the rise was the same, and
cycles 6 to 12 read 599.81 MHz, 0.034% lower (hand runs of the quiet fixture through model/fit.py, schematic). That
rise is therefore not the vring start. It follows the bank's plates behind open switches, which start at their
static levels and charge over tens of cycles. In a repeat of the static start the plate of bit 0 on p2 rose from 0.908 to 1.145 V by
cycle 12, that of bit 3 on p2 from 0.773 V to 1.024 V and that of bit 4 on p3 fell from 1.557 V to 1.326 V, both still
moving in cycle 28, while vring moved by 0.3 mV. A shorter wait, or a start of vring and the gate alone at their
running levels, would move every fitted frequency.

.. list-table:: Fits' figures and CPU at typical (signoff sim on 908d8e9 and on e5c8fda, schematic)
   :header-rows: 1

   * - figure
     - before
     - after
   * - pdr: beta_600 (rise, fall)
     - 0.52541 (0.52541, 0.50375)
     - 0.52542 (0.52542, 0.50375)
   * - pdr: beta_400 (rise, fall)
     - 0.45569 (0.45569, 0.45948)
     - 0.45564 (0.45564, 0.45957)
   * - pdr: lock range at 600 and 400 MHz
     - 0.37047%, 0.42186%
     - 0.37046%, 0.42187%
   * - pdr: lock offsets at 600 MHz (rise, fall)
     - -47.956, -44.626 ps
     - -47.956, -44.626 ps
   * - pdr: lock offsets at 400 MHz (rise, fall)
     - -52.421, -43.750 ps
     - -52.420, -43.750 ps
   * - codes (600 and 400 MHz)
     - band 6, fine 468; band 16, fine 449
     - the same
   * - frequency at the code (600 and 400 MHz)
     - 600.02, 400.03 MHz
     - 600.01, 400.01 MHz
   * - kdco at 600 and 400 MHz
     - 92.236, 60.747 kHz a code
     - 92.174, 60.629 kHz a code
   * - model: band 0 low, band 31 low, band 0 high
     - 783.20, 251.49, 918.99 MHz
     - 783.22, 251.47, 919.01 MHz
   * - model: injection-enable shift, temperature coefficient
     - -0.099099%, 5.5711e-4 per K
     - -0.099878%, 5.5676e-4 per K
   * - model: sampler offset, trim step, skew, delay
     - 0.71874, 0.46484, 46.942, 723.23 ps
     - 0.65624, 0.46484, 46.907, 722.87 ps
   * - model: cross lead, prescaler delay, DCC step
     - 0.33978 UI, 227.38 ps, 10.251 ps
     - 0.33978 UI, 227.38 ps, 10.251 ps
   * - model: lock time (worst of six starts)
     - 13.09 us
     - 13.67 us
   * - pdr CPU
     - 14.86 minutes
     - 11.37 minutes
   * - model CPU (fits)
     - 18.8 (18.7) minutes
     - 10.8 (10.8) minutes

The machine carried other runs during both, and the realignment runs, which did not change, took 20% more CPU before
than after. At the same load the cut is about 8% of the pdr bench and 30% of the model bench. The realignment's
22 runs alone take 8 to 10 CPU minutes of the pdr bench, so it stays above its budget of 9. The lock time moved by
0.6 us with the sampler offset (N = 8 with the target between bands, 12.99 to 13.67 us) and stays well below the
17.89 us that a scan of target placements and seeds reached (Review of the calibrating loop, G7).

At slow both benches were run before and after the change (signoff sim at slow, schematic, the first on 908d8e9).
The codes stayed at band 2, fine 528 and band 9, fine 396, and every realignment figure was the same to the printed
digits (beta_600 0.52623, beta_400 0.48111 and 0.48110, lock ranges 0.37098% and 0.50307%, lock offsets -66.300 and
-65.743 ps). kdco at 600 MHz went from 83.674 to 83.600 kHz a code, band 0 high from 734.75 to 734.81 MHz, the
injection-enable shift from -0.25205% to -0.25422% and the temperature coefficient from 1.0444e-3 to 1.0480e-3 per K.
The sampler offset went from 0.65625 to 0.59374 ps and the trim step from 0.45703 to 0.46484 ps, one step of the
search each. The lock time went from 13.35 to 13.55 us and the jitter estimate from 3.115 to 3.114 ps. The pdr bench
took 11.2 CPU minutes before and 11.8 after, and the model bench 19.7 before (14.1 for the fits) and 16.5 after
(11.3). The after runs shared the machine with two more runs, and their realignment runs took 11% more CPU than the
same runs before, so the pdr bench gained little at slow, where the loaded ring at each code costs about as much as
its quiet runs save.

The fast corner, and the agreement, loop and core benches, which use the same fits, were not run.

Sampler bench cost
------------------

The sampler bench took 45 CPU minutes for its 40 runs in the last CI signoff run, against 30 budgeted. Most of a run
went to the trials, 18 to 20 of them, each started from the edge run's state with the front end, the stopped ring core
and three full samplers, at about 2.8 CPU seconds a trial. Samplers B and C are now a copy of the sampler cell without
its latch, trim devices and output stage, built from the netlisted cell when the bench starts. The copy keeps every
device on the clock, the short line and the ring pair, and B's and C's decisions were never read. The ring run keeps
the full cells.

The change was compared on the same machine by ``signoff sim signoff/ilpll.toml sampler --corner typical --samples 10``
before and after (schematic), which also runs the cold crossing row at typical, 20 runs in all.

.. list-table::
   :header-rows: 1

   * - CPU seconds a run (mean of 10)
     - before
     - after
   * - typical: ring, edge, trials
     - 14.7, 7.1, 63.9
     - 13.8, 4.7, 38.6
   * - typical, whole run
     - 85.8
     - 57.1
   * - typical at -40 °C, whole run
     - 82.0
     - 54.9

The 20 runs took 28.0 CPU minutes before and 18.7 after. The whole bench after the change, ``signoff sim
signoff/ilpll.toml sampler`` with its 40 runs, took 35.7 CPU minutes on this machine while other runs shared it (49,
53, 49 and 60 CPU seconds a run at typical, slow, fast and ss, 1.14 V, -40 °C). Scaled by the paired typical runs,
that is about 30 CPU minutes against the 45 of the CI signoff run, an estimate until CI runs it.

Eighteen of the 20 paired samples kept their trim code, and their offsets moved by at most 0.08 ps. Two samples moved
by one code, because their shorted-input balance lies at a code step. Typical sample 7 went from code 32 to 33, its
trimmed offset from 6.33 to 5.56 ps and its raw offset from 7.46 to 4.50 ps. The cold sample 6 went from 22 to 23 and
from 1.17 to 1.21 ps. The raw search brackets its flip to 3 ps and the trimmed search to 0.75 ps, so a flip that sits
at a trial point moves by a whole bracket for a shift of 0.02 ps.

.. list-table::
   :header-rows: 1

   * - worst trimmed offset of 10 samples
     - before
     - after
   * - typical
     - 6.33 ps (CI signoff run, and the paired run)
     - 5.56 ps
   * - slow
     - 5.67 ps (CI signoff run)
     - 5.60 ps
   * - fast
     - 3.05 ps (CI signoff run)
     - 3.13 ps
   * - ss, 1.14 V, -40 °C
     - 5.33 ps (CI signoff run)
     - 5.60 ps

The trim was not moved into one run. A swept run in the trial fixture needs a reference period for each code, and
20 ns of that fixture cost 5.7 CPU seconds with the ring pair held still (14.3 with it running), against 2.8 for a
trial from the edge run's state (hand runs of typical sample 1's deck). A small fixture with sampler A clocked from a
source with the measured injection edge, or with the recorded edge, cost 6 to 8 CPU seconds for the six codes but
gave code 23 where the trials give 20 on typical sample 1, and 24 with B and C on the same short line and a 5 ns
clock. The shorted-input code therefore depends on the fixture by 3 to 4 codes (about 1.5 to 2 ps). offset_cal through
d_cosim needs 16 decisions a bit, about 2.5 us of simulation, and was not run.

The ring run was left as it is. With its three samplers as load copies it took 21 against 14 CPU seconds and the
ring moved by 0.005% (hand runs of typical samples 1 and 7). Its operating point takes 7.8 of its 14 CPU seconds, because the
prescaler's dynamic nodes have no DC path except the 1 Tohm shunt. Dropping the stopped ring devices from the core saved a third of
the trials' CPU in a hand run of typical sample 1's trial deck, but moved its trim code from 20 to 31, so it was not
kept.

Loop bench started from the running ring
----------------------------------------

The loop bench's transistor decks (plan, replan, transistor and full runs) start from the node voltages of the whole
top at the end of a start run, which runs the top for 64 ns from the static operating point with the reference
starting at 24 ns, so the saved state follows two reference cycles of injection. The DAC mirror's gate and input (xdco.xdac.gate and iref) are set back to their operating point, which is also
their mean level in the running ring, plus the ripple that vring puts on them at the saved instant. The DAC's switch
nodes are left to the operating point, because the later runs use other fine codes. With every other node given, the
operating point of the plan, replan and transistor runs converges without gmin or source stepping, which only the
start run still goes through. The injected anchor run is removed, and the settling run's behavioural ring takes its frequency from the
plan run. The start and plan runs go on beside the injection fits.

Both corrections of the start were needed. After a 12 ns start run with the gate alone set back, the ring without a
reference moved by 0.055% over the next 100 ns, because the saved instant fell on a vring peak 8.2 mV above its mean
and the gate then settled 0.15 mV low. With the ripple added the gate held within 0.005 mV of its operating point, but
the ring still rose from 597.51 to 598.11 MHz over 50 ns while the floating plates of the switched-off bank units
moved by up to 190 mV towards their running levels. After a 64 ns start run the ring stayed between 598.097 and
598.146 MHz for 100 ns. These were hand runs of the bench's decks at band 6, fine 468, typical, schematic. The anchor
run of the unchanged bench read 598.12 MHz at fine 467 and was still falling by 0.02 MHz every 40 ns at its end.

.. list-table::
   :header-rows: 1

   * - figure (loop bench, schematic)
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
   * - codes (band, fine, trim, DCC code)
     - 6, 468, 30, 61
     - 6, 468, 30, 61
     - 2, 528, 29, 55
     - 2, 528, 29, 55
     - 15, 438, 30, 63
     - 15, 438, 30, 63
   * - ring frequency for the settling run at the fitted code
     - 598.20 MHz (anchor run)
     - 598.15 MHz (plan run)
     -
     - 599.73 MHz (plan run)
     -
     - 596.96 MHz (plan run)
   * - settle_fine_held
     - 477
     - 478
     -
     - 515
     -
     - 462
   * - settling run lock flag
     - 2.81 us
     - 2.81 us
     -
     - 3.10 us
     - 2.81 us
     - 2.81 us
   * - lock_held, count, correction sign
     - 1, every cycle N, +1
     - 1, every cycle N, +1
     - 1
     - 1, every cycle N, +1
     - 1
     - 1, every cycle N, +1
   * - static offset from the injection crossing
     - −13.6 ps
     - −7.2 ps
     - −11.1 ps
     - −20.1 ps
     - −10.4 ps
     - +0.9 ps
   * - spur at clk_out (p1 − n1, p2 − n2)
     - −38.8 dBc (−39.6, −39.6)
     - −37.0 dBc (−38.1, −37.9)
     - −33.7 dBc (−35.0, −34.6)
     - −34.3 dBc (−35.1, −35.0)
     - −43.4 dBc (−44.0, −43.9)
     - −39.3 dBc (−40.6, −39.9)
   * - power of the analog blocks
     - 2.520 mW
     - 2.520 mW
     - 1.97 mW
     - 1.972 mW
     - 3.51 mW
     - 3.510 mW
   * - CPU minutes (code search and plan, anchor, settling, transistor)
     - 10.3, 9.1, 17.5, 10.7 (47.7)
     - 10.7, none, 15.7, 9.3 (35.7)
     - 42.8 in all
     - 9.3, none, 13.4, 13.8 (36.5)
     - 46.5 in all
     - 9.2, none, 14.9, 10.9 (35.1)

The typical columns are signoff sim loop --corner typical on 908d8e9 and on 1a1abd2. The slow and
fast columns before the change are the CI signoff run of c24fd7a as README.md quotes it, and after it signoff sim loop
at slow and at fast on 1a1abd2. Every run here shared the machine's 8 cores with other work, which inflated the
CPU times, since the unchanged bench took 47.7 CPU minutes at typical against 40.4 in the CI run. The start and plan
runs took 2.9, 2.3 and 2.7 CPU minutes at typical, slow and fast.

The codes, lock and power are unchanged. The held fine code moved by one code at typical, and the transistor run's
static offset moved from −13.6 to −7.2 ps, which raised the spur at clk_out from −38.8 to −37.0 dBc. This is not
run-to-run spread, because an unchanged deck repeats its figures exactly. In the unchanged bench the transistor ring's
unpulled frequency fell from 601.00 to 598.89 MHz over the run's 21 reference cycles as its mirror gate relaxed, and
its phase still moved by about 0.5 ps a cycle in the judged cycles. Started from the running state, the ring stays
between 599.10 and 598.71 MHz, with one step of about −0.15 MHz when the DAC bypass opens at the tenth cycle, and ends
nearer the sampler's balance, where the full transistor loop holds it. At fast, where the static start's fall was
largest, the ring now holds at +0.9 ps against −10.4 ps and the spur at clk_out rose by 4.1 dB. The two-run form's
spur is therefore less optimistic than before, and at typical and fast both the row (−32 dBc) and the stretch
(−35 dBc) are still met. At slow the loop walked fine from 515 to 511 over the 32 cycles after INJECT, and the spur
came out 0.6 dB lower than in the CI run. In that run the step from fine 512 to 511, where every bit of the DAC
changes, shortened one ring period by 98 ps in the eighth of the ten judged cycles, so the slow spur contains that
step.

The bench took 41.8, 37.4 and 35.2 minutes of wall time at typical, slow and fast, each run with one search process
beside another bench, against the aim of 25 minutes at the slowest corner. The settling and transistor runs alone took about 25
minutes at typical, and the transistor run depends on the settling run's lock, so the aim cannot be met by running
parts side by side.

Not run: make loop-full and make loop-falling, the agreement bench with this loop.py (its calls keep the static start
by default), benches/drift.py, and a CI signoff run. The DCC search still loads the front end with three regenerating
samplers, where the samplers' clock pins would serve.

Agreement bench from the running start
--------------------------------------

The agreement bench now fits only what the model's phase step reads: the 600 MHz code and its gain, the realignment
response at that code (beta, lock range and the injector's null) and the sampler. The band table is the fitted gain
through the fitted code, repeated in every band, since the controller never leaves its preset band in preset mode.
The fine shape, band table, fine settling, temperature and injection-enable fits are no longer run, and
inj_off_shift, temp_coeff and tune_tau_ns are zero. dcc_step_ps still comes from the transistor front end's DCC
search, which sets the DCC code of the transistor runs.

The transistor ring starts with vring and the DAC mirror gate at their running levels, with the ring's high nodes
at vring. A plan run of 20 ns from the static operating point gives vring averaged over whole ring cycles from 4
ns, the gate at its operating point (to which it relaxes once the ring runs) and the front end's delay from one
probe edge. A second plan run starts from those levels, runs free to 20 ns and then injected for four cycles. Its
free crossings place the ring at the injection's null at the first rising edge, and its injected frequency over the
last two cycles sets the fine code by the fitted gain. The anchor run is gone. The injection itself still moves the
ring, which ran 0.04 to 0.22% above the free ring at the same code even from the running start, so fine taken from
the free ring alone left the injected ring 13 to 59% of the lock range off the target. At slow that gave 24.96%.

The stepped run and an unstepped run start from the same state, and the transistor response is their difference
edge by edge. Both share one PWL reference up to the step, so their edges before it must agree within 0.1 ps, and
they did at every corner. The model is run the same way. The step comes at rising reference edge 6. At slow the
front end's first falling edge after the static start comes about 0.37 ns early (a first high time of 9.63 ns), and
the ring takes about five cycles to pull back inside the knee of the lock range. With the step at edge 3 slow gave
21.79%. The bench also prints the beta that each response implies, one less the mean ratio of successive edges of
each kind between 2 ps and the model's knee (measure/agreement.py).

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - phase_step_error_pct (worst edge)
     - 6.66% (edge 2, -38.3 against -31.7 ps)
     - 16.31% (edge 0, -116.3 against -100.0 ps)
     - 4.02% (edge 3, -28.6 against -24.6 ps)
   * - beta implied by the transistor response, rise and fall
     - 0.461, 0.465
     - 0.489, 0.436
     - 0.447, 0.429
   * - beta implied by the model response (fitted beta)
     - 0.525, 0.504 (0.525, 0.504)
     - 0.517, 0.526 (0.517, 0.526)
     - 0.428, 0.438 (0.428, 0.438)
   * - injected ring before the step, share of the lock range
     - -2.3% (fine 489)
     - +0.2% (fine 534)
     - -3.2% (fine 469)
   * - CPU minutes: fits, front end, plans, stepped, unstepped
     - 7.1, 1.2, 3.2, 6.1, 6.7
     - 8.1, 1.1, 2.3, 4.2, 4.1
     - 7.6, 0.9, 3.1, 7.3, 7.8
   * - CPU minutes in all
     - 24.2
     - 19.7
     - 26.7

Every figure of the table is from signoff sim agree at each corner on the schematic with the model fitted on the
schematic, at slow on f10aca2 and at typical and fast on 04f66cd (the typical and fast runs one ngspice process
at a time). The slow run started vring 4.5 mV low, from an average that 04f66cd corrected, and was not run again. The CI signoff run of
d9a6c18 gave 12.00, 15.34 and 15.96% in 24.3, 20.8 and 25.8 CPU minutes at typical, slow and fast.

The controller takes over from the preset codes about 187 ns into a run, so the transistor loop does not act on the
first kept edges and moves fine by no code over them, while the model's loop moves fine by at most one code. The
figure therefore compares the injection's response, and the sampler fit (2.4 CPU minutes a corner) acts only
through that one code of the model. The first edge at slow moves by 116 ps for a 100 ps step, as it did before this
change.

The bench does not meet its budget of 10 CPU minutes a corner. The fits alone take 7.1 to 8.1 (in the first runs of
this form code 2.4 to 2.7, realignment 4.0 to 4.2 and sampler 2.3), the plan runs about 3 and the paired transistor
runs 8.2 to 15.1. The figure is taken over 11 edges (5.5 reference cycles) after the step, not 20 cycles, which
would need about 30 more transistor cycles a corner. The lock range's fit at fast stays open. No case at the edge
of the lock range was run.

Wall time behind the loop
-------------------------

In the clean-clone CI run of ab404b1 the run took 50.3 minutes of wall time. Build, tests and the planted
measurement bugs took 1.1 minutes, the drawn core's configuration 3.3, and signoff/ilpll.toml 45.8. Within that
run the loop started 8.5 minutes in, once the pdr runs freed their places, took 27.7 minutes at slow (codes 5.7,
settling run 12.3, transistor run 9.5), and the faults then took 9.5 minutes, set by the injector fault's rerun of
the model bench at slow (fits 6.2 minutes, noise runs 3.2). Three changes cut that path without changing a deck.

The pdr bench runs its 600 and 400 MHz targets side by side in two threads. Their runs share no deck except the
cached free-ring runs and the fixture's operating point, which model/fit.py now runs under one lock so that each
still runs once. ``signoff sim signoff/ilpll.toml pdr --corner typical`` on 67fa232 printed every response point
and every figure exactly as the CI signoff run of ab404b1 did (beta_600 0.52542, beta_400 0.45564, schematic), in
4.2 minutes of wall time against 8.4 and 6.9 CPU minutes against 8.2 (the machine carried two other benches).

The injector fault now fails the project's row realignment_600_typical, the locked realignment_600 row at typical
alone, rather than the jitter row at slow. Narrow switches show first in the realignment factor, which fell to
0.178 at typical (``signoff run signoff/ilpll.toml --only faults`` on 67fa232, schematic with the patch), against
the row's least value of 0.3. The fault's rerun took about 5 minutes of wall time and 8.4 CPU minutes. The jitter
estimate is no longer rerun with the fault (it rose from 3.11 to 10.45 ps at slow in the CI signoff run of
ab404b1).

CI runs signoff/dco_core.toml and signoff/ilpll.toml side by side and prints each log whole once both are done.

Sampler trim in one run
-----------------------

The sampler bench still finds sampler A's trim code by six trials started from the edge run's state. Two ways of
finding the code in one transient were run by hand on the decks of the ten typical samples of ``signoff sim
signoff/ilpll.toml sampler --corner typical --samples 10`` (schematic, on this machine, with other runs sharing it).
Both use the bench's own fixture from its operating point, with the reference running at 50 MHz, the inputs shorted
and the sine centred again on each injection edge. Neither was kept, because each costs more CPU than the trials.

In the stepped run the control script sets the code msb first, reads the latch nodes 3 ns after each injection edge
and sets the trim sources for the next edge. In the offset_cal run the controller's own offset_cal (16 decisions a
bit, two settling cycles) drives the trim bits through d_cosim (Verilator) from clk_logic and early_rise, through
dac_bridge outputs behind 2 kohm as in the loop bench. Its wrapper ties the votes of B and C to A's, since B and C are
load copies in this fixture. The trials were timed as the bench's trial deck cut after the trim search.

.. list-table::
   :header-rows: 1

   * - typical sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - code from the trials (bench)
     - 20
     - 27
     - 35
     - 32
     - 18
     - 23
     - 33
     - 30
     - 36
     - 34
   * - code from the stepped run
     - 20
     - 27
     - 34
     - 32
     - 18
     - 23
     - 33
     - 30
     - 36
     - 34
   * - code from offset_cal
     - 20
     - 27
     - 35
     - not run
     - 18
     - not run
     - 33
     - not run
     - 36
     - not run
   * - CPU seconds, six trials
     - 8.0
     - 8.7
     - 7.5
     - 8.7
     - 9.0
     - 7.5
     - 9.9
     - 7.4
     - 8.5
     - 8.5
   * - CPU seconds, stepped run
     - 29.4
     - 27.2
     - 23.3
     - 24.3
     - 24.5
     - 23.4
     - 22.9
     - 23.2
     - 24.2
     - 21.9
   * - CPU seconds, offset_cal run
     - 582.5
     - 595.5
     - 554.7
     - not run
     - 551.5
     - not run
     - 553.1
     - not run
     - 557.0
     - not run

Every CPU figure includes the ngspice start and the operating point. The stepped run costs about three times the
trials, because a reference period takes about 740 time steps against 190 for a trial. The period's falling edge,
the duty corrector's recovery and the 50 ps step limit over the rest of the period are paid as well as the rising
edge. offset_cal needs 127 reference cycles (2.54 us) for one code and costs about 70 times the trials.

offset_cal gave the trials' code on the six samples it was run on. The stepped run gave it on nine of ten, and on
sample 3 it gave 34 against 35. At their final code samples 1 and 3 decided early on every other edge, eight votes of
16 in offset_cal's last bit and end check, so a single decision at that code can fall either way. The trials decided
late at that code in the bench's run, and offset_cal counts a tie of eight votes as late.

The first injection edge after the operating point, which the edge run and the trials use, crosses 52 to 75 ps later
than the edges of a running reference (stepped runs, first and second crossing). The stepped and offset_cal runs
centred the sine on the running edges, and the codes above did not depend on it.

Agreement bench from a saved state
----------------------------------

The agreement bench starts its transistor runs as the loop bench does. A 64 ns start run takes the top from its
static operating point, with the reference starting at 24 ns, and saves every node voltage with the DAC mirror's gate
and input set back to their operating point plus the ripple of vring at the saved instant. Its first rising
injection gives the front end's delay. A plan run of 20 ns from that state at the fitted code gives the free ring's
crossings, and fine is set from the free ring by the fitted gain. The static plan and the injected running plan are
gone. From the settled start the free ring and the injected ring agree within 0.01% (598.145, 599.734 and
597.063 MHz free against 598.096, 599.725 and 597.060 MHz injected in the earlier bench at typical, slow and fast),
and the injected ring before the step ran within 0.03% of the plan at the chosen code. The 0.04 to 0.22% that the
earlier bench found between the free and the injected ring therefore came with the unsettled plates of the bank and
not with the injection. Fine came out one code lower at typical (488 against 489) and the same at slow and fast
(531 and 468).

One shared run goes from the start state to the start of the falling reference edge 2.5 reference cycles before
the step and saves its node voltages, with the top's own nets (ref_in, clk_out, clk_logic, div8 and the samplers'
outputs) besides the nodes inside the top. The stepped and unstepped runs each go on from that state for the rest,
with the same reference, and the bench joins each to the shared run's record (measure/agreement.py, joined_record).
Only the 155 ns after the saved instant is run twice, against 237 ns before.

Every run of the loop deck starts with the controller's outputs at 0 for the co-simulation's 100 ps delay, so every
code pin dips through its 2 kohm drive. In a run from a locked ring this kicks the ring by 16 ps at typical, which
falls by about half at each injection edge. The save therefore comes five injection edges before the step, where the
ring is within 0.5 ps of an unbroken run. The runs from the saved state must also open the DAC bypass when the
shared run would have. Opening it at the restart, 10 ns early, moved the lock by 6 ps for the rest of the run and gave
3.67% at typical. With the save half a cycle before the step the kick was still 14 ps at the last edge before it
and gave 7.15%. The controller starts again from reset in every run and so never leaves its preset codes in the
runs from the saved state, where in an unbroken run it takes over about 187 ns in. That moves the unstepped ring by
0.3 to 0.8 ps over the last kept edges. The edges before the step match exactly between the stepped and unstepped
runs, since both start from one state with one deck up to the step.

A stepped and an unstepped run straight through from the start state, with the bench's codes and timing at typical,
gave the response within 0.66 ps of the bench's joined runs at every kept edge. Against the same model response
the unbroken pair gives 4.80% and the joined pair 4.47%, with implied betas of 0.447 and 0.456 against 0.462 and
0.493 (hand runs of the bench's decks, typical, schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
   * - phase_step_error_pct (worst edge)
     - 6.65% (edge 2)
     - 4.46% (edge 2)
     - 16.37% (edge 0)
     - 16.78% (edge 0)
     - 4.21% (edge 2)
     - 3.79% (edge 1)
   * - beta implied by the transistor response, rise and fall
     - 0.466, 0.459
     - 0.462, 0.493
     - 0.525, 0.440
     - 0.475, 0.388
     - 0.426, 0.432
     - 0.486, 0.449
   * - beta implied by the model response
     - 0.525, 0.504
     - 0.525, 0.504
     - 0.517, 0.526
     - 0.517, 0.509
     - 0.426, 0.444
     - 0.426, 0.444
   * - injected ring before the step, share of the lock range
     - -2.3% (fine 489)
     - +2.0% (fine 488)
     - -1.4% (fine 531)
     - +6.6% (fine 531)
     - -8.8% (fine 468)
     - -2.3% (fine 468)
   * - CPU minutes: fits, front end, start and plan, shared, stepped, unstepped
     - 5.2, 0.9, 2.6, none, 4.4, 4.4
     - 4.2, 0.7, 1.5, 1.2, 2.3, 2.3
     - 5.3, 0.8, 1.9, none, 3.6, 3.6
     - 4.5, 0.6, 1.1, 1.0, 1.9, 2.0
     - 5.6, 0.7, 2.6, none, 4.9, 4.6
     - 4.4, 0.5, 1.4, 1.4, 2.5, 2.6
   * - CPU minutes in all
     - 17.5
     - 12.2
     - 15.2
     - 11.1
     - 18.3
     - 12.7

The "before" columns are the CI signoff run of ab404b1. The "after" columns are signoff sim agree at each corner on
branch agree2, schematic with the model fitted on the schematic, each run one ngspice process at a time with one
other bench beside it. A run at typical with two processes beside nothing else took 12.8 CPU minutes, and the
fits' own runs varied from 4.2 to 4.8 CPU minutes between these runs at the same codes.

The figure moved by 2.2 points at typical. Of that, 1.85 points come with the settled start and the fine code one
lower, which move the model's response as well as the transistor's, and 0.33 come with the restart. At slow the ring
is still pulling in from its first falling edge when the save is made, and the kick brings it to its lock point two
edges earlier than in the unbroken run of the earlier bench, so its unstepped ring no longer drifts over the kept
edges (-0.03 ps against -0.82 ps) and its response has a tail of -1 ps at the last kept edges. At fast the transistor response moved by at most 0.9 ps
at every kept edge, but its last edges now end at +0.06 and +0.28 ps where they ended at -0.81 and -0.56 ps, which
raises the implied beta of rising edges from 0.426 to 0.486. No unbroken pair was run at slow or fast.

The bench takes 11.1 to 12.7 CPU minutes a corner, still over 10. The fits take 4.2 to 4.5 of it (model/fit.py,
unchanged), the front end 0.5 to 0.7 and the transistor runs 6.0 to 7.9. The figure is still taken over 11 edges after
the step.

CI time from run to run
-----------------------

Two clean-clone runs of 763e076 with an empty HOME, one after the other on the same idle machine, gave the same
figures for every row and took 46.9 minutes of wall time and 288.4 CPU minutes, then 51.6 and 323.3 (their closing
lines). Every bench took 5 to 20% more CPU in the second run (loop 86.0 against 94.1, agreement 49.9 against 53.0,
pdr 26.0 against 31.5, sampler 27.2 against 32.1), so the same work costs a varying amount of CPU on this machine.
The runs differ from the earlier pair (4bff68b and ab404b1) in the same way. A budget met by 4% in one run is
therefore missed in another.

The wall time follows the CPU. In both runs the loop started once the runs ahead of it in the order of the locked
rows had freed their places, 9.9 and 12.0 minutes into signoff's run, and took 30.2 and 32.0 minutes at its slowest
corner (codes 5.7 to 7.1 minutes, settling run 13.5 to 17.0, transistor run 7.0 to 10.6 over the corners of both
runs), while other benches ran beside it with more processes than cores. The faults then took 5 minutes. Every bench but the loop now runs at nice 5, so that the loop
keeps a whole core while it runs.

A third clean-clone run, of a52a444 with every bench but the loop at nice 5, took 47.9 minutes of wall time and
310.8 CPU minutes. The loop started 11.2 minutes into signoff's run, its codes took 4.3 to 4.7 minutes against 5.7
to 7.1 before, and its ngspice runs held 99.8% of a core while the other benches ran. Its transistor run at slow
still took 12.3 minutes against 10.4 and 10.6, and the loop 93.7 CPU minutes in all, so the machine ran slower in
that run as well. The lower priority shortened the loop's codes by about a minute and a half, and the loop as a
whole took 30.1 minutes at its slowest corner against 30.2 and 32.0 in the two runs before. It does not cut CPU.

A fourth run, of 1b7d4fa (documents only since a52a444), took 50.1 minutes of wall time and 334.1 CPU minutes, with
every bench 12 to 25% above the first run of 763e076 (loop 98.2, agreement 55.9, pdr 32.6, sampler 33.8).

CPU time and the runs beside it
-------------------------------

On this machine a deck's CPU time grows with the number of decks that run beside it. One of the agreement bench's
pdr decks at typical (the fixture from its saved state, 22 ns, schematic) took 13.2 to 13.5 CPU seconds alone,
13.8 to 14.1 with two copies at once, 14.1 to 14.8 with four, 16.4 on average with six and 18.2 and 20.4 on
average in two trials with eight (hand runs on the idle machine, each copy in its own folder). Twelve copies took
no more CPU than eight. The 8 cores share one 8 MiB L3 cache, and the cost follows the number of busy cores, not
the number of processes. A CI run keeps every core busy from start to end, so each bench's CPU minutes in CI are
about 1.4 times what the same bench takes alone, and the spread between CI runs comes from the same source.

Giving the drawn core's configuration two workers and the top's six (`signoff run -j`, 35c6eb4) was tried as a way
to keep fewer cores busy. The clean-clone run took 51.9 minutes of wall time and 321.1 CPU minutes. The pdr bench
took 35.9 CPU minutes against 26.0 to 32.6, because its two threads a corner and the loop's and agreement's two
search threads keep more runs going than signoff's workers, and the loop started 14.7 minutes into signoff's run
against 9.9 to 12.0, so the wall time grew. The change was reverted.

Three attempts at the CI budget are now recorded: every bench but the loop at nice 5 (a52a444, 47.9 minutes and
310.8 CPU minutes), the agreement bench from a saved state with the pdr bench's two targets in two threads (763e076,
46.9 and 288.4, then 51.6 and 323.3), and the split of the cores between the two configurations (35c6eb4, 51.9 and
321.1). Only one of five clean-clone runs was inside both 300 CPU minutes and 50 minutes of wall time, so ci_time
stays in signoff/pending. The loop sets the wall time, since signoff starts it 10 to 15 minutes in behind the rows
ahead of it in the locked order and its slowest corner then takes 29 to 32 minutes. A transistor run started at the
loop's equilibrium, which the slow corner's 40 cycles are there to reach, is the next cut of that path.

Loop spur at the equilibrium
----------------------------

The loop bench's transistor run used to start from the settling run's held fine code with the ring 40 ps early and
ended, after 20 reference cycles (40 at slow), between the injector's null and the samplers' balance, so its spur was
1 to 4 dB better than that of the full transistor loop. The transistor run now starts at the loop's equilibrium. The
settling run gives the offsets at which its transistor samplers held the behavioural ring, for the rising and the
falling edge, over its 20 held cycles. From the fitted realignment factor and null of each edge follows the free ring
frequency at which injection alone holds the ring at those offsets (measure.lock.equilibrium_frequency). The fine code
for that frequency is estimated from the plan run and the fitted gain, and a 20 ns replan of the transistor top at
that code measures its ring. The code then moves by what is left, up to three replans. At every corner the first code
was kept, after one replan.

The transistor run starts from that code with the ring 40 ps early from the rising balance, as before. The correction
sign is therefore still judged on its first edges, where the error is known, and lock_held keeps its three parts: the
settling run's lock, N ring cycles in each of the transistor run's last ten reference cycles, and a correction of the
right sign. Injection alone takes the ring back to the balance within about three reference cycles, so every corner
now runs 20 cycles and judges the last ten. The bench prints the held offset of each edge from its fitted null, the
drift of the held offset over the judged edges and the range of fine over them.

.. list-table:: Loop bench, schematic; before from the CI run of 35c6eb4, after from signoff sim loop on c661082
   :header-rows: 1

   * - figure
     - typical before
     - typical after
     - slow before
     - slow after
     - fast before
     - fast after
   * - lock_held
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - fine (settling run, transistor run)
     - 478, 478 to 477
     - 478, 472 to 473
     - 515, 515 to 511
     - 515, 509 to 508
     - 462, 462 to 461
     - 462, 459 to 460
   * - held offset from the injection crossing, rising and falling (settling run's balance)
     - −6.3, −8.0 ps (+2.1)
     - +6.4, +5.3 ps (+1.9, −0.4)
     - −15.5, −24.6 ps (+2.5)
     - −0.2, −10.8 ps (+2.2, −13.1)
     - −0.9, +2.8 ps (+0.5)
     - +5.0, +8.2 ps (0.0, +5.7)
   * - held_offset_from_null_ps (rising, falling)
     - 41.6 (41.6, 36.6)
     - 54.4 (54.4, 49.9)
     - 50.8 (50.8, 41.1)
     - 66.1 (66.1, 54.9)
     - 37.2 (33.5, 37.2)
     - 42.6 (39.5, 42.6)
   * - drift of the held offset over the judged edges
     - not printed
     - −0.7 ps
     - not printed
     - +2.5 ps
     - not printed
     - −0.5 ps
   * - spur_dbc at clk_out (p1 − n1, p2 − n2)
     - −37.0 (−38.1, −37.9) dBc
     - −34.2 (−35.8, −35.1) dBc
     - −34.3 (−35.1, −35.0) dBc
     - −32.9 (−34.3, −33.9) dBc
     - −39.3 (−40.6, −39.9) dBc
     - −37.5 (−39.2, −38.2) dBc
   * - power_mw
     - 2.52
     - 2.52
     - 1.97
     - 1.97
     - 3.51
     - 3.51
   * - transistor run with its replans, CPU minutes
     - 8.0
     - 7.4
     - 13.1
     - 6.0
     - 10.1
     - 9.5
   * - bench, CPU minutes
     - 27.1
     - 26.9
     - 32.4
     - 24.8
     - 30.9
     - 29.9

The offsets from the null are taken from the nulls that the bench fits at its corner (−48.0 and −44.6 ps at typical,
−66.3 and −65.7 ps at slow, −34.5 and −34.4 ps at fast). The new row loop_held_offset holds the worse edge's magnitude to 10 ps at every
corner, and it fails at all three until the samplers balance at the injector's null. The ring held 2 to 6 ps away
from the settling run's balance, later at typical and fast and earlier on the rising edge at slow, and fine moved by
one code during each run. The equilibrium is therefore met within about two fine codes (one code moves the held
crossing by about 3 ps), and the loop was still drifting by 2.5 ps over the judged edges at slow. The spur is now
within 0.7 dB of the full transistor loop: −34.2 against −34.9 dBc at typical (make loop-full before the running start)
and −32.9 against −32.56 dBc at slow (a hand run of the full loop to 4.7 us). The slow run no longer crosses fine 512,
so the 98 ps step at the DAC's major carry is not in its judged cycles. That step is still unexamined.

In the transistor run at the equilibrium every block now has its own supply sense source in the analog top, and the
blocks account for the whole supply (less than 0.001 µW left at every corner). The DCO includes the DAC's mirror
branch, which carries the bias current iref, and the current that the fine DAC's legs dump to ground, found from the
drain current of every dump switch.

.. list-table:: Power by block over the judged cycles, signoff sim loop on c661082, schematic
   :header-rows: 1

   * - block
     - typical
     - slow
     - fast
   * - DCO (ring, bank, DAC)
     - 1.469 mW
     - 1.109 mW
     - 2.179 mW
   * - of which dumped by the fine DAC
     - 0.128 mW (106.5 µA)
     - 0.083 mW (73.2 µA)
     - 0.214 mW (170.0 µA)
   * - output buffer
     - 0.394 mW
     - 0.346 mW
     - 0.465 mW
   * - duty corrector
     - 0.203 mW
     - 0.187 mW
     - 0.206 mW
   * - bias
     - 0.197 mW
     - 0.152 mW
     - 0.275 mW
   * - samplers A, B and C
     - 0.066, 0.066, 0.064 mW
     - 0.042, 0.042, 0.041 mW
     - 0.105, 0.105, 0.103 mW
   * - single-to-differential stage
     - 0.049 mW
     - 0.043 mW
     - 0.057 mW
   * - prescaler
     - 0.012 mW
     - 0.011 mW
     - 0.014 mW
   * - every analog block
     - 2.520 mW
     - 1.973 mW
     - 3.510 mW

Typical and slow ran side by side with one search process each, and fast ran alone with two. Not run: make
loop-full at either corner (at slow it takes several hours), the agreement bench, whose decks include the analog top
with its new sense sources, and a CI run.

Noise budget without the detector and the output buffer
-------------------------------------------------------

The first jitter budget held the reference, the front end, the ring, the bias and DAC and the code quantisation, so
its 3.114 ps was the jitter of the ring and not of clk_out, and it took the bang-bang detector as noiseless
(signoff sim model at slow, schematic). Two lines were added, and the budget now gives 3.167 ps (signoff sim model
at slow on 0555723, schematic).

The sampler line is sampler A's noise referred to p1 − n1 and turned into timing by the ring's slope at the
crossing (5.07 V/ns). In track, .noise at the hold nodes gives 2.69 mV rms, integrated up to the frequency where the
gain from the input has fallen by 20 dB (about 70 GHz). That leaves out 56% of the hold nodes' noise, most of it the
latch input pair's noise coupled onto them, where the switch passes little of its input. The input pair as the
latch's reset leaves it, referred to the input and integrated over the 428 ps from the reset to the outputs' common
mode at a third of the supply, adds 0.81 mV, and its flicker moves the balance point as a slow offset. Together this
is 0.55 ps for each decision. It enters the loop as detector noise at the reference rate, which the loop follows and
the injection never sees, and it lowers the detector's gain. The line is 0.125 ps.

The output buffer line comes from kicks on each switching net of the buffer's clk_out path, on two buffer copies in
the ring's kicked run, and from .noise of the buffer's devices across each transition with the path held. It is
0.547 ps, of which the white part alone gives 0.316 ps. The rest is flicker of the AC-coupled stage, gain_p's PMOS
above all. The held analysis freezes that stage's self-bias loop, which would turn part of a slow offset into
duty-cycle noise, so this part is likely high. A kick ahead of the coupling capacitor leaves an offset that loses a
little under half of itself each cycle and moves the rising and the falling edges apart, and only the edge that a kick moves most is
taken as its sensitivity.

Only the slow corner was run. The latch's regeneration after that third of the supply, the hold nodes' drop of
about 0.2 V at the hold instant (a hand run of the clocked sampler at slow) and the kickback onto them during the
decision were not simulated, nor were samplers B and C, which do not decide in lock. The two lines add about
2.2 CPU minutes to the model bench at slow, almost all of it the two buffer copies in the kicked run.

Sampler balance against the injector's null
-------------------------------------------

The samplers balanced 31 to 65 ps after the injector's null at every corner, so the loop held the ring where
injection does work at every edge. The null was measured three ways, each from the injection clock's crossing
(inj rising through injb). The pdr bench gives the ring crossing at which a rising injection moves the ring's phase
by nothing (lock_offset_600_rise_ps and _fall_ps), the core bench the same on the drawn core, and the sampler bench
now the input crossing at which the injector takes no net charge from its input pair over one edge, read from rest to
rest on its own ring-like input. The sampler's balance is the mean of its rising and falling flips after trim.

.. list-table::
   :header-rows: 1

   * - corner
     - pdr null (schematic)
     - core null (drawn core)
     - charge null (sampler bench)
     - sampler balance
   * - typical
     - −48.0, −44.6 ps
     - −52.8 ps
     - −41.4 to −41.8 ps
     - +2.9 to +3.2 ps
   * - slow
     - −66.3, −65.7 ps
     - −70.5 ps
     - −61.4 to −62.1 ps
     - +2.7 to +3.1 ps
   * - fast
     - −34.5, −34.4 ps
     - −39.1 ps
     - −28.8 to −29.4 ps
     - +1.5 to +1.7 ps
   * - ss, 1.14 V, −40 °C
     - −62.9, −59.7 ps
     - not measured
     - −57.5 to −58.4 ps
     - +2.7 ps

The pdr and core columns at the three corners are the last CI signoff run's (schematic and extracted core). At ss,
1.14 V, −40 °C the pdr column is ``signoff sim signoff/ilpll.toml pdr --corner slow --at temp=-40`` (schematic). The
core bench did not run there, because the drawn core does not reach 600 MHz in band 0 at that crossing (``signoff
sim signoff/dco_core.toml core --corner slow --at temp=-40``). The charge null and the balance come from ``signoff
sim signoff/ilpll.toml sampler`` with two mismatch samples at each corner, with the injector on the bench's input
(schematic). The charge null lies 4 to 7 ps after the pdr null at every corner. The bench's sine has the ring's
slope at its source but only 4.2 to 4.7 mV/ps of p − n at the pins, against 5.5 to 6.4 mV/ps in the ring, and the
ring's phase also weighs when the charge arrives, so the two are not expected to agree exactly.

Each injector path holds one ring node on its 49 fF capacitor through two series 8 um NMOS switches and later shares
that charge onto the other node. On the rising injection edge the hold is made by the switches on injb, which stop
conducting while injb falls through the node's level plus a threshold, before the clock crossing. The capacitor
lags the node by the RC of the two switches. Over a whole edge the net charge moved between p1 and n1 is set by the
difference of the two held values, so the charge null is the instant at which the held p − n is zero. The split
below comes from one run at the bench's null and one with the input crossing 160 to 180 ps earlier, where the lag
is read at the crossing level with the switches fully on (hand runs of the bench's decks, sample 1 of each corner,
schematic, 2 ps maximum step).

.. list-table::
   :header-rows: 1

   * - from the injection clock's crossing
     - typical
     - slow
     - fast
     - ss, 1.14 V, −40 °C
   * - injb 80 to 20%
     - −11.4 to +6.1 ps
     - −16.3 to +8.5 ps
     - −7.8 to +5.2 ps
     - −14.0 to +7.7 ps
   * - injector hold switches open (held p − n read back by the lag)
     - −11.8 ps
     - −17.1 ps
     - −7.8 ps
     - −15.6 ps
   * - tracking lag of the 49 fF capacitor at the crossing level
     - 30.5 ps
     - 45.4 ps
     - 21.9 ps
     - 43.0 ps
   * - injector's held p − n zero (hold instant)
     - −42.3 ps
     - −62.6 ps
     - −29.7 ps
     - −58.6 ps
   * - charge null
     - −41.2 ps
     - −61.1 ps
     - −27.7 ps
     - −57.2 ps
   * - closing switches on inj move the held nodes by 5 mV
     - +9.7 to +17.2 ps
     - +14.3 to +17.3 ps
     - +6.7 to +7.7 ps
     - +13.9 to +17.5 ps
   * - sampler's switch gate at half supply
     - +22.5 ps
     - +31.8 ps
     - +16.1 ps
     - +30.0 ps
   * - sampler's tracking lag
     - 8.1 ps
     - 12.5 ps
     - 6.1 ps
     - 14.1 ps

So the gap is made of the injector's hold opening 8 to 17 ps before the clock crossing while the sampler's switch
gate, an inverter from the clock, falls through half supply 16 to 32 ps after it, and of the injector's 22 to 45 ps
of tracking lag against the sampler's 6 to 14 ps. The closing switches and the charge they bring add only 1.2 to 2.0 ps to the
charge null, so at no corner does the charge null sit near the middle of the open-and-close interval. The sampler's
own decision lands 1.5 to 3 ps after the clock crossing. Its hold node of about 1 fF takes the latch's kickback
within tens of picoseconds, so its split into switch timing and sense amplifier timing was not made finer.

The sampler bench now finds the null for every mismatch sample with the injector itself on its input pair. The core
without its ring and dummies (a load copy of the netlisted cell) sits on the input through two zero-volt sources,
and the sine rests at the crossing level before and after its period, so the charge is read from rest to rest. Four
runs for each input sense place the null (two first points, then two secant steps) and the null is taken from the
pair of points around the sign change. offset_raw_ps and offset_trimmed_ps are the worst of flip minus null over the
two senses. With the old sampler they read 43.9 to 46.2 ps at typical, 64.0 to 65.8 ps at slow, 30.8 to 31.1 ps at
fast and 60.3 to 63.5 ps at ss, 1.14 V, −40 °C (two samples each, schematic). The eight null runs take about as much
CPU as the core's idle ring did before it left the fixture, so a sample still takes 0.57 to 1.01 CPU minutes, against
0.58 to 1.03 in the last CI signoff run.
