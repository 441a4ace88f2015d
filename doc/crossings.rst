Crossings
=========

The three sign-off corners tie each end of the transistor process to one end of supply, temperature and passives.
The slow corner is ss at 1.14 V and 125 °C with slow resistors and cap_cmim (wcs), and the fast corner is ff at
1.26 V and −40 °C with fast ones (bcs). The specification allows any supply from 1.14 to 1.26 V and any temperature
from −40 to 125 °C at every process, and the passives do not track the transistors. A crossing is a setting that
breaks one of these ties. The limits file adds two corners that skew the passives against the transistors
(slow_fast_passives is ss at 1.14 V with bcs passives, fast_slow_passives is ff at 1.26 V with wcs passives).

Each block's shortest bench was run once at the crossings below, outside CI, on the schematic (the xschem netlists
with estimated wire loads), from the project root with::

   signoff sim signoff/ilpll.toml BENCH --corner CORNER --at NAME=VALUE

Every figure in this page comes from such a run unless it is named as a hand run or as taken from the failure
record. The front-end bench was not run, and the phase-domain-response bench was run at ss cold alone. The crossings
that the limits file already holds as rows (the sampler at ss, 1.14 V, −40 °C, and the DCC range at ff, 1.14 V,
125 °C and with skewed passives) are judged by signoff on every run and are only quoted here.

.. list-table:: Crossings and the options that select them
   :header-rows: 1
   :widths: 14 12 9 10 12 43

   * - crossing
     - transistors
     - supply
     - temperature
     - passives
     - options
   * - ss cold
     - ss
     - 1.14 V
     - −40 °C
     - wcs
     - ``--corner slow --at temp=-40``
   * - ff hot low
     - ff
     - 1.14 V
     - 125 °C
     - bcs
     - ``--corner fast --at vdd=1.14 --at temp=125``
   * - ff hot
     - ff
     - 1.26 V
     - 125 °C
     - bcs
     - ``--corner fast --at temp=125``
   * - sf cold
     - ss
     - 1.14 V
     - −40 °C
     - bcs
     - ``--corner slow_fast_passives --at temp=-40``
   * - sf hot
     - ss
     - 1.14 V
     - 125 °C
     - bcs
     - ``--corner slow_fast_passives --at temp=125``
   * - fs cold
     - ff
     - 1.26 V
     - −40 °C
     - wcs
     - ``--corner fast_slow_passives --at temp=-40``
   * - fs hot
     - ff
     - 1.26 V
     - 125 °C
     - wcs
     - ``--corner fast_slow_passives --at temp=125``
   * - tt cold
     - tt
     - 1.2 V
     - −40 °C
     - typical
     - ``--corner typical --at temp=-40``
   * - tt hot
     - tt
     - 1.2 V
     - 125 °C
     - typical
     - ``--corner typical --at temp=125``

Note that ``--at`` takes one setting each time it is given, and a comma makes a sweep of that setting, so the supply
and the temperature of the ff hot low crossing need two options.

Bias
----

The bias bench ramps the supply into the DCO's current DAC and reports the start-up time against the
specification's 2 us (row bias_startup). The reference current is given for the DAC and DCO results below.

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 42

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - startup_us 0.967 (iout 54.8 uA)
     - met
     - none
   * - ff hot low
     - startup_us 0.937 (iout 104.1 uA)
     - met
     - none
   * - ff hot
     - startup_us 0.933 (iout 113.0 uA)
     - met
     - none
   * - sf cold
     - startup_us 0.985 (iout 72.2 uA)
     - met
     - none
   * - sf hot
     - startup_us 0.967 (iout 85.3 uA)
     - met
     - none
   * - fs cold
     - startup_us 0.951 (iout 80.5 uA)
     - met
     - none
   * - fs hot
     - startup_us 0.931 (iout 84.5 uA)
     - met
     - none
   * - tt cold
     - startup_us 0.957 (iout 78.5 uA)
     - met
     - none
   * - tt hot
     - startup_us 0.941 (iout 85.5 uA)
     - met
     - none

The reference current spans 54.8 to 113.0 uA (2.1:1), against 64.3 to 109.8 uA at the three sign-off corners (bias
bench, ``--corner typical,slow,fast``). The low end is ss cold, where the current is 15% below the slow corner's.
With power-down asserted the output leaks 2.2 to 2.3 uA at ff and 125 °C (iout_off_na), which no row limits.

Prescaler
---------

The prescaler bench sweeps the input from 25 MHz to 4 GHz and reports the highest and lowest frequencies that are
divided by exactly 8 (rows prescaler_fastest, at least 1500 MHz, and prescaler_slowest, at most 200 MHz).

.. list-table::
   :header-rows: 1
   :widths: 16 28 14 42

   * - crossing
     - figure
     - met
     - action
   * - every crossing
     - f_max_mhz 4000, f_min_mhz 25
     - met
     - none

Both figures are the ends of the sweep at all nine crossings, so the prescaler divides correctly over the whole swept
range.

Fine DAC
--------

The DAC bench sweeps all 1024 fine codes with vring held 0.42 V below the supply and the DAC fed by the bias cell. It
was run with ``--samples 0``, so the figures are for the nominal devices and the mismatch row (dac_monotonic, at least
0 LSB, typical with 10 samples) was left out. The smallest step is given against that row's limit, and the largest
differential nonlinearity against the 0.5 LSB goal that the DCO bench holds (dac_dnl).

.. list-table::
   :header-rows: 1
   :widths: 16 40 10 34

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - step_min_lsb 0.9996, dnl_max_lsb 0.0004, full scale 128.7 uA
     - met
     - none
   * - ff hot low
     - step_min_lsb 0.9998, dnl_max_lsb 0.0004, full scale 269.3 uA
     - met
     - none
   * - ff hot
     - step_min_lsb 0.9998, dnl_max_lsb 0.0003, full scale 291.0 uA
     - met
     - none
   * - sf cold
     - step_min_lsb 0.9997, dnl_max_lsb 0.0003, full scale 169.9 uA
     - met
     - none
   * - sf hot
     - step_min_lsb 0.9990, dnl_max_lsb 0.0010, full scale 193.4 uA
     - met
     - none
   * - fs cold
     - step_min_lsb 0.9997, dnl_max_lsb 0.0004, full scale 230.7 uA
     - met
     - none
   * - fs hot
     - step_min_lsb 0.9997, dnl_max_lsb 0.0005, full scale 220.8 uA
     - met
     - none
   * - tt cold
     - step_min_lsb 0.9995, dnl_max_lsb 0.0005, full scale 200.5 uA
     - met
     - none
   * - tt hot
     - step_min_lsb 0.9997, dnl_max_lsb 0.0004, full scale 205.3 uA
     - met
     - none

The full scale follows the bias current, 2.3:1 over the crossings.

Output buffer
-------------

The output-buffer bench drives the buffer from a 600 MHz ring-like pair through 400 Ohm and loads it with the
serializer's clock pin and the prescaler. Its figure is the duty cycle of clk_out (row output_duty, 47 to 53%, a
stretch row).

.. list-table::
   :header-rows: 1
   :widths: 16 30 12 42

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - duty_pct 51.01
     - met
     - 1 Tohm shunt on every node of the bench (see below)
   * - ff hot low
     - duty_pct 50.86
     - met
     - none
   * - ff hot
     - duty_pct 50.88
     - met
     - none
   * - sf cold
     - duty_pct 51.31
     - met
     - 1 Tohm shunt on every node of the bench (see below)
   * - sf hot
     - duty_pct 50.69
     - met
     - none
   * - fs cold
     - duty_pct 50.51
     - met
     - none
   * - fs hot
     - duty_pct 50.75
     - met
     - none
   * - tt cold
     - duty_pct 50.89
     - met
     - 1 Tohm shunt on every node of the bench (see below)
   * - tt hot
     - duty_pct 50.63
     - met
     - none

At −40 °C with ss or tt transistors the bench first stopped before its transient, because ngspice found no operating
point (gmin and source stepping both failed and every node read NaN). A plain ``op`` of the same deck converged by
source stepping and failed once the bench's ``reltol=1e-4`` was set, so the failure was one of convergence and not of
the circuit. The self-biased inverters and the prescaler start from a static input there, the case that the DCO bench
meets at ss and −40 °C. The bench now puts a 1 Tohm shunt on every node (``.option rshunt=1e12``) as the DCO bench
does, and the figures at the three cold crossings above come from the bench so changed. At typical it gives 50.61%.

Oscillator
----------

The DCO bench runs the ring fed by the bias cell, with its samplers, output buffer and prescaler as loads, over every
band at both ends of the fine range, then at the 600 MHz code. The rows of the limits file are dco_low_end (lowest
band at fine 0, at most 400 MHz), dco_high_end (highest band at the top code, at least 600 MHz) and dco_band_overlap
(at least 10%). The same run prints the DCO's goals, which hold at the three sign-off corners: f_max_mhz at least
690 MHz for the slowdown after extraction, fine_over_step at least 1.5, header_margin_v at least 0.1 V, the three
settling times at most 1 us, ring_drift_pct at most 0.05% and inj_shift_pct at most 0.3%. A goal is named below only
where it is missed.

.. list-table::
   :header-rows: 1
   :widths: 12 40 22 26

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - f_min 156.1 MHz, f_max 658.9 MHz, overlap 43.8%, 600 MHz at band 0
     - rows met, f_max goal (690 MHz) missed
     - not mended (see below)
   * - ff hot low
     - f_min 377.3 MHz, f_max 1256.9 MHz, overlap 57.6%, ring_drift_pct 0.066
     - rows met, drift goal (0.05%) missed
     - not mended (see below)
   * - ff hot
     - f_min 402.4 MHz, f_max 1305.6 MHz, overlap 56.8%, ring_drift_pct 0.065
     - dco_low_end missed, drift goal missed
     - not mended, needs a row (see below)
   * - sf cold
     - f_min 228.1 MHz, f_max 865.7 MHz, overlap 50.2%, header_margin_v 0.112
     - met
     - none
   * - sf hot
     - f_min 272.3 MHz, f_max 973.1 MHz, overlap 49.7%, header_margin_v 0.038
     - rows met, header goal (0.1 V) missed
     - not mended (see below)
   * - fs cold
     - f_min 250.8 MHz, f_max 961.8 MHz, overlap 56.5%
     - met
     - none
   * - fs hot
     - f_min 282.7 MHz, f_max 1011.9 MHz, overlap 50.2%, ring_drift_pct 0.063
     - rows met, drift goal missed
     - not mended (see below)
   * - tt cold
     - f_min 242.0 MHz, f_max 930.9 MHz, overlap 53.0%
     - met
     - none
   * - tt hot
     - f_min 276.2 MHz, f_max 984.5 MHz, overlap 51.6%
     - met
     - none

At ff hot the lowest band starts at 402.4 MHz, so no code reaches the 400 MHz of N = 8 there. The bias current is at
its highest (113.0 uA, against 109.8 uA at the fast corner) while the supply stays at 1.26 V. The fast corner itself
gives 369.0 MHz at −40 °C (dco bench, ``--corner fast``), so its row does not show the case. The DCO cells are not
mended here. The margin needed is small, and an extracted ring will run slower than its schematic, but the row is
judged on the schematic until the core is drawn, so this crossing needs a row of its own. At ff hot low the same band
starts at 377.3 MHz, because the lower supply cuts the current.

At ss cold the bias gives 54.8 uA, 15% less than at the slow corner, and f_max falls to 658.9 MHz, below the 690 MHz
that the slow corner keeps for extraction. The locked row dco_high_end is met, and the goal is held at the slow corner
alone. On the drawn core the row is missed there. 600 MHz still falls in band 0, although the bench's run at its
600 MHz code (band 0, fine 387) read 585.4 MHz, so the figures taken at that code are for a ring 2.4% slow.

With ss transistors against fast passives at 125 °C the bias current is high against the weakest devices, and the
DAC header keeps only 0.038 V of saturation margin at band 0 and the top fine code (973 MHz). The 600 MHz code sits
in band 7, where the DAC carries less current, so the goal is missed only at codes well above 600 MHz.

With ff transistors at 125 °C the ring moves by 0.063 to 0.066% over the microsecond after the start-up bypass opens.
The failure record traces this to the header's gate leakage through the DAC filter resistor. The drift is a goal and
no row limits it.

Phase-domain response
---------------------

The pdr bench finds the codes for 600 and 400 MHz on the DCO fed by the bias cell and maps the correction of one
rising and one falling injection against the ring's phase. Its row at 600 MHz is realignment_600 (0.3 to 0.7, each
edge), and it was run at ss cold only.

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 32

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - beta_600 0.604 rising, 0.635 falling; beta_400 0.594 rising, 0.698 falling
     - met
     - none, but the 400 MHz falling edge is 0.002 inside its bound

The first attempts stopped at the fixture's operating point, which did not converge at ss cold without a node shunt,
and then at a first run too short for the front end's 6.1 to 6.7 ns delay there. The fixture in model/fit.py now
has the 1 Tohm shunt and its clock windows follow one constant for the longest front-end delay (8 ns), and the bench
ran at this crossing (signoff sim pdr at slow with temp=-40, schematic). At 400 MHz the falling edge's beta varies by
about 0.03 between runs of the same sequence at typical, so the 0.698 against 0.7 is within that scatter.

Sampler
-------

The sampler bench runs a ring fed by the bias cell with the IP's loads, finds the trim code with the inputs shorted,
and searches for the ring crossing at which the decision flips, measured from the injector's crossing. Where the table
gives no mismatch samples it was run with ``--samples 0``, so the figure is for the nominal devices. offset_trimmed_ps is given against the 10 ps of sampler_offset_trimmed and offset_raw_ps
is reported. The ss cold crossing is the locked row sampler_offset_trimmed_slow_cold and was not run here. The failure
record gives the kept track-and-hold sampler's decision instant there as −3.1 to −1.0 ps from the injector's crossing
at the typical, slow and fast corners and at ss cold, without mismatch (hand runs of the sampler bench, schematic).

.. list-table::
   :header-rows: 1
   :widths: 12 40 16 32

   * - crossing
     - figure
     - met
     - action
   * - ss cold
     - locked row, worst offset_trimmed_ps 5.33 over 10 mismatch samples
     - met
     - none
   * - ff hot low
     - offset_trimmed_ps 2.21, offset_raw_ps 4.08, trim code 30
     - met
     - none
   * - ff hot
     - offset_trimmed_ps 1.56, offset_raw_ps 1.78, trim code 29
     - met
     - none
   * - sf cold
     - worst offset_trimmed_ps 4.19 over 10 mismatch samples, offset_raw_ps up to 4.57
     - met
     - none
   * - sf hot
     - worst offset_trimmed_ps 4.19 over 10 mismatch samples, offset_raw_ps up to 7.58
     - met
     - none
   * - fs cold
     - worst offset_trimmed_ps 3.35 over 10 mismatch samples, offset_raw_ps up to 10.47
     - met
     - none
   * - fs hot
     - worst offset_trimmed_ps 3.35 over 10 mismatch samples, offset_raw_ps up to 13.46
     - met
     - none
   * - tt cold
     - offset_trimmed_ps 1.09, offset_raw_ps 2.58, trim code 30
     - met
     - none
   * - tt hot
     - offset_trimmed_ps 1.24, offset_raw_ps 2.36, trim code 30
     - met
     - none

At sf cold the bench first stopped at its ring deck, where gmin and source stepping failed without a node shunt, and at
sf hot a decision was left unresolved away from the flip. With the shunt, trials that stop on the latch difference,
and stop conditions that end 1 ps before a run's end, both crossings ran with 10 mismatch samples, as did the fs crossings (signoff sim sampler at slow_fast_passives and
at fast_slow_passives with temp=-40,125 and --samples 10, schematic). At sf cold up to two trials of a sample were
left unresolved away from the flip and the searches still ended. The ss cold row ran all 10 samples with a worst trimmed
offset of 5.33 ps (signoff sim sampler at slow with temp=-40, schematic).

At sf hot the trimmed search of the rising edge put the flip between −7.03 and −6.28 ps, but its first trial, at −4.03
ps, left the latch unresolved after 1.5 ns. The bench takes an unresolved latch as the flip itself, so it stops with
"decisions are not monotonic in time". An input 2.3 ps past the flip is 11 to 14 mV at the ring slope of 5 to 6 mV/ps
that the other crossings print, so the latch resolves slowly with ss transistors at 125 °C and fast passives. In the
untrimmed searches of both edges the first trial, at −1.03 ps, was also unresolved and was taken as the flip. This was
not traced further.

Reference front end
-------------------

The front-end bench takes about 40 minutes a corner and was not run here. The DCC range rows at ff hot low and with
skewed passives at both ends of temperature are locked crossing rows, judged by signoff on every run. The failure
record gives hand runs of the end codes with the front end's real loads (schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 40 12 32

   * - crossing
     - figure
     - met
     - action
   * - ff hot low
     - shorten 343 ps, lengthen 359 ps (at least 300 ps each), hand runs
     - met in hand runs
     - both DCC capacitors enlarged and the stage-two pull-up resistor shortened; locked rows
   * - sf hot
     - shorten 353 ps, lengthen 406 ps (at least 300 ps each), hand runs
     - met in hand runs
     - as above; locked rows
   * - sf cold, fs cold, fs hot
     - locked rows, judged by signoff
     - see signoff
     - none here
   * - ss cold, ff hot, tt cold, tt hot
     - not run
     - not run
     - none

The DCC step rows (dcc_step_max, dcc_monotonic) were not run at any crossing.

Open items
----------

The crossings leave these items. None of them is a locked crossing row.

.. list-table::
   :header-rows: 1
   :widths: 14 12 30 44

   * - block
     - crossing
     - row or goal
     - state
   * - DCO
     - ff hot
     - dco_low_end, 402.4 MHz (at most 400)
     - missed on the schematic, needs a crossing row
   * - phase-domain response
     - ss cold
     - realignment_600 (0.3 to 0.7)
     - met, 0.604 and 0.635 (400 MHz falling edge 0.698, stretch row)
   * - DCO
     - ss cold
     - f_max goal, 658.9 MHz (at least 690)
     - missed on the schematic, to be run on the extracted core
   * - DCO
     - sf hot
     - header_margin_v goal, 0.038 V (at least 0.1)
     - missed at band 0 only, the 600 MHz code is in band 7
   * - DCO
     - ff hot low, ff hot, fs hot
     - ring_drift_pct goal, 0.063 to 0.066% (at most 0.05)
     - missed, tracked by the loop's integral path
