# heartbeat-ilpll

heartbeat-ilpll is the transmit clock of a serial-link PHY on IHP SG13G2 (1.2 V ±5%, −40 to 125 °C). It multiplies a 50 MHz reference to 400, 500 or 600 MHz (N = 8, 10, 12) with a subharmonically injection-locked ring PLL. Both edges of the reference fire complementary switched injection (CSI) into the first stage of a three-stage pseudo-differential ring, and a sub-sampling bang-bang detector clocked by the same injection net samples the same ring nodes, so injection and loop agree on one alignment instant without a pulse generator or timing calibration. A digital PI loop at the reference rate walks the DAC's fine code so that the injection does no net work.

## Block diagram

```
 ref_in ──► dcc ──► s2d ──┬── inj / injb ──► dco_core (ring + CSI on p1/n1, inj_en)
 (500 Ω)     ▲             │                    ▲ vring          │ p1/n1        │ p2/n2
             │             │                 dco_dac ◄─ iref ─ bias             ▼
   lengthen/shorten        │                    ▲ fine<9:0>     │          outbuf ──► clk_out (200 fF)
             │             ├── inj  ──► sampler A (rising edge) ◄┘               │ clk_div
             │             ├── injb ──► sampler B (falling edge) ◄┘              ▼
             │             └── clk_logic        │ early_rise, early_fall     prescaler ÷8
             │                    │             ▼                              │ div8
             └──────────────── ilpll_ctrl (SystemVerilog) ◄────────────────────┘
                   band<4:0> to dco_bank, fine<9:0>, trims, short, inj_en, status, APB
```

## Results

Figures come from the schematic (leaf cells from xschem with estimated wire loads) in `signoff sim` runs at the three corners of the specification: typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, slow passives) and fast (ff, 1.26 V, −40 °C, fast passives). The worst corner is given. Nothing is extracted yet, and no figure comes from the model, which is not built yet.

| row | limit | figure | corner | run | status |
|---|---|---|---|---|---|
| lowest frequency (band 31, fine 0) | ≤ 400 MHz | 320.4 MHz | fast | schematic, dco bench | met |
| highest frequency (band 0, fine 1023) | ≥ 600 MHz | 679.6 MHz | slow | schematic, dco bench | met |
| band overlap | ≥ 10% | 57.5% | slow | schematic, dco bench | met |
| realignment factor at 600 MHz | 0.3 to 0.7 | | | pdr bench not built | not yet run |
| realignment factor at 400 MHz (stretch) | 0.3 to 0.7 | | | pdr bench not built | not yet run |
| sampler offset after trim, worst of 10 samples | ≤ 10 ps | 2.20 ps | slow | schematic, sampler bench | met |
| sampler offset before trim, worst of 10 samples | reported | 12.2 ps | slow | schematic, sampler bench | reported |
| DCC range, shorten | ≥ 300 ps | 372.6 ps | slow | schematic, frontend bench | met |
| DCC range, lengthen | ≥ 300 ps | 368.9 ps | fast | schematic, frontend bench | met |
| DCC largest step | ≤ 20 ps | 11.9 ps | fast | schematic, frontend bench | met |
| DCC smallest step (monotonic) | ≥ 0 ps | 3.2 ps | fast | schematic, frontend bench | met |
| bias start-up | ≤ 2 us | 0.95 us | typical | schematic, bias bench | met |
| prescaler highest input | ≥ 1500 MHz | 4000 MHz (top of sweep) | every corner | schematic, prescaler bench | met |
| prescaler lowest input | ≤ 200 MHz | 25 MHz (bottom of sweep) | every corner | schematic, prescaler bench | met |
| output duty (stretch) | 47 to 53% | 49.8 to 50.1% | every corner | schematic, outbuf bench | met |
| lock on transistors, typical | lock_held = 1 | 1 (flag at 2.80 us, held 24 reference cycles) | typical | schematic, loop bench | met |
| lock on transistors, every corner | lock_held = 1 | 1 at typical, slow and fast (flag at 2.80 us each) | every corner | schematic, loop bench | met |
| reference spur after offset trim | ≤ −32 dBc | −22.7 dBc (at twice the reference) | slow | schematic, loop bench | unmet, pending |
| reference spur (stretch) | ≤ −35 dBc | −22.7 dBc | slow | schematic, loop bench | unmet |
| power at 600 MHz, every analog block | ≤ 10 mW | 1.59 mW | typical | schematic, loop bench | met |
| lock time from reset | ≤ 20 us | | | model bench not built | not yet run |
| integrated jitter, 10 kHz to 25 MHz | ≤ 9 ps rms | | | model and noise budget not built | not yet run |
| integrated jitter (stretch) | ≤ 7 ps rms | | | model and noise budget not built | not yet run |
| model against transistors, phase step | ≤ 20% | | | agreement bench not built | not yet run |
| logic bench failures, cases, reset unknowns | 0, ≥ 6, 0 | | | logic bench not built | not yet run |
| logic setup and hold slack, slow and fast | ≥ 0 ns | | | flow script not built | not yet run |
| routed logic violations | 0 | | | flow script not built | not yet run |

Rows not met or not built are listed with their reasons in `signoff/pending`, which CI prints. The bank ratio, fine range, header margin and injection-enable shift of the DCO, and the sampler's sampling delay, are design figures of the same benches; doc/design_review.rst quotes them.

## The closed loop

The loop bench (`benches/loop.py`) finds its codes at its corner by short runs inside the IP: the DCC code from the front end, the sampler trim with the inputs shorted, and the band and fine code for 600 MHz from free-running runs of the ring with the reference held low and injection enabled. It then times the first reference edge so that the first injection finds the ring 150 ps early, and runs every analog block as transistors for 3.3 us with ilpll_ctrl acting through d_cosim (Verilator), from INJECT on the preset codes. The wrapper writes ki_shift 1 (half a code a decision) because the ring's free-running frequency drifts down by about 0.3% a microsecond during the run, and the loop holds lock while it tracks that drift (fine rises about 16 codes a microsecond at every corner). The drift's cause is not found yet (doc/failures.rst, signoff/pending).

| figure (loop bench, schematic) | typical | slow | fast |
|---|---|---|---|
| lock_held | 1 | 1 | 1 |
| lock flag rose at | 2.80 us | 2.80 us | 2.80 us |
| reference cycles held to the end | 24 | 24 | 24 |
| initial phase error (ring early) | 149.9 ps | 149.3 ps | 150.2 ps |
| ring crossing after the injection crossing, held cycles | 18.9 ps | 30.9 ps | 10.9 ps |
| phase wander over the held cycles, peak to peak | 47.3 ps | 3.3 ps | 5.8 ps |
| sampler clock pin against the injector's crossing (rising, falling edge) | 1.4, −0.6 ps | 2.4, −1.1 ps | 0.3, −1.0 ps |
| largest reference spur | −28.7 dBc (2×) | −22.7 dBc (2×) | −36.2 dBc (2×) |
| power of the analog blocks | 1.59 mW | 1.31 mW | 2.12 mW |
| CPU minutes of the loop run | 42.6 | 36.4 | 50.2 |

The loop run takes more than 30 CPU minutes at every corner (36 to 50 minutes, one thread). The full run therefore stays in CI at every corner for now, and the specification's two-run form (a behavioural settling run and ten reference cycles on transistors) is listed in `signoff/pending` as not built. A whole CI run on 8 cores took about 66 minutes, over the 60 minute aim, mostly in the three loop runs and their code searches.

![lock transient](doc/plots/lock_transient.png)

![DCO tuning](doc/plots/dco_tuning.png)

The plots are written by doc/plots/plot_lock.py (from the loop bench's phase.csv at typical) and doc/plots/plot_dco.py (from the dco bench's log at typical), whose fine ends are joined by straight lines.

## Running it

On a fresh machine with the tools that `.ci/run` checks for (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`):

```
python3 -m pip install -r requirements.txt && python3 -m pytest -q tests        # the tests (they build the co-simulation library)
make && signoff sim signoff/ilpll.toml loop --corner typical                    # the closed loop on transistors at typical, prints lock_held
```

The loop run takes about 45 CPU minutes on one core.

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure to the specification (`signoff run signoff/ilpll.toml`). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
