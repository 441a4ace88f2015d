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

Figures come from the schematic (leaf cells from xschem with estimated wire loads) or from the real-number model fitted at a corner, as the run column says. The corners are the specification's: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, slow passives) and fast (ff, 1.26 V, −40 °C, fast passives), and the crossings that the limits hold as rows of their own. The worst corner is given. "CI signoff run" is the `signoff run signoff/ilpll.toml` of the clean-clone CI run of 4bff68b (the CI time section below; the run of ab404b1 gave the same figures), and a bench name alone is a `signoff sim` of that bench. Only the drawn core's own configuration (below) is extracted. CI's own run prints every figure again, and `signoff/pending` gives each open row's reason.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| lowest frequency (band 31, fine 0) | ≤ 400 MHz | 368.9 MHz | fast | schematic, CI signoff run, dco bench | met |
| highest frequency (band 0, fine 1023) | ≥ 600 MHz | 744.3 MHz | slow | schematic, CI signoff run, dco bench | met |
| band overlap | ≥ 10% | 44.1% | slow | schematic, CI signoff run, dco bench | met |
| highest frequency at ss, 1.14 V, −40 °C | ≥ 600 MHz | 659.0 MHz on the schematic, missed on the drawn core (band 0 at fine 1023 stays below 600 MHz) | crossing | schematic, CI signoff run, dco bench | unmet |
| lowest frequency at ff, 1.26 V, 125 °C | ≤ 400 MHz | 402.4 MHz | crossing | schematic, CI signoff run, dco bench | unmet |
| realignment factor at 600 MHz | 0.3 to 0.7 | 0.426 (0.43 to 0.53 over the corners) | fast | schematic, CI signoff run, pdr bench | met |
| realignment factor at 400 MHz (stretch) | 0.3 to 0.7 | 0.399 (0.40 to 0.48) | fast | schematic, CI signoff run, pdr bench | met |
| sampler offset after trim from the injector's null, worst of the samples | ≤ 10 ps | 64.9 ps (44.8 typical, 31.1 fast), two samples each; a sampler holding on the injector's own clock gave 3.50 ps worst of 10 in the sampler bench but is not yet in the other benches | slow | schematic, signoff sim sampler on dcb4c3b | unmet |
| sampler offset after trim at ss, 1.14 V, −40 °C | ≤ 10 ps | 61.1 ps from the null (two samples) | crossing | schematic, signoff sim sampler on dcb4c3b | unmet |
| DCC range, shorten | ≥ 300 ps | 633.7 ps | fast | schematic, CI signoff run, frontend bench | met |
| DCC range, lengthen | ≥ 300 ps | 524.8 ps | fast | schematic, CI signoff run, frontend bench | met |
| DCC range at ff, 1.14 V, 125 °C (shorten, lengthen) | ≥ 300 ps | 345.1, 357.6 ps | crossing | schematic, CI signoff run, frontend bench | met |
| DCC range with skewed passives, −40 and 125 °C (shorten, lengthen) | ≥ 300 ps | 358.9, 401.7 ps (ss with fast passives, 125 °C) | crossing | schematic, CI signoff run, frontend bench | met |
| DCC largest step | ≤ 20 ps | 18.4 ps (18.1 to 18.4) | fast | schematic, CI signoff run, frontend bench | met |
| DCC smallest step (monotonic) | ≥ 0 ps | 4.9 ps (4.9 to 6.7) | fast | schematic, CI signoff run, frontend bench | met |
| bias start-up | ≤ 2 us | 0.95 us | typical | schematic, CI signoff run, bias bench | met |
| prescaler highest input | ≥ 1500 MHz | 4000 MHz (top of sweep) | every corner | schematic, CI signoff run, prescaler bench | met |
| prescaler lowest input | ≤ 200 MHz | 25 MHz (bottom of sweep) | every corner | schematic, CI signoff run, prescaler bench | met |
| output duty (stretch) | 47 to 53% | 50.45 to 50.63% | every corner | schematic, CI signoff run, outbuf bench | met |
| lock on transistors, typical | lock_held = 1 | 1 (settling run flag at 2.81 us; transistor run with N = 12 cycles in every reference cycle and a correction of the right sign) | typical | schematic, CI signoff run, loop bench (two-run form) | met |
| lock on transistors, every corner | lock_held = 1 | 1 at typical, fast and slow | every corner | schematic, CI signoff run, loop bench (two-run form) | met |
| reference spur after offset trim | ≤ −32 dBc | −32.9 dBc at clk_out (p1 − n1 −34.3, p2 − n2 −33.9 dBc) | slow | schematic, loop bench on c661082 (transistor run at the loop's equilibrium, spur from the last ten of 20 cycles) | met |
| reference spur (stretch) | ≤ −35 dBc | −32.9 dBc at slow (−34.2 typical, −37.5 fast) | slow | as above | unmet (stretch) |
| held offset of the ring from the injector's null (project row) | ≤ 10 ps | 66.1 ps (54.4 typical, 42.6 fast) | slow | schematic, loop bench on c661082 | unmet |
| power at 600 MHz, every analog block | ≤ 10 mW | 2.52 mW | typical | schematic, loop bench on c661082 (transistor run) | met |
| lock time from reset | ≤ 20 us | 13.67 us (13.55 slow, 13.05 fast) | typical | model fitted at each corner, CI signoff run, model bench | met |
| integrated jitter, 10 kHz to 25 MHz | ≤ 9 ps rms | 3.17 ps at clk_out (an estimate) | slow | model/noise.py on fits of the schematic, with the sampler as detector noise and the output buffer at clk_out, signoff sim model on 0555723 | met (estimate) |
| integrated jitter (stretch) | ≤ 7 ps rms | 3.17 ps (an estimate) | slow | as above | met (estimate) |
| model against transistors, phase step | ≤ 20% | 16.37% (6.65% typical, 4.21% fast) | slow | schematic against the model fitted at the corner, CI signoff run, agree bench | met |
| logic bench failures, cases, reset unknowns | 0, ≥ 6, 0 | 0, 16, 0 | none | model (Verilator) and Icarus, CI signoff run, logic bench | met |
| logic setup slack, slow | ≥ 0 ns | −3.80 ns (fine search's interpolation divider) | slow | routed and extracted logic, signoff sim flow on e4a85d7 (flow not yet in CI) | unmet |
| logic hold slack slow, setup and hold fast | ≥ 0 ns | +0.31, +0.83, +0.11 ns | slow, fast | as above | met |
| routed logic violations | 0 | 0 (detailed route and antenna) | none | as above | met |

The controller is placed and routed by the kit's stock OpenROAD flow (flow/run.sh, `make flow`). It routes with no detailed-route or antenna violation, in 18,807 cells, 244,890 um² of cells and a 737,211 um² die. Hold slack is +0.31 ns at slow and +0.11 ns at fast, setup slack +0.83 ns at fast and −3.80 ns at slow, on the routed and extracted block with a 5% derate (signoff sim flow on e4a85d7). The slow setup misses on the fine search's interpolation divider, whose start value comes straight from two chained multipliers, with the kit's maximum OpenRCX rules loading the wires far beyond the flow's own estimates. The logic's power at typical is 10.1 mW with OpenSTA's default activity, against 0.5 mW planned, and the flow takes 109 CPU minutes, so the controller's arithmetic must be made sequential. Until then the flow is not a bench of signoff/ilpll.toml, because signoff would start it about 37 minutes into its run and carry CI past 120 minutes, and its rows stand in signoff/pending with these figures.

The DCO ring core with its injectors is drawn in Magic with the kit's device generators (`make layout`, layout/dco_core.tcl), its p and n halves mirrored about one axis (doc/plots/dco_core_layout.png). `signoff run signoff/dco_core.toml` passes on its own: DRC clean, LVS matched, 4055.8 um², 331.4 fF of wiring in the cell with 31 to 41 fF on each ring node (p1 40.5, n1 41.3, p2 32.0, n2 33.1, p3 30.7, n3 31.8 fF, Magic extraction, capacitance only), and core.beta_600 of 0.521, 0.520 and 0.473 at typical, slow and fast on the extracted core (0.571, 0.540 and 0.419 on the schematic with the same bench), with a layout fault that LVS catches. The extracted core is not yet simulated in signoff/ilpll.toml's benches, so every figure of the table above is still from the schematic. It needs one band more for 600 MHz at every corner (band 1, fine 719 at slow), so the DCO's top at slow must be measured again on it.

The DCO bench also holds its own goals at every corner (CI signoff run): DNL at most 0.0011 LSB over all 1024 codes, the DAC gate settling within 0.68 to 0.86 us after a vring step, and a ring drift of 0.005 to 0.027% over the first microsecond, so the F1 and F2 repairs hold at the corners. On 10 mismatch samples at typical the DAC stays monotonic with a smallest step of 0.45 LSB and a worst DNL of 0.66 LSB (dac bench, CI signoff run). doc/crossings.rst gives each block's figures at the crossings of the specification's ranges, and doc/design_review.rst the findings with their covering runs.

The model bench fits the real-number model at its corner and runs it from reset: the controller locks in 13.67, 13.55 and 13.05 us at typical, slow and fast (worst of N = 8, 10 and 12 with the target at a band centre and between bands), and the fine search leaves at most 0.06% of frequency error, inside half the injection lock range (CI signoff run, model fitted on the schematic; the residual from signoff sim model at each corner). The agreement bench fits only what the model's phase step reads (the 600 MHz code and gain, the realignment response at that code and the sampler). It starts the transistor top as the loop bench does, from a 64 ns start run's saved node voltages, sets fine from a short free run by the fitted gain, runs the top once up to 2.5 reference cycles before a 100 ps reference phase step, and continues a stepped and an unstepped run from that saved state. The transistor response is their difference edge by edge, and the model is run the same way. The two responses differ by at most 4.46, 16.78 and 3.79% of the step at typical, slow and fast, and the transistor response implies a realignment factor of 0.46 to 0.49, 0.39 to 0.48 and 0.45 to 0.49 (rising and falling edges) against the fitted 0.50 to 0.53, 0.52 to 0.53 and 0.43 to 0.44 (CI signoff run of 763e076, schematic). The figure is taken over 11 edges after the step, not 20 reference cycles, and the fitted lock range has not been compared at its edge (signoff/pending, agreement_window and lock_range_fit).

CI also applies three planted faults to copies of the project, and signoff must see each fail its row: a reversed crossing sign in the logic (logic bench), two DCC legs swapped (frontend bench at typical, on the project's row dcc_monotonic_typical, since a fault reruns its row at every corner of the row; −165.9 ps against a limit of 0, signoff sim frontend at typical with the patch), and the injectors' series switches drawn at a tenth of their width, which lowers the realignment factor at typical from 0.53 to 0.18 (pdr bench at typical, on the project's row realignment_600_typical; signoff run --only faults on 67fa232).

## The closed loop

The loop bench (`benches/loop.py`) runs the specification's two-run form at N = 12. It first finds its codes at its corner by short runs: the DCC code from the front end loaded by the injector and the samplers, the sampler trim with the inputs shorted (one search serves A, B and C, which are the same cell on the same clock), and the band and fine code for 600 MHz from the DCO alone (model/fit.py). A 64 ns start run then takes the whole top from its static operating point, with the reference starting at 24 ns, and saves every node voltage, with the DAC mirror's gate and input set back to their running levels, and every later transistor run starts from that state. The plan run at the fitted code gives the ring frequency that the behavioural ring of the settling run takes. The settling run has the front end, bias and samplers as transistors, ilpll_ctrl acting through d_cosim (Verilator) from INJECT on the preset codes with a 150 ps initial phase error, and the DCO and prescaler as behavioural sources fitted at the corner. The transistor run then starts every block as transistors at the loop's equilibrium: the settling run gives the offsets at which its samplers held the ring, the fitted realignment factor and null of each edge give the free ring frequency at which injection alone holds the ring there, and a short replan of the top fixes the fine code for it. The ring starts 40 ps early from that balance, so the correction's sign is judged on the first edges, and injection brings it back within about three reference cycles. The run lasts 20 reference cycles at every corner and judges N ring cycles in each of the last ten, the sign of the correction, the spur at clk_out beside those of p1 − n1 and p2 − n2, the held offset of the ring from the fitted null, and the power of every block through a sense source in each block's supply. The controller runs at the register default gains (ki_shift 3).

| figure (loop bench, signoff sim loop on c661082, schematic) | typical | slow | fast |
|---|---|---|---|
| codes | band 6, fine 468, trim 30, DCC code 61 | band 2, fine 528, trim 29, DCC code 55 | band 15, fine 439, trim 30, DCC code 63 |
| plan run, free ring at the fitted code | 598.15 MHz | 599.71 MHz | 597.06 MHz |
| settling run | lock flag at 2.81 us, fine held at 478 | lock flag at 3.10 us, fine held at 515 | lock flag at 2.81 us, fine held at 462 |
| transistor run | from fine 472, N cycles in every reference cycle, correction sign right, lock_held 1 | from fine 509, the same | from fine 459, the same |
| static offset of the ring crossing from the injection crossing (rising, falling) | +5.9 ps (+6.4, +5.3) | −5.5 ps (−0.2, −10.8) | +6.6 ps (+5.0, +8.2) |
| held offset from the fitted null, worse edge | 54.4 ps | 66.1 ps | 42.6 ps |
| largest reference spur, at clk_out (p1 − n1, p2 − n2) | −34.2 dBc (−35.8, −35.1) | −32.9 dBc (−34.3, −33.9) | −37.5 dBc (−39.2, −38.2) |
| power of the analog blocks | 2.52 mW | 1.97 mW | 3.51 mW |
| CPU minutes (codes with the start and plan runs, settling, transistor with its replans) | 8.2, 11.3, 7.4 (26.9 in all) | 7.9, 10.9, 6.0 (24.8) | 8.0, 12.5, 9.5 (29.9) |

Power by block over the judged cycles (same runs):

| block | typical | slow | fast |
|---|---|---|---|
| DCO (ring, bank, DAC) | 1.469 mW | 1.109 mW | 2.179 mW |
| of which the fine DAC dumps | 0.128 mW (106.5 µA) | 0.083 mW (73.2 µA) | 0.214 mW (170.0 µA) |
| output buffer | 0.394 mW | 0.346 mW | 0.465 mW |
| duty corrector | 0.203 mW | 0.187 mW | 0.206 mW |
| bias | 0.197 mW | 0.152 mW | 0.275 mW |
| samplers A, B and C | 0.066, 0.066, 0.064 mW | 0.042, 0.042, 0.041 mW | 0.105, 0.105, 0.103 mW |
| single-to-differential stage | 0.049 mW | 0.043 mW | 0.057 mW |
| prescaler | 0.012 mW | 0.011 mW | 0.014 mW |
| every analog block | 2.520 mW | 1.973 mW | 3.510 mW |

Typical and slow ran side by side and fast alone. Until c661082 the transistor run started from the settling run's held fine code and ended, after 20 cycles (40 at slow), between the injector's null and the samplers' balance, so its spur read −37.0, −34.3 and −39.3 dBc, 1 to 4 dB better than the full loop (doc/failures.rst, Loop spur at the equilibrium).

Before the ring was started from its running state, an injected anchor run had to wait out the fall of the ring's frequency after a static start, and the transistor run read a ring whose unpulled frequency was still falling, so its spur was 1.8 dB (typical) and 4.1 dB (fast) more optimistic than now (doc/failures.rst, Loop bench started from the running ring). The bench took 26.6 to 32.9 CPU minutes a corner in the CI runs before the equilibrium start, at or over the 30 minutes that the two-run form is meant for, and 24.8 to 29.9 in the runs above. `make loop-falling` runs the two-run form with the ring started at the falling crossing of p1 − n1. At typical, before the running start, it gave lock_held 1 with correction sign +1, a static offset of −16.9 ps, a spur of −41.7 dBc at clk_out and 2.52 mW in 39.9 CPU minutes (loop bench, LOOP_CROSSING=falling, typical, schematic); it was not run again. `make loop-full` runs the whole loop on transistors from INJECT with a 150 ps error at typical and at slow (make loop-full-typical, loop-full-slow) and keeps each run's figures in doc/loop_full_typical.txt and doc/loop_full_slow.txt. Neither has been run since the running start and the equilibrium start, and the slow one takes several hours. At typical the lock flag rose at 2.81 us and lock held for 21 reference cycles, with a phase wander of 1.1 ps peak to peak and a static offset of +2.5 ps, in 77.9 CPU minutes (schematic, before the running start). Its spur at clk_out was −34.9 dBc (−36.3 dBc at p1 − n1, −35.7 dBc at p2 − n2). The full loop settles where the sampler balances, 51 ps from the injector's null, so the injection does work at every edge. The two-run form's transistor run now starts at that equilibrium and reads −34.2 dBc at typical, within 0.7 dB of the full loop, and −32.9 dBc at slow against −32.56 dBc from a hand run of the full loop. Moving the samplers' balance to the injector's null is open (signoff/pending, spur_sampler_balance and loop_held_offset).

![lock transient](doc/plots/settling_corners.png)

![DCO tuning](doc/plots/tuning_corners.png)

![phase noise by source](doc/plots/phase_noise_sources.png)

doc/plots/plot_datasheet.py writes the three plots from the CI signoff run of c24fd7a: the loop bench's settling runs and the dco bench's band sweeps at typical, slow and fast, and the phase noise by source that benches/noise_budget.py gives at the slow corner on that run's fits (an estimate). doc/datasheet.rst is the datasheet; its layout, flow and extracted figures are not yet run.

## Running it

On a fresh machine with the tools that `.ci/run` checks for (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`):

```
python3 -m pip install -r requirements.txt && make netlist && python3 -m pytest -q tests   # the tests (they build the co-simulation library and read the netlisted cells)
make && signoff sim signoff/ilpll.toml loop --corner typical                    # the closed loop on transistors at typical, prints lock_held
```

The loop bench takes about 25 to 30 CPU minutes a corner (signoff sim loop on c661082), two ngspice processes at most.

## CI time

Three clean-clone runs of `.ci/run` with an empty HOME passed (exit 0) on 8 cores: 763e076 twice, in 46.9 minutes of wall time and 288.4 CPU minutes and then in 51.6 and 323.3, and a52a444, which only lowers the priority of every bench but the loop, in 47.9 and 310.8 (their closing lines). Each gave SIGNOFF PASS for signoff/dco_core.toml and SIGNOFF OPEN for signoff/ilpll.toml with 31 of 37 spec items met and the six others pending, goals 9 of 9 and faults 3 of 3 caught, with the same figure for every row. A fourth run, of 1b7d4fa (documents only since a52a444), took 50.1 minutes and 334.1 CPU minutes with the same verdicts (loop 98.2, agreement 55.9, model 36.2, sampler 33.8, pdr 32.6, dco 25.3 CPU minutes), and a fifth, of 35c6eb4, which gave the drawn core's configuration two of signoff's workers and the top's six (since reverted), took 51.9 and 321.1. A sixth run, of ca59354, with the loop's transistor run at its equilibrium and 20 cycles at every corner, took 54.6 minutes and 315.2 CPU minutes with a helper's two ngspice runs beside it, so it is no measure of the budget; its loop took 25.9 CPU minutes at slow against 30.1 to 34.1 before, and fast (34.6) is now its slowest corner. Only the first run is inside both 300 CPU minutes and 50 minutes of wall time. The same benches took 5 to 25% more CPU from one run to the next, as the earlier runs of 4bff68b (426.2) and ab404b1 (272.6) did (doc/failures.rst, CI time from run to run). A deck's CPU time on this machine grows with the number of busy cores: one pdr deck took 13.2 CPU seconds alone and 18.2 to 20.4 with eight copies at once, so every bench costs about 1.4 times in CI what it costs alone (doc/failures.rst, CPU time and the runs beside it). Every bench prints its own CPU minutes (`cpu_minutes`), and the table puts each beside its line of the budget.

| part | CPU minutes, budget | first run of 763e076 | second run of 763e076 | run of a52a444 |
|---|---|---|---|---|
| loop, three corners | 96 | 86.0 (typical 26.6, slow 30.1, fast 29.3) | 94.1 (29.3, 31.9, 32.9) | 93.7 (28.9, 32.6, 32.2) |
| model, three corners | 36 | 31.5 (8.2, 14.9, 8.4) | 36.1 (10.1, 16.3, 9.7) | 32.6 (8.8, 14.9, 8.9) |
| pdr, three corners | 27 | 26.0 (8.5, 8.9, 8.6) | 31.5 (10.2, 10.8, 10.5) | 29.2 (9.5, 10.0, 9.7) |
| agreement, three corners | 30 | 49.9 (16.6, 15.5, 17.7) | 53.0 (18.1, 16.9, 18.0) | 51.9 (17.3, 15.7, 18.9) |
| dco, three corners and its two crossing rows | 24 | 22.2 (4.0, 4.2, 4.4, ss cold 4.7, ff hot 4.8) | 24.1 (5.2, 5.0, 5.0, 4.7, 4.1) | 24.2 (4.7, 4.6, 4.7, 5.3, 4.9) |
| sampler, all samples and corners | 30 | 27.2 (40 runs) | 32.1 | 30.0 |
| front end, all corners | 8 | 9.3 | 11.2 | 9.7 |
| drawn core configuration | 12 | 11.5 (core bench 3.9, 3.8, 3.8) | 13.6 (4.8, 4.4, 4.4) | 12.7 (4.3, 4.1, 4.3) |
| faults | 20 | 10.2 (injector at typical 7.5, DCC at typical 2.6, logic 0.1) | 10.7 (7.8, 2.8, 0.1) | 10.8 (7.8, 2.9, 0.1) |
| build, pytest, fault-tests, small decks, logic, DAC mismatch | 12 | 14.6 by difference (DAC 2.9; the bias, prescaler and output-buffer decks print no CPU figure, since ngspice in batch mode has no CPU read-out) | 16.9 (DAC 3.1) | 16.0 (DAC 3.0) |
| total before the flow | 295 | 288.4 | 323.3 | 310.8 |

The agreement bench is over its line in every run. In the first run its fits of the 600 MHz code, the realignment at that code and the sampler took 5.7 to 6.3 CPU minutes a corner, its start and plan runs 1.9 to 2.1, and its shared run with the stepped and unstepped runs from its saved state 6.9 to 8.7. The front end, the pdr bench and the small parts are over their lines in the slower runs, for the variation above. The sampler's trim is still found by one transient a trial, because both ways of finding it in one run cost more (doc/failures.rst, Sampler trim in one run). signoff starts runs in the order of the locked rows, so the loop starts 10 to 12 minutes into signoff's run, behind the dco, pdr, sampler and front-end runs, and takes 29 to 33 minutes at its slowest corner. The faults start after the last row and take about 5 minutes, set by the injector fault's rerun of the pdr bench at typical. On 2 cores a run would need about 110 to 125 minutes, an estimate from these runs' CPU minutes at the rate of two busy cores, against CI's 120 (signoff/pending, ci_time).

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure to the specification (`signoff run signoff/ilpll.toml`). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
