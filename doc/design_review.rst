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
     - Not yet run: the model bench (lock time at every corner and N, target between bands) and the logic bench.
   * - R2
     - high
     - Tuning range. A DAC adding 8% of current moves the frequency only 4 to 6%, short of a band step, and at the slow
       corner a constant-gm bias pushes the header into triode and the fine range collapses.
     - Fine legs add 20% of current with 10 bits, the bias mixes rsil and rppd for a flat current, and the header keeps
       0.1 V of saturation margin at the slow corner.
     - dco bench, every corner: fine range per band, header margin and kdco (RESULTS_R2).
   * - R3
     - high
     - Band coverage. Binary units of 5% and off units that still load their node with about 16% of their value give a
       bank of 2.0 to 2.3:1, and an extracted ring runs well below its bare schematic.
     - Unit about 10% of the node load, off units held by a weak pull-up so they load the node by under 10%, and wire
       loads estimated in the schematic.
     - dco bench, every corner: f_min, f_max, overlap and bank ratio (RESULTS_R3). The extracted core is not drawn yet.
   * - R4
     - high
     - Reference duty error at the slow corner. With a static DCC code, 200 ps of duty error gives a spur of -28 to
       -18 dBc.
     - Sampler B on the falling edge and a duty calibration of the DCC code.
     - Sampler B is built and in the loop. The duty calibration is not built yet, so this is not yet run; the loop
       bench sets the DCC code from a front-end run at its corner.
   * - R5
     - high
     - The reference stops while locked and the controller, clocked by it, freezes with locked = 1.
     - ref_watch in the div8 domain, status synchronised into pclk.
     - Not yet run: ref_watch and the logic bench are not built. Status is synchronised into pclk in the register
       block already.
   * - R6
     - high
     - The die warms after lock, fine reaches its rail and the loop loses lock with a full band search.
     - Band steps in LOCKED with a fine preload, loss of lock only with band and fine at their ends, clamped
       integrator, and a flat bias current.
     - The clamp is covered by the RTL unit bench of loop_filter. Band tracking is not built yet, so the drift cases
       are not yet run.
   * - R7
     - medium
     - The sampler clock and the injection clock differ in load and delay, and an NMOS input pair samples a 0.45 V
       crossing in weak inversion.
     - The sampler is clocked by the injection net at the injector, injection is disabled by a static switch so inj
       always toggles, and the sense amplifier has a PMOS input pair.
     - loop bench: sampler-to-injector skew from edge times (RESULTS_R7).
   * - R8
     - medium
     - Bias and DAC current noise reach the ring through the header and dominate the jitter at the slow corner.
     - RC low-pass below 100 kHz on the DAC mirror gate with a start-up bypass, and the bias and DAC noise as a line of
       the noise budget.
     - The filter is in dco_dac. The noise budget is not built yet, so this is not yet run.
   * - R9
     - medium
     - The loop run is too short to show a held lock, and its CPU time was underestimated.
     - The run starts in INJECT from codes found at its corner with a 150 ps phase error, the lock detector needs two
       windows, and the CPU time is measured at typical first.
     - loop bench: lock flag time, held cycles and CPU minutes (RESULTS_R9).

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
CASES_TABLE
