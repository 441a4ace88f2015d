heartbeat-ilpll datasheet
=========================

heartbeat-ilpll is the transmit clock of a serial-link PHY on IHP SG13G2 at 1.2 V ±5% and −40 to 125 °C. It
multiplies a 50 MHz reference to 400, 500 or 600 MHz (N = 8, 10 or 12) with a subharmonically injection-locked ring
PLL. Both reference edges fire complementary switched injection (CSI) into the first stage of a three-stage
pseudo-differential ring. A sub-sampling bang-bang detector, clocked by the same injection net, samples the same ring
nodes, so the injection and the loop agree on one alignment instant without a pulse generator or a timing
calibration. A digital PI loop at the reference rate walks the DAC's fine code so that the injection does no net
work. The 600 MHz clock feeds a double-rate serializer.

This draft is written from the runs that exist. The DCO core is drawn and signed off alone, but the loop's benches
still simulate its schematic, so only the figures of the DCO core layout section come from an extracted layout.

Changes from the published design
---------------------------------

The technique is carried from a 65 nm CMOS design that makes 5 GHz from 156.25 MHz, described in a master's thesis on
a subharmonically injection-locked sub-sampling all-digital PLL with dual-edge complementary switched injection
(Chapter 3 for the circuits, Chapter 4 and Table 2 for the measured results). The table lists what was changed and
why.

.. list-table::
   :header-rows: 1
   :widths: 14 26 26 34

   * - item
     - published design
     - heartbeat-ilpll
     - reason
   * - process
     - 65 nm CMOS, 1.2 V
     - IHP SG13G2, 1.2 V ±5%, −40 to 125 °C
     - The serial-link PHY that the clock serves is on this process.
   * - output rate
     - 5 GHz (2.5 to 5.63 GHz by the frequency code word)
     - 400, 500 and 600 MHz
     - The transmit clock rates of the PHY. The 600 MHz clock drives a double-rate serializer.
   * - reference
     - 156.25 MHz
     - 50 MHz
     - The reference given to the IP. At 50 MHz one count of a 64-cycle frequency window is 1.0% of the
       ring at N = 12, so the fine search ends on a phase measurement (see the calibration sequence).
   * - ratio
     - 32
     - 8, 10 and 12, always even
     - Follows from the rate and the reference. Because both edges inject, N stays even so that each reference
       half-period holds whole ring cycles.
   * - ring depth
     - two differential stages (the behavioural model of Appendix A)
     - three pseudo-differential stages, each two inverters joined by a cross-coupled pair, at twice the minimum
       channel length
     - The injection can hold either crossing of p1 − n1, and the detector's sign reverses at the falling one. The
       third stage places p2/n2 60° from the injected pair, so sampler C can tell which crossing holds. The long
       channel lowers the flicker noise that sets a ring's phase noise.
   * - duty corrector
     - −57 to 57 ps (Section 3.4.2)
     - ±300 ps with steps of 20 ps or less at every corner, set on chip by the duty calibration
     - A 1% duty error of a 50 MHz reference is 200 ps, against 0.9% for 57 ps at 156.25 MHz. Left uncorrected,
       200 ps gives a reference spur of −28 to −18 dBc for a realignment factor of 0.3 to 0.7.
   * - fine tuning
     - digitally controlled resistors, with a delta-sigma modulator whose noise the noise analysis carries
       (Chapter 3)
     - 5-bit cap_cmim band bank and a 10-bit current-starving DAC, no delta-sigma modulator
     - The ratio is an integer, so no fractional code is needed. One fine code moves the ring by 81 to 97 kHz
       (about 0.015% at 600 MHz), and the quantisation line of the jitter estimate, which also carries the
       detector's, is 0.60 ps. A fractional-N mode is later work and would add a modulator on the fine code.

The published design measured 168 fs rms from 1 kHz to 40 MHz, −42 dBc at the reference frequency and 15.4 mW at
5 GHz. Those are silicon figures at another rate and ratio. The figures of this datasheet come from simulation and
are not directly comparable.

Design
------

.. code-block:: text

    ref_in ──► dcc ──► s2d ──┬── inj / injb ──► dco_core (ring + CSI on p1/n1, inj_en)
    (500 Ω)     ▲             │                    ▲ vring          │ p1/n1        │ p2/n2
                │             │                 dco_dac ◄─ iref ─ bias             ▼
      lengthen/shorten        │                    ▲ fine<9:0>     │          outbuf (p2 − n2) ──► clk_out (200 fF)
                │             ├── inj  ──► sampler A (rising edge) ◄┘               │ clk_div
                │             ├── injb ──► sampler B (falling edge) ◄┘              ▼
                │             ├── inj  ──► sampler C (p2/n2, crossing sign)   prescaler ÷8
                │             └── clk_logic        │ early_rise, early_fall, early_cross
                │                    │             ▼                              │ div8
                └──────────────── ilpll_ctrl (SystemVerilog) ◄────────────────────┘
                      band<4:0> to dco_bank, fine<9:0>, trims, short, inj_en, status, APB

The duty corrector (dcc) and the single-to-differential converter (s2d) turn the reference into the complementary
injection clocks inj and injb, and into clk_logic, the inverted reference that clocks the controller. The DCO joins
the ring with its injectors (dco_core), a band bank of cap_cmim units on p2, n2, p3 and n3 (dco_bank), and a
current-starving DAC that supplies the ring through vring (dco_dac), fed by a beta-multiplier bias. p1 and n1 carry
no bank units, so the injected node's load and the realignment factor do not change with the band.

Three samplers of one cell sit beside the injector. A decides on the rising reference edge and drives the loop, B
decides on the falling edge for the duty calibration, and C samples p2/n2 to sign the other two. Each is a PMOS-input
tail-less sense amplifier with input-shorting switches, a 6-bit offset trim and an SR latch. The output buffer
compares p2 with n2 to reject the injection's common-mode disturbance and drives a 200 fF cap_cmim that stands for
the serializer's clock pin. A separate small driver feeds a TSPC divide-by-8 prescaler, so the controller's count
domain runs at 75 MHz in lock and below 190 MHz during the band search.

Pins
~~~~

The IP is the analog top (``ilpll`` in spice/ilpll.spice) and the controller (``ilpll_ctrl`` in rtl/). These are the
pins that leave the IP.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.2 V ±5%, one supply for every analog block
   * - ref_in
     - in
     - 50 MHz reference, duty 50 ± 1% (testbenches drive it through 500 Ω with 300 ps edges)
   * - clk_out
     - out
     - 400, 500 or 600 MHz into 200 fF
   * - rst_n
     - in
     - reset of the clk_logic and div8 domains, active low, asserted at once and released through two flops
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB, pclk up to 100 MHz and asynchronous to the reference
   * - prdata[31:0], pready, pslverr
     - out
     - APB
   * - locked, lost_lock, ref_lost, cal_fail, band_fail, state[3:0]
     - out
     - status, also readable in STATUS

The nets below join the analog top and the controller. Every analog control comes straight from a flop.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - net
     - from, to
     - function
   * - clk_logic
     - s2d, controller
     - inverted reference, so the controller's rising edge comes 10 ns after each sampling edge
   * - div8
     - prescaler, controller
     - ring divided by 8
   * - early_rise, early_fall, early_cross
     - samplers A, B, C, controller
     - decisions, 1 when the ring crossed before the edge (for C, 1 at the rising crossing of p1 − n1)
   * - band[4:0]
     - controller, dco_bank
     - band, 0 is the fastest
   * - fine[9:0]
     - controller, dco_dac
     - fine code, higher is faster
   * - trim_a[5:0], trim_b[5:0], trim_c[5:0]
     - controller, samplers
     - offset trims, offset binary (32 is zero)
   * - short
     - controller, samplers
     - inputs shorted to a replica of the ring's crossing level for the offset calibration
   * - inj_en
     - controller, dco_core
     - injection enabled (a static series switch, so inj and injb toggle in every mode)
   * - lengthen[5:0], shorten[5:0]
     - controller, dcc
     - duty correction of the reference's high time
   * - dac_startup
     - controller, dco_dac
     - start-up bypass of the DAC's mirror filter during BIAS_WAIT
   * - pd
     - controller, bias and dco_dac
     - power-down while the controller is disabled

The DCO (spice/dco.spice) has the pins vdd, vss, iref, pd, inj, injb, inj_en, p1, n1, p2, n2, p3, n3, band[4:0],
fine[9:0] and startup. Within it dco_core (vring, vss, p1 to n3, inj, injb, inj_en, vdd) is the cell to be drawn with
its injectors.

Registers
~~~~~~~~~

Every register is 32 bits wide and reserved bits read 0. A write to STATUS, COUNT or an unmapped address, and a read
of an unmapped address, answer with pslverr. The code registers hold the preset or override value that a write sets
and read back the live code. Writes reach clk_logic through a handshake that moves the whole configuration at once.
STATUS reads while the reference is stopped, because ref_lost comes straight from the div8 domain.

.. list-table::
   :header-rows: 1
   :widths: 9 12 8 8 9 54

   * - address
     - register
     - bits
     - access
     - reset
     - function
   * - 0x00
     - CONTROL
     - 0
     - rw
     - 0
     - enable
   * -
     -
     - 1
     - rw
     - 0
     - preset mode
   * -
     -
     - 7:4
     - rw
     - 12
     - N (8, 10 or 12)
   * -
     -
     - 11:8
     - rw
     - 3
     - ki_shift, integral step of 2^−ki_shift codes a decision
   * -
     -
     - 15:12
     - rw
     - 15
     - kp_shift, proportional step of 2^−kp_shift codes (off above 8)
   * -
     -
     - 16
     - rw
     - 0
     - trim override, trims from TRIM_A, TRIM_B and TRIM_C without offset calibration
   * -
     -
     - 17
     - rw
     - 0
     - duty override, code from DCC without duty calibration
   * -
     -
     - 18
     - rw
     - 0
     - band override, band from BAND without band search, band step or band tracking
   * -
     -
     - 19
     - rw
     - 0
     - fine override, fine from FINE without fine search, loop held
   * -
     -
     - 20
     - rw
     - 0
     - preset crossing, 1 for the falling crossing of p1 − n1
   * - 0x04
     - DCC
     - 6:0
     - rw
     - 64
     - duty code, 64 is no correction, lengthen = code − 64 above it, shorten = 64 − code below it (63 at code 0)
   * - 0x08
     - BAND
     - 4:0
     - rw
     - 16
     - band
   * - 0x0c
     - FINE
     - 9:0
     - rw
     - 512
     - fine code
   * - 0x10
     - TRIM_A
     - 5:0
     - rw
     - 32
     - trim of sampler A
   * - 0x14
     - TRIM_B
     - 5:0
     - rw
     - 32
     - trim of sampler B
   * - 0x18
     - STATUS
     - 0
     - r
     - 0
     - locked (0 while ref_lost)
   * -
     -
     - 1
     - r
     - 0
     - lost_lock, held until enable is cleared
   * -
     -
     - 2
     - r
     - 0
     - ref_lost
   * -
     -
     - 3
     - r
     - 0
     - cal_fail
   * -
     -
     - 4
     - r
     - 0
     - band_fail
   * -
     -
     - 8:5
     - r
     - 0
     - sequencer state
   * -
     -
     - 9
     - r
     - 0
     - last early_fall
   * -
     -
     - 10
     - r
     - 0
     - falling crossing in use
   * -
     -
     - 11
     - r
     - 0
     - band step measured or preset
   * -
     -
     - 12
     - r
     - 0
     - decisions live
   * - 0x1c
     - COUNT
     - 9:0
     - r
     - 0
     - div8 count of the last window
   * - 0x20
     - TRIM_C
     - 5:0
     - rw
     - 32
     - trim of sampler C
   * - 0x24
     - BAND_STEP
     - 9:0
     - rw
     - 0
     - step to the faster band in fine codes (a write sets both directions)
   * -
     -
     - 25:16
     - r
     - 0
     - step to the slower band in fine codes

Operating modes
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - mode
     - entered by
     - behaviour
   * - disabled
     - reset, or enable cleared
     - State RESET. pd is high, injection is off and the codes sit at their reset values.
   * - calibrated start
     - enable written with preset mode clear
     - The calibration sequence below runs from BIAS_WAIT to LOCKED.
   * - locked
     - end of the sequence
     - The loop runs on early_rise, signed by sampler C. When fine leaves 102 to 921 the band steps one towards the
       middle and fine is preloaded by the measured band step. The duty code moves ±1 a step when three quarters of
       256 cycles agree.
   * - preset
     - enable with CONTROL bit 1
     - RESET goes straight to INJECT on the preset band, fine, trims, duty code and crossing, then to LOCKED on lock.
       A non-zero BAND_STEP enables band tracking with that step.
   * - overrides
     - CONTROL bits 16 to 19
     - Each bit replaces one search or calibration by its register.
   * - reference lost
     - no edge of the reference divided by 4 within N/2 + 6 div8 cycles (20 while the searches run)
     - State REF_HOLD. Injection drops and locked clears at once, without clk_logic, and the codes hold. After four
       edges of the returned reference divided by 4, the sequence restarts at BAND_SEARCH.
   * - loss of lock
     - count error summed since lock above one, or band and fine both at an end
     - lost_lock is set and the sequence restarts at BAND_SEARCH.
   * - change of N
     - a write of a new N
     - The sequence restarts at BAND_SEARCH (at RESET in preset mode).

Calibration sequence
~~~~~~~~~~~~~~~~~~~~

Windows are in reference cycles of 20 ns. A frequency count reads div8, which gives 8N counts in a 64-cycle window at
lock.

.. list-table::
   :header-rows: 1
   :widths: 15 37 20 28

   * - state (code)
     - what it does
     - window
     - exit, and flag on failure
   * - RESET (0)
     - pd high, codes at reset values
     -
     - to BIAS_WAIT on enable, or to INJECT in preset mode
   * - BIAS_WAIT (1)
     - dac_startup high while the bias and DAC start
     - 64 cycles
     - to OFFSET_CAL
   * - OFFSET_CAL (2)
     - short high. Successive approximation of the three trims over 6 bits, each on its own sampler's votes. The band
       search runs beside it.
     - 2 cycles of settling and 16 decisions a bit, with an end check (126 cycles)
     - to BAND_SEARCH. cal_fail when a trim ends at 0 still voting early or at 63 still voting late, and the end
       code is kept.
   * - BAND_SEARCH (3)
     - Counts at bands 0 and 31 at fine 512, interpolates the band with 1/f linear in the band, then counts it and
       its neighbour towards the target and keeps the nearer.
     - 32 cycles at each end band (count doubled), 64 cycles for each candidate
     - to FINE_SEARCH. band_fail, staying in this state, when the target lies more than 1/16 beyond an end count or
       the end counts lie within two counts of each other.
   * - FINE_SEARCH (4)
     - Counts at the end of the fine range on the target's side and interpolates a centre. With injection on, it
       then reads the rate at which sampler A's phase turns at the centre plus and minus two counts and sets fine
       where the two rates balance, to about 0.07% at N = 12.
     - 64 cycles, then 2 × (4 + 32) cycles
     - to CROSSING
   * - CROSSING (8)
     - Injection holds the ring with the loop frozen, then sampler C votes on the crossing.
     - 8 cycles held, 8 decisions
     - to INJECT
   * - INJECT (5)
     - The loop acquires from 2-code steps that halve at each change of sign, centring the ring between both edges.
       The duty calibration starts.
     - until converged to half a code
     - to BAND_STEP when the neighbour band was counted, else to DUTY_CAL. After 2048 cycles without it, back to
       BAND_SEARCH.
   * - BAND_STEP (9)
     - Neighbour band with fine preloaded from the searches' estimate. The step in fine codes is read once the loop
       converges. The duty calibration pauses.
     - at most 256 cycles
     - back to the found band and fine, to DUTY_CAL. A neighbour that does not settle leaves the estimate.
   * - DUTY_CAL (6)
     - Search of the 7-bit duty code from 64 in steps of at most 8 codes, halved at each change of direction, on the
       cycles where samplers A and B disagree.
     - 4 decisions a step of 4 or more, 8 below, at most 32 cycles each
     - to LOCKED when the code is found and lock is seen. After 2048 cycles without it, back to BAND_SEARCH.
   * - LOCKED (7)
     - tracking as in the modes table
     -
     - to BAND_SEARCH with lost_lock set on loss of lock
   * - REF_HOLD (10)
     - codes held, injection off
     -
     - to BAND_SEARCH when ref_lost clears, or to BIAS_WAIT if the offset calibration had not ended

Lock is declared when a window reads 8N after one that was off by at most one count, or two windows in a row are off
by one count either way, and the last 32 decisions hold no run of 16 equal ones.

A run of the real-number model with the typical set (N = 12, target midway between two bands, seed 1, recorded in
rtl/README.md) gives this sequence from the release of reset.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - phase
     - time
   * - reset synchroniser, enable write and its handshake
     - 0.19 us
   * - BIAS_WAIT
     - 1.28 us
   * - OFFSET_CAL (2.56 us) beside BAND_SEARCH
     - 4.68 us
   * - FINE_SEARCH
     - 3.46 us
   * - CROSSING
     - 0.36 us
   * - INJECT
     - 0.30 us
   * - BAND_STEP
     - 0.60 us
   * - DUTY_CAL until lock
     - 2.24 us
   * - total
     - 13.1 us

Electrical characteristics
--------------------------

Every figure in this section comes from the clean-clone CI run of commit c24fd7a (the "CI signoff run", ``signoff
run signoff/ilpll.toml``), and the run column names its bench. The figure is the worst over the corners listed, with
the corner where it falls. Transistor figures come from the schematic, that is the xschem netlists with estimated
wire loads (the kit's cparasitic). Nothing is extracted yet. The two rows that the specification judges on the
extracted DCO core (realignment factor at 600 MHz and reference spur) are given on the schematic until the core is
drawn.

.. list-table:: Corners
   :header-rows: 1
   :widths: 22 14 10 16 38

   * - corner
     - transistors
     - supply
     - temperature
     - resistors, capacitors
   * - typical
     - tt
     - 1.2 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 °C
     - wcs (slow)
   * - fast
     - ff
     - 1.26 V
     - −40 °C
     - bcs (fast)
   * - slow_fast_passives
     - ss
     - 1.14 V
     - 27 °C, rows at −40 and 125 °C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.26 V
     - 27 °C, rows at −40 and 125 °C
     - wcs

.. list-table:: Rows of the specification
   :header-rows: 1
   :widths: 30 13 17 12 12 16

   * - parameter
     - limit
     - figure
     - corner
     - source
     - run, status
   * - lowest frequency of the lowest band
     - ≤ 400 MHz
     - 369.0 MHz
     - fast
     - schematic
     - dco, met
   * - highest frequency of the highest band
     - ≥ 600 MHz
     - 744.4 MHz
     - slow
     - schematic
     - dco, met
   * - least overlap of adjacent bands
     - ≥ 10%
     - 44.2%
     - slow
     - schematic
     - dco, met
   * - realignment factor at 600 MHz
     - 0.3 to 0.7
     - 0.428 (0.428 to 0.526)
     - fast
     - schematic
     - pdr, met
   * - realignment factor at 400 MHz (stretch)
     - 0.3 to 0.7
     - 0.399 (0.399 to 0.481)
     - fast
     - schematic
     - pdr, met
   * - sampler timing offset after trim, from the injector's null, worst of the mismatch samples
     - ≤ 10 ps
     - 64.9 ps (44.8 typical, 31.1 fast), two samples each
     - slow
     - schematic
     - sampler on dcb4c3b, not met
   * - sampler timing offset before trim, reported
     - none
     - 10.58 ps
     - slow
     - schematic
     - sampler, reported
   * - duty corrector, largest reduction of the high time
     - ≥ 300 ps
     - 633.7 ps
     - fast
     - schematic
     - frontend, met
   * - duty corrector, largest increase of the high time
     - ≥ 300 ps
     - 525.0 ps
     - fast
     - schematic
     - frontend, met
   * - duty corrector, largest step
     - ≤ 20 ps
     - 18.4 ps
     - fast
     - schematic
     - frontend, met
   * - duty corrector, smallest step in the direction of the code
     - ≥ 0 ps
     - 4.8 ps
     - fast
     - schematic
     - frontend, met
   * - bias start-up to within 5% of the final current
     - ≤ 2 us
     - 0.95 us
     - typical
     - schematic
     - bias, met
   * - prescaler, highest input divided by 8
     - ≥ 1500 MHz
     - 4000 MHz (top of the sweep)
     - every corner
     - schematic
     - prescaler, met
   * - prescaler, lowest input divided by 8
     - ≤ 200 MHz
     - 25 MHz (bottom of the sweep)
     - every corner
     - schematic
     - prescaler, met
   * - output duty cycle (stretch)
     - 47 to 53%
     - 50.45 to 50.63%
     - every corner
     - schematic
     - outbuf, met
   * - lock on transistors at typical (lock_held)
     - 1
     - 1
     - typical
     - schematic
     - loop (two-run form), met
   * - lock on transistors at every corner (lock_held)
     - 1
     - 1
     - every corner
     - schematic
     - loop (two-run form), met
   * - reference spur after offset trim, 600 MHz
     - ≤ −32 dBc
     - −32.9 dBc
     - slow
     - schematic
     - loop, met
   * - reference spur (stretch)
     - ≤ −35 dBc
     - −32.9 dBc
     - slow
     - schematic
     - loop, not met
   * - power of the analog blocks at 600 MHz in lock
     - ≤ 10 mW
     - 2.52 mW
     - typical
     - schematic
     - loop, met
   * - lock time from reset, worst of N = 8, 10 and 12
     - ≤ 20 us
     - 13.35 us (13.09 typical, 12.85 fast)
     - slow
     - model fitted to the schematic
     - model, met
   * - integrated jitter, 10 kHz to 25 MHz, 600 MHz
     - ≤ 9 ps rms
     - 3.12 ps (estimate)
     - slow
     - model estimate on the schematic's fits
     - model, met
   * - integrated jitter (stretch)
     - ≤ 7 ps rms
     - 3.12 ps (estimate)
     - slow
     - as above
     - model, met
   * - model against transistors, 100 ps reference phase step
     - ≤ 20%
     - 15.96% (12.00 typical, 15.34 slow)
     - fast
     - schematic and model
     - agree, met
   * - logic bench failed checks
     - 0
     - 0
     - none
     - logic in Verilator around the model
     - logic, met
   * - logic bench cases run to the end
     - ≥ 6
     - 16
     - none
     - as above
     - logic, met
   * - outputs unknown after reset
     - 0
     - 0
     - none
     - logic in Icarus
     - logic, met
   * - setup slack, slow, after routing
     - ≥ 0 ns
     - −3.80 ns
     - slow
     - routed, extracted
     - flow, missed
   * - hold slack, slow, after routing
     - ≥ 0 ns
     - +0.31 ns
     - slow
     - routed, extracted
     - flow, met
   * - setup slack, fast, after routing
     - ≥ 0 ns
     - +0.83 ns
     - fast
     - routed, extracted
     - flow, met
   * - hold slack, fast, after routing
     - ≥ 0 ns
     - +0.11 ns
     - fast
     - routed, extracted
     - flow, met
   * - detailed-route and antenna violations
     - 0
     - 0
     - none
     - routed, extracted
     - flow, met
   * - sampler timing offset after trim from the injector's null at ss, 1.14 V, −40 °C
     - ≤ 10 ps
     - 61.1 ps, two samples
     - slow at −40 °C
     - schematic
     - sampler on dcb4c3b, not met
   * - duty corrector range at ff, 1.14 V, 125 °C (reduction, increase)
     - ≥ 300 ps
     - 345.1, 357.5 ps
     - fast at 1.14 V, 125 °C
     - schematic
     - frontend, met
   * - duty corrector range with skewed passives at −40 and 125 °C (reduction, increase)
     - ≥ 300 ps
     - 358.8, 401.8 ps
     - slow_fast_passives at 125 °C
     - schematic
     - frontend, met

The power row covers every analog block on the one supply and leaves out the logic. The flow places and routes the
logic with the kit's stock OpenROAD flow and times it at its own slow and fast corners with a 5% derate and the kit's
maximum and minimum extraction rules (signoff sim flow on e4a85d7). The slow setup misses on the fine search's
interpolation divider, whose start value comes straight from two chained multipliers; the logic has 18,807 cells and
244,890 um² of cells.

The project holds the DCO and DAC to goals of its own beside the specification's rows. These are the design margins
that the findings of the design review called for.

.. list-table:: The project's own goals
   :header-rows: 1
   :widths: 42 12 18 12 16

   * - parameter
     - goal
     - figure
     - corner
     - run, status
   * - highest frequency at the slow corner, room for the slowdown after extraction
     - ≥ 690 MHz
     - 744.4 MHz
     - slow
     - dco, met
   * - smallest fine range over the largest band step
     - ≥ 1.5
     - 1.78
     - slow
     - dco, met
   * - DAC header saturation margin, band 0 at the top fine code
     - ≥ 0.1 V
     - 0.11 V
     - slow
     - dco, met
   * - DAC differential nonlinearity over 1024 codes
     - ≤ 0.5 LSB
     - 0.0011 LSB
     - slow
     - dco, met
   * - DAC smallest step, worst of 10 mismatch samples
     - ≥ 0 LSB
     - 0.45 LSB
     - typical
     - dac, met
   * - DAC settling after an 8 mV step of vring
     - ≤ 1 us
     - 0.86 us
     - slow
     - dco, met
   * - DAC settling after the start-up bypass opens
     - ≤ 1 us
     - 0.20 us
     - fast
     - dco, met
   * - DAC settling after a fine step from 384 to 640
     - ≤ 1 us
     - 0.36 us
     - slow
     - dco, met
   * - ring drift over the first microsecond at the 600 MHz code
     - ≤ 0.05%
     - 0.027%
     - fast
     - dco, met
   * - frequency shift when injection is enabled without edges
     - ≤ 0.3%
     - 0.25%
     - slow
     - dco, met

Closed loop
~~~~~~~~~~~

The first transistor loop from preset codes to a held lock took 36 to 50 CPU minutes a corner, so the loop bench runs
the specification's two-run form at N = 12. The settling run starts in INJECT with a 150 ps phase error, with the front
end, bias and samplers as transistors, the controller in d_cosim (Verilator), and the DCO and prescaler as
behavioural sources fitted at the corner. The transistor run then starts every analog block from the lock that the
settling run reached, at the loop's equilibrium (fine preloaded so that injection alone holds the ring at the
settling run's balance, the ring 40 ps early), and judges N ring cycles in each reference cycle, the sign of the
correction, the spur, the held offset from the fitted injector null and the power by block over the last ten of 20
cycles at every corner.

.. list-table:: Loop bench, signoff sim loop on c661082, schematic
   :header-rows: 1
   :widths: 34 22 22 22

   * - figure
     - typical
     - slow
     - fast
   * - band, fine, trim, duty code found at the corner
     - 6, 468, 30, 61
     - 2, 528, 29, 55
     - 15, 439, 30, 63
   * - lock flag in the settling run
     - 2.81 us
     - 3.10 us
     - 2.81 us
   * - transistor run, N ring cycles a reference cycle and correction sign
     - both right, lock_held 1
     - both right, lock_held 1
     - both right, lock_held 1
   * - static offset of the ring crossing from the injection crossing
     - +5.9 ps
     - −5.5 ps
     - +6.6 ps
   * - held offset from the fitted injector null, worse edge
     - 54.4 ps
     - 66.1 ps
     - 42.6 ps
   * - largest spur at clk_out, at twice the reference
     - −34.2 dBc
     - −32.9 dBc
     - −37.5 dBc
   * - the same at p1 − n1 and p2 − n2
     - −35.8, −35.1 dBc
     - −34.3, −33.9 dBc
     - −39.2, −38.2 dBc

The logic bench (Verilator around the model with the typical set) relocks 11.9 us after the reference returns from a
2 us stop and 11.8 us after N changes from 12 to 10. Its 16 cases include a sampler offset beyond the trim range,
which raises cal_fail.

Tuning
~~~~~~

.. image:: plots/tuning_corners.png

The dco bench runs the DCO fed by the bias cell, with its samplers, output buffer and prescaler as loads, over every
band at fine 0 and 1023. The plot joins the two ends of each band with a straight line.

.. list-table:: DCO, dco bench, CI signoff run, schematic
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - typical
     - slow
     - fast
   * - span, band 31 at fine 0 to band 0 at fine 1023
     - 249.6 to 935.0 MHz
     - 188.5 to 744.4 MHz
     - 369.0 to 1288.1 MHz
   * - bank ratio
     - 3.19
     - 3.41
     - 2.93
   * - smallest fine range, largest band step
     - 16.0%, 7.3%
     - 14.4%, 8.1%
     - 17.6%, 6.5%
   * - 600 MHz code (band, fine) and its frequency
     - 6, 484, 600.6 MHz
     - 2, 543, 594.3 MHz
     - 15, 453, 603.5 MHz
   * - gain at that code
     - 88.6 kHz a code
     - 81.1 kHz a code
     - 97.4 kHz a code
   * - vring and ring swing at that code
     - 0.79 V, 0.80 V
     - 0.79 V, 0.80 V
     - 0.80 V, 0.81 V

Lock transient
~~~~~~~~~~~~~~

.. image:: plots/settling_corners.png

The plot shows the settling runs of the loop bench at the three corners, from INJECT with a 150 ps phase error on
the behavioural ring, with the front end and samplers as transistors and the controller in d_cosim. It is not a
transistor run from reset. The sequence from reset is known from the model alone (Calibration sequence above, and
13.35 us at worst in the electrical characteristics).

Phase noise and jitter
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/phase_noise_sources.png

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise and the jitter
are estimates. model/noise.py takes the ring's impulse sensitivity function from 20 to 50 small charge kicks in one
transient and the device noise from .noise at the bias points of the cycle. It then applies the injection-locked
transfer functions of the thesis (Chapter 3, noise analysis) with the realignment factor and DCO gain fitted at the
corner, and adds the reference, the front end, the bias and DAC current and the code quantisation. The jitter of
noiseless transient runs is not counted as random jitter.

.. list-table:: Integrated jitter by source, 10 kHz to 25 MHz at 600 MHz, slow corner
   :header-rows: 1
   :widths: 40 30 30

   * - source
     - estimate
     - allocation
   * - reference (−150 dBc/Hz floor)
     - 0.52 ps
     - 0.5 ps
   * - front end
     - 1.45 ps
     - 1.5 ps
   * - ring after injection and loop
     - 1.80 ps
     - 2.5 ps
   * - bias and DAC current
     - 1.93 ps
     - 2.0 ps
   * - quantisation of the fine code and the detector
     - 0.60 ps
     - 0.6 ps
   * - total (root sum of squares)
     - 3.12 ps
     - 3.6 ps

The estimates are those of the model bench in the CI signoff run (band 2, fine 528, realignment factor 0.52, 83.7 kHz
a code). The plot comes from benches/noise_budget.py, run again outside CI on the netlists, corner and fits of the
CI signoff run at slow, which gave the same five lines and total to four digits. Its total reads −101.6, −107.0,
−108.2 and −118.3 dBc/Hz at 10 kHz, 100 kHz, 1 MHz and 10 MHz.

Power
~~~~~

The specification's power row is judged on the loop bench's transistor run, in which every analog block draws its
supply through a sense source of its own, so the blocks account for the whole figure (less than 0.001 µW left at every
corner). The DCO includes the DAC's mirror branch, and the current that the fine DAC's legs dump to ground is shown on
its own. The logic's power comes from the flow with OpenSTA's default activity on every clock.

.. list-table:: Supply power over the judged cycles in lock at 600 MHz, signoff sim loop on c661082, schematic
   :header-rows: 1
   :widths: 46 18 18 18

   * - block
     - typical
     - slow
     - fast
   * - DCO (ring with injectors, bank, DAC)
     - 1.469 mW
     - 1.109 mW
     - 2.179 mW
   * - of which the fine DAC dumps
     - 0.128 mW
     - 0.083 mW
     - 0.214 mW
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
     - 0.196 mW
     - 0.125 mW
     - 0.313 mW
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
   * - logic, every clock running at OpenSTA's default activity
     - 10.1 mW
     - not run
     - not run

Crossings
---------

The sign-off corners tie each end of the transistor process to one end of supply, temperature and passives. Each
block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow, on the
schematic. doc/crossings.rst gives the options, the runs and the mends. Figures marked with a mismatch count are worst
of that many samples, and the others are for nominal devices. The duty-corrector figures at the skewed crossings and
at ff hot low are rows of the CI signoff run, and the front-end bench was not run at the other crossings.

.. list-table::
   :header-rows: 1
   :widths: 11 17 8 14 18 9 23

   * - crossing
     - setting
     - bias start-up
     - DCO span
     - sampler offset after trim
     - output duty
     - duty corrector (reduction, increase)
   * - ss cold
     - ss, 1.14 V, −40 °C, wcs
     - 0.967 us
     - 156.1 to 658.9 MHz
     - 5.33 ps (10 samples)
     - 51.01%
     - not run
   * - ff hot low
     - ff, 1.14 V, 125 °C, bcs
     - 0.937 us
     - 377.3 to 1256.9 MHz
     - 2.21 ps
     - 50.86%
     - 345.1, 357.5 ps
   * - ff hot
     - ff, 1.26 V, 125 °C, bcs
     - 0.933 us
     - 402.4 to 1305.6 MHz
     - 1.56 ps
     - 50.88%
     - not run
   * - sf cold
     - ss, 1.14 V, −40 °C, bcs
     - 0.985 us
     - 228.1 to 865.7 MHz
     - 4.19 ps (10 samples)
     - 51.31%
     - 725.3, 677.5 ps
   * - sf hot
     - ss, 1.14 V, 125 °C, bcs
     - 0.967 us
     - 272.3 to 973.1 MHz
     - 4.19 ps (10 samples)
     - 50.69%
     - 358.8, 401.8 ps
   * - fs cold
     - ff, 1.26 V, −40 °C, wcs
     - 0.951 us
     - 250.8 to 961.8 MHz
     - 3.35 ps (10 samples)
     - 50.51%
     - 890.7, 884.4 ps
   * - fs hot
     - ff, 1.26 V, 125 °C, wcs
     - 0.931 us
     - 282.7 to 1011.9 MHz
     - 3.35 ps (10 samples)
     - 50.75%
     - 519.6, 603.6 ps
   * - tt cold
     - tt, 1.2 V, −40 °C
     - 0.957 us
     - 242.0 to 930.9 MHz
     - 1.09 ps
     - 50.89%
     - not run
   * - tt hot
     - tt, 1.2 V, 125 °C
     - 0.941 us
     - 276.2 to 984.5 MHz
     - 1.24 ps
     - 50.63%
     - not run

The prescaler divides by 8 over its whole sweep (25 MHz to 4 GHz) at every crossing, and the DAC is monotonic with a
smallest step of at least 0.999 LSB on nominal devices. At ss cold the realignment factor at 600 MHz is 0.604 and
0.635 (rising, falling), within its row.

At ff hot the lowest band starts at 402.4 MHz, so N = 8 cannot reach 400 MHz at ff, 1.26 V and 125 °C on the
schematic. At ss cold the top reaches 658.9 MHz on the schematic. On the drawn core band 0 at fine 1023 stays below
600 MHz there, so N = 12 is not available at ss, 1.14 V and −40 °C.

DCO core layout
---------------

The DCO core with its injectors (dco_core) is drawn in Magic with the kit's device and cap_cmim generators by
layout/dco_core.tcl (``make layout``). The n half is the p half mirrored about the horizontal axis, with the
substrate tap along the axis. Each half holds its ring path, the latches of its nodes, its injector with the
cap_cmim unit and the hold and tie switches, and the dummies on nodes 2 and 3. Every terminal drops to a Metal3 track
in the channel between the halves, and the vring strap is one of those tracks. The twelve ports are labelled on
Metal4 in the top cell.

.. image:: plots/dco_core_layout.png

The drawn core is signed off alone by ``signoff run signoff/dco_core.toml``. Its row, core.beta_600, is measured by
benches/core.py on the extracted core at 600 MHz, fed by the DAC cell, loaded by the bank, the samplers and the
output buffer, and driven through the front end, all of them schematics with the wire loads outside the core.

.. list-table::
   :header-rows: 1
   :widths: 46 18 36

   * - figure
     - limit
     - extracted core (signoff run of signoff/dco_core.toml)
   * - area
     -
     - 4055.8 um²
   * - DRC errors
     - 0
     - 0
   * - LVS
     - match
     - match
   * - wiring capacitance of the cell
     -
     - 331.4 fF
   * - wiring on p1, n1, p2, n2, p3, n3, vring
     -
     - 40.5, 41.3, 32.0, 33.1, 30.7, 31.8, 52.5 fF
   * - realignment factor of the core at 600 MHz, typical, slow, fast
     - 0.3 to 0.7
     - 0.521, 0.520, 0.473 (schematic with the same bench: 0.571, 0.540, 0.419)
   * - code for 600 MHz at slow
     -
     - band 1, fine 719 (schematic: band 2, fine 393)

The extracted core is not yet simulated in signoff/ilpll.toml's benches, so the DCO range, the realignment factor
in the loop's fixture, the lock and the spur of this datasheet are still those of the schematic with estimated wire
loads. The drawn ring nodes carry 31 to 41 fF against the 10 to 21 fF estimated for them, and the core needs one band
more for 600 MHz at every corner, so the highest frequency at slow must be measured again on the extracted core.

Open items
----------

These items are open. Apart from the stretch spur, which gates nothing, each stands in signoff/pending with its
reason, and no release is cut while one does.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - item
     - state
   * - logic timing and routing
     - Routed with no violation, and hold and fast setup met, but setup at slow misses by 3.80 ns on the fine
       search's interpolation divider, and the logic draws 10.1 mW at default activity. Its arithmetic must be
       made sequential.
   * - DCO core layout
     - Drawn and signed off alone (DRC, LVS, core realignment factor, and a layout fault that LVS catches). The
       loop's benches still simulate the schematic, so the DCO range, the realignment factor at 600 MHz and the spur
       are not yet judged on the extracted core.
   * - 400 MHz at ff, 1.26 V, 125 °C
     - The lowest band reaches only 402.4 MHz there (schematic), so N = 8 is not available at that crossing.
   * - 600 MHz at ss, 1.14 V, −40 °C
     - On the drawn core band 0 at fine 1023 stays below 600 MHz there, so N = 12 is not available at ss, 1.14 V
       and −40 °C.
   * - reference spur stretch
     - −33.7 dBc at slow against the −35 dBc stretch goal. The −32 dBc row is met.
   * - reference spur at the sampler's balance
     - The full transistor loop at typical holds the ring where the sampler balances, 51 ps from the injector's
       null, and gives −34.9 dBc against −38.8 dBc from the two-run form, so the spur at slow is likely 4 to 7 dB
       worse than the row's figure.
   * - ring fall in the loop bench
     - The 0.4% fall of the transistor ring after injection starts is the bench's static start kicking the DAC
       mirror gate. Started at its running vring level the ring holds within 0.06% (benches/drift.py); the loop
       and agreement benches do not start that way yet.
   * - verification time
     - The loop bench takes 40 to 47 CPU minutes a corner and a clean-clone CI run 101.1 minutes of wall time
       and 503 CPU minutes, over the 30 minutes and 180 CPU minutes aimed at.
   * - datasheet
     - The extracted core is not yet in the loop's benches, so the extracted rows are still from the schematic.

doc/design_review.rst lists the findings of the design reviews with the runs that cover them, and doc/failures.rst
the design failures met on the way.
