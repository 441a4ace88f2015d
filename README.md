# heartbeat-ilpll

heartbeat-ilpll is the transmit clock of a serial-link PHY on IHP SG13G2 (1.2 V ±5%, −40 to 125 °C). It multiplies a 50 MHz reference to 400, 500 or 600 MHz (N = 8, 10, 12) with a subharmonically injection-locked ring PLL. Both edges of the reference fire complementary switched injection (CSI) into the first stage of a three-stage pseudo-differential ring, and a sub-sampling bang-bang detector clocked by the same injection net samples the same ring nodes, so injection and loop agree on one alignment instant without a pulse generator or timing calibration. A digital PI loop at the reference rate walks the DAC's fine code so that the injection does no net work.

## Block diagram

```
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
```

## Results

Figures come from the schematic (leaf cells from xschem with estimated wire loads) or from the real-number model fitted at a corner, as the run column says. The corners are the specification's: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, slow passives) and fast (ff, 1.26 V, −40 °C, fast passives), and the crossings that the limits hold as rows of their own. The worst corner is given. "CI signoff run" is the `signoff run signoff/ilpll.toml` of a clean-clone CI run of this tree, and a bench name alone is a `signoff sim` of that bench. Only the drawn core's own configuration (below) is extracted. CI's own run prints every figure again, and `signoff/pending` gives each open row's reason.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| lowest frequency (band 31, fine 0) | ≤ 400 MHz | 369.0 MHz | fast | schematic, CI signoff run, dco bench | met |
| highest frequency (band 0, fine 1023) | ≥ 600 MHz | 744.4 MHz | slow | schematic, CI signoff run, dco bench | met |
| band overlap | ≥ 10% | 44.2% | slow | schematic, CI signoff run, dco bench | met |
| realignment factor at 600 MHz | 0.3 to 0.7 | 0.428 (0.43 to 0.53 over the corners) | fast | schematic, CI signoff run, pdr bench | met |
| realignment factor at 400 MHz (stretch) | 0.3 to 0.7 | 0.399 (0.40 to 0.48) | fast | schematic, CI signoff run, pdr bench | met |
| sampler offset after trim, worst of 10 samples | ≤ 10 ps | 6.33 ps (3.05 fast, 5.67 slow) | typical | schematic, CI signoff run, sampler bench | met |
| sampler offset after trim at ss, 1.14 V, −40 °C | ≤ 10 ps | 5.33 ps (worst of 10 samples) | crossing | schematic, CI signoff run, sampler bench | met |
| DCC range, shorten | ≥ 300 ps | 633.7 ps | fast | schematic, CI signoff run, frontend bench | met |
| DCC range, lengthen | ≥ 300 ps | 525.0 ps | fast | schematic, CI signoff run, frontend bench | met |
| DCC range at ff, 1.14 V, 125 °C (shorten, lengthen) | ≥ 300 ps | 345.1, 357.5 ps | crossing | schematic, CI signoff run, frontend bench | met |
| DCC range with skewed passives, −40 and 125 °C (shorten, lengthen) | ≥ 300 ps | 358.8, 401.8 ps (ss with fast passives, 125 °C) | crossing | schematic, CI signoff run, frontend bench | met |
| DCC largest step | ≤ 20 ps | 18.4 ps (17.8 to 18.4) | fast | schematic, CI signoff run, frontend bench | met |
| DCC smallest step (monotonic) | ≥ 0 ps | 4.8 ps (4.8 to 6.3) | fast | schematic, CI signoff run, frontend bench | met |
| bias start-up | ≤ 2 us | 0.95 us | typical | schematic, CI signoff run, bias bench | met |
| prescaler highest input | ≥ 1500 MHz | 4000 MHz (top of sweep) | every corner | schematic, CI signoff run, prescaler bench | met |
| prescaler lowest input | ≤ 200 MHz | 25 MHz (bottom of sweep) | every corner | schematic, CI signoff run, prescaler bench | met |
| output duty (stretch) | 47 to 53% | 50.45 to 50.63% | every corner | schematic, CI signoff run, outbuf bench | met |
| lock on transistors, typical | lock_held = 1 | 1 (settling run flag at 2.81 us; transistor run with N = 12 cycles in every reference cycle and a correction of the right sign) | typical | schematic, CI signoff run, loop bench (two-run form) | met |
| lock on transistors, every corner | lock_held = 1 | 1 at typical, fast and slow | every corner | schematic, CI signoff run, loop bench (two-run form) | met |
| reference spur after offset trim | ≤ −32 dBc | −33.7 dBc at clk_out (p1 − n1 −35.0, p2 − n2 −34.6 dBc) | slow | schematic, CI signoff run, loop bench (40 transistor cycles, spur from the last ten) | met |
| reference spur (stretch) | ≤ −35 dBc | −33.7 dBc at slow (−38.8 typical, −43.4 fast) | slow | as above | unmet (stretch) |
| power at 600 MHz, every analog block | ≤ 10 mW | 2.52 mW | typical | schematic, CI signoff run, loop bench (transistor run) | met |
| lock time from reset | ≤ 20 us | 13.35 us (13.09 typical, 12.85 fast) | slow | model fitted at each corner, CI signoff run, model bench | met |
| integrated jitter, 10 kHz to 25 MHz | ≤ 9 ps rms | 3.12 ps (an estimate) | slow | model/noise.py on fits of the schematic, CI signoff run, model bench | met (estimate) |
| integrated jitter (stretch) | ≤ 7 ps rms | 3.12 ps (an estimate) | slow | as above | met (estimate) |
| model against transistors, phase step | ≤ 20% | 15.96% (12.00% typical, 15.34% slow) | fast | schematic against the model fitted at the corner, CI signoff run, agree bench | met |
| logic bench failures, cases, reset unknowns | 0, ≥ 6, 0 | 0, 16, 0 | none | model (Verilator) and Icarus, CI signoff run, logic bench | met |
| logic setup slack, slow | ≥ 0 ns | −3.80 ns (fine search's interpolation divider) | slow | routed and extracted logic, signoff sim flow on e4a85d7 (flow not yet in CI) | unmet |
| logic hold slack slow, setup and hold fast | ≥ 0 ns | +0.31, +0.83, +0.11 ns | slow, fast | as above | met |
| routed logic violations | 0 | 0 (detailed route and antenna) | none | as above | met |

The controller is placed and routed by the kit's stock OpenROAD flow (flow/run.sh, `make flow`). It routes with no detailed-route or antenna violation, in 18,807 cells, 244,890 um² of cells and a 737,211 um² die. Hold slack is +0.31 ns at slow and +0.11 ns at fast, setup slack +0.83 ns at fast and −3.80 ns at slow, on the routed and extracted block with a 5% derate (signoff sim flow on e4a85d7). The slow setup misses on the fine search's interpolation divider, whose start value comes straight from two chained multipliers, with the kit's maximum OpenRCX rules loading the wires far beyond the flow's own estimates. The logic's power at typical is 10.1 mW with OpenSTA's default activity, against 0.5 mW planned, and the flow takes 109 CPU minutes, so the controller's arithmetic must be made sequential. Until then the flow is not a bench of signoff/ilpll.toml, because signoff would start it about 37 minutes into its run and carry CI past 120 minutes, and its rows stand in signoff/pending with these figures.

The DCO ring core with its injectors is drawn in Magic with the kit's device generators (`make layout`, layout/dco_core.tcl), its p and n halves mirrored about one axis (doc/plots/dco_core_layout.png). `signoff run signoff/dco_core.toml` passes on its own: DRC clean, LVS matched, 4055.8 um², 331.4 fF of wiring in the cell with 31 to 41 fF on each ring node (p1 40.5, n1 41.3, p2 32.0, n2 33.1, p3 30.7, n3 31.8 fF, Magic extraction, capacitance only), and core.beta_600 of 0.521, 0.520 and 0.473 at typical, slow and fast on the extracted core (0.571, 0.540 and 0.419 on the schematic with the same bench), with a layout fault that LVS catches. The extracted core is not yet simulated in signoff/ilpll.toml's benches, so every figure of the table above is still from the schematic. It needs one band more for 600 MHz at every corner (band 1, fine 719 at slow), so the DCO's top at slow must be measured again on it.

The DCO bench also holds its own goals at every corner (CI signoff run): DNL at most 0.0011 LSB over all 1024 codes, the DAC gate settling within 0.68 to 0.86 us after a vring step, and a ring drift of 0.005 to 0.027% over the first microsecond, so the F1 and F2 repairs hold at the corners. On 10 mismatch samples at typical the DAC stays monotonic with a smallest step of 0.45 LSB and a worst DNL of 0.66 LSB (dac bench, CI signoff run). doc/crossings.rst gives each block's figures at the crossings of the specification's ranges, and doc/design_review.rst the findings with their covering runs.

The model bench fits the real-number model at its corner and runs it from reset: the controller locks in 13.09, 13.35 and 12.85 us at typical, slow and fast (worst of N = 8, 10 and 12 with the target at a band centre and between bands), and the fine search leaves at most 0.06% of frequency error, inside half the injection lock range (CI signoff run, model fitted on the schematic; the residual from signoff sim model at each corner). The agreement bench takes the whole transistor deck and that model through a 100 ps reference phase step from lock, after trimming the fine code from a short injected run so that the ring sits where the integral path would hold it, and the two responses differ by at most 12.00, 15.34 and 15.96% of the step at typical, slow and fast (CI signoff run).

CI also applies three planted faults to copies of the project, and signoff must see each fail its row: a reversed crossing sign in the logic (logic bench), two DCC legs swapped (frontend bench, dcc_monotonic), and the injectors' series switches drawn at a tenth of their width, which lowers the realignment factor from 0.52 to 0.13 and raises the jitter estimate at slow from 3.11 to 10.41 ps (model bench, jitter).

## The closed loop

The loop bench (`benches/loop.py`) runs the specification's two-run form at N = 12. It first finds its codes at its corner by short runs: the DCC code from the front end loaded by the injector and the samplers, the sampler trim with the inputs shorted (one search serves A, B and C, which are the same cell on the same clock), and the band and fine code for 600 MHz from the DCO alone (model/fit.py). An injected run of the transistor DCO for 16 reference cycles then gives the frequency that the ring settles to once injection starts, about 0.4% below its free-running one. The settling run has the front end, bias and samplers as transistors, ilpll_ctrl acting through d_cosim (Verilator) from INJECT on the preset codes with a 150 ps initial phase error, and the DCO and prescaler as behavioural sources fitted at the corner. The transistor run then starts every block as transistors from the lock that the settling run reached, and judges N ring cycles in each reference cycle, the sign of the correction, the spur at clk_out beside those of p1 − n1 and p2 − n2, and the power. The controller runs at the register default gains (ki_shift 3), since the DAC's mirror gate now settles within a microsecond.

| figure (loop bench, CI signoff run, schematic) | typical | fast |
|---|---|---|
| codes | band 6, fine 468, trim 30, DCC code 61 | band 15, fine 438, trim 30, DCC code 63 |
| injected ring, 16 reference cycles | 598.12 MHz | 596.84 MHz |
| settling run | lock flag at 2.81 us, ring held 0.97 ps from the injection crossing | lock flag at 2.81 us, ring held 2.73 ps |
| transistor run | N cycles in every reference cycle, correction sign right, lock_held 1 | the same, lock_held 1 |
| static offset of the ring crossing from the injection crossing | −13.6 ps (rising −12.4, falling −14.8) | −10.4 ps (rising −12.8, falling −8.0) |
| largest reference spur, at twice the reference | −38.8 dBc at clk_out, −39.6 dBc at p1 − n1 and at p2 − n2 | −43.4 dBc at clk_out, −44.0 and −43.9 dBc |
| injection clock high-time error | −2.34 ps | −5.59 ps |
| sampler clock pins against the injector's crossing (A, B) | 1.96, −1.01 ps | 0.78, −1.29 ps |
| power of the analog blocks | 2.52 mW | 3.51 mW |
| CPU minutes (code search, anchor, settling, transistor) | 8.2, 7.9, 14.5, 9.8 (40.4 in all) | 8.2, 9.1, 16.7, 12.6 (46.5 in all) |

At slow the same CI run gives lock_held 1 with 40 transistor cycles, a spur of −33.7 dBc at clk_out (−35.0 dBc at p1 − n1, −34.6 dBc at p2 − n2), a static offset of −11.1 ps and 1.97 mW, in 42.8 CPU minutes. The bench takes 40 to 47 CPU minutes a corner, over the 30 minutes that the two-run form is meant for. `make loop-falling` runs the two-run form with the ring started at the falling crossing of p1 − n1. At typical it gave lock_held 1 with correction sign +1, a static offset of −16.9 ps, a spur of −41.7 dBc at clk_out and 2.52 mW in 39.9 CPU minutes (loop bench, LOOP_CROSSING=falling, typical, schematic). `make loop-full` runs the whole loop on transistors from INJECT with a 150 ps error and keeps its figures in doc/loop_full_typical.txt. At typical the lock flag rose at 2.81 us and lock held for 21 reference cycles, with a phase wander of 1.1 ps peak to peak and a static offset of +2.5 ps, in 77.9 CPU minutes (schematic). Its spur at clk_out was −34.9 dBc (−36.3 dBc at p1 − n1, −35.7 dBc at p2 − n2), 4 dB above the two-run form's −38.8 dBc. The full loop settles where the sampler balances, 51 ps from the injector's null, so the injection does work at every edge, and the two-run form's 20 transistor cycles end before the loop gets there. Its spur at slow is therefore likely optimistic, and moving the sampler's balance to the injector's null is open (signoff/pending, spur_sampler_balance).

![lock transient](doc/plots/settling_corners.png)

![DCO tuning](doc/plots/tuning_corners.png)

![phase noise by source](doc/plots/phase_noise_sources.png)

doc/plots/plot_datasheet.py writes the three plots from the CI signoff run of c24fd7a: the loop bench's settling runs and the dco bench's band sweeps at typical, slow and fast, and the phase noise by source that benches/noise_budget.py gives at the slow corner on that run's fits (an estimate). doc/datasheet.rst is the datasheet; its layout, flow and extracted figures are not yet run.

## Running it

On a fresh machine with the tools that `.ci/run` checks for (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`):

```
python3 -m pip install -r requirements.txt && python3 -m pytest -q tests        # the tests (they build the co-simulation library)
make && signoff sim signoff/ilpll.toml loop --corner typical                    # the closed loop on transistors at typical, prints lock_held
```

The loop bench takes about 40 CPU minutes at typical (CI signoff run), two ngspice processes at most. The whole of `.ci/run` on a clean clone of d9a6c18 with an empty HOME passed in 101.1 minutes and 503.0 CPU minutes on 8 cores, with the same figures as the run of c24fd7a that the table quotes; that is well over the 30 minutes aimed at, and on 2 cores it would not finish within CI's 120 (signoff/pending, ci_time).

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure to the specification (`signoff run signoff/ilpll.toml`). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
