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
