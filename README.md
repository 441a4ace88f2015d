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

Figures come from the schematic (leaf cells from xschem with estimated wire loads) or from the real-number model fitted at a corner, as the run column says. The corners are the specification's: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, slow passives) and fast (ff, 1.26 V, −40 °C, fast passives), and the crossings that the limits hold as rows of their own. The worst corner is given. "signoff run" is a whole `signoff run signoff/ilpll.toml` on the merged tree (all benches at every corner), and a bench name alone is a `signoff sim` of that bench. Nothing is extracted yet. CI's own run prints every figure again, and `signoff/pending` gives each open row's reason.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| lowest frequency (band 31, fine 0) | ≤ 400 MHz | 369.0 MHz | fast | schematic, dco bench, signoff run | met |
| highest frequency (band 0, fine 1023) | ≥ 600 MHz | 744.4 MHz | slow | schematic, dco bench, signoff run | met |
| band overlap | ≥ 10% | 44.2% | slow | schematic, dco bench, signoff run | met |
| realignment factor at 600 MHz | 0.3 to 0.7 | 0.425 (rising), 0.445 (falling); 0.52 to 0.53 at slow | fast | schematic, pdr bench at each corner | met |
| realignment factor at 400 MHz (stretch) | 0.3 to 0.7 | 0.357 (falling) | fast | schematic, pdr bench at each corner | met |
| sampler offset after trim, worst of 10 samples | ≤ 10 ps | 5.65 ps | slow | schematic, sampler bench (10 samples at slow) | @SAMPSTATUS@ |
| sampler offset after trim at ss, 1.14 V, −40 °C | ≤ 10 ps | @COLDFIG@ | crossing | schematic, sampler bench | @COLDSTATUS@ |
| DCC range, shorten | ≥ 300 ps | 633.6 ps | fast | schematic, frontend bench, signoff run | met |
| DCC range, lengthen | ≥ 300 ps | 524.8 ps | fast | schematic, frontend bench, signoff run | met |
| DCC range at ff, 1.14 V, 125 °C (shorten, lengthen) | ≥ 300 ps | 345.0, 357.5 ps | crossing | schematic, frontend bench, signoff run | met |
| DCC range with skewed passives, −40 and 125 °C | ≥ 300 ps | 357.5 ps (shorten, ss with fast passives, 125 °C) | crossing | schematic, frontend bench, signoff run | met |
| DCC largest step | ≤ 20 ps | 18.4 ps at fast; slow not yet run since the bench's start was mended | fast | schematic, frontend bench, signoff run | met at typical and fast |
| DCC smallest step (monotonic) | ≥ 0 ps | 4.9 ps at fast; slow as above | fast | schematic, frontend bench, signoff run | met at typical and fast |
| bias start-up | ≤ 2 us | 0.95 us | every corner | schematic, bias bench, signoff run | met |
| prescaler highest input | ≥ 1500 MHz | 4000 MHz (top of sweep) | every corner | schematic, prescaler bench, signoff run | met |
| prescaler lowest input | ≤ 200 MHz | 25 MHz (bottom of sweep) | every corner | schematic, prescaler bench, signoff run | met |
| output duty (stretch) | 47 to 53% | 50.45 to 50.63% | every corner | schematic, outbuf bench, signoff run | met |
@LOOPROWS@
| lock time from reset | ≤ 20 us | 18.33 us at typical; no lock within 20 us at fast for N = 8 and for N = 10 between bands | fast | model fitted at each corner, model bench, signoff run | unmet, pending |
| integrated jitter, 10 kHz to 25 MHz | ≤ 9 ps rms | 3.68 ps (an estimate) | slow | model/noise.py on fits of the schematic, noise budget run | @JITSTATUS@ |
| integrated jitter (stretch) | ≤ 7 ps rms | 3.68 ps (an estimate) | slow | as above | @JITSTATUS@ |
| model against transistors, phase step | ≤ 20% | | | agreement bench not built | not yet run |
| logic bench failures, cases, reset unknowns | 0, ≥ 6, 0 | 0, 16, 0 | none | model (Verilator) and Icarus, logic bench, signoff run | met |
| logic setup and hold slack, slow and fast | ≥ 0 ns | | | flow script not built | not yet run |
| routed logic violations | 0 | | | flow script not built | not yet run |

The DCO bench also holds its own goals at every corner (signoff run): DNL at most 0.0011 LSB over all 1024 codes, the DAC gate settling within 0.68 to 0.86 us after a vring step, and a ring drift of 0.005 to 0.027% over the first microsecond, so the F1 and F2 repairs hold at the corners. On 10 mismatch samples at typical the DAC stays monotonic with a smallest step of 0.45 LSB and a worst DNL of 0.66 LSB (dac bench, signoff run). doc/crossings.rst gives each block's figures at the crossings of the specification's ranges, and doc/design_review.rst the findings with their covering runs.

## Running it

On a fresh machine with the tools that `.ci/run` checks for (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`):

```
python3 -m pip install -r requirements.txt && python3 -m pytest -q tests        # the tests (they build the co-simulation library)
make && signoff sim signoff/ilpll.toml loop --corner typical                    # the closed loop on transistors at typical, prints lock_held
```

The loop run takes about 45 CPU minutes on one core.

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure to the specification (`signoff run signoff/ilpll.toml`). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
