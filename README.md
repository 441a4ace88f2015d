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

RESULTS_TABLE

## Running it

On a fresh machine with the tools of this repository's CI (ngspice 45, xschem, Verilator, Icarus, Yosys, the IHP SG13G2 PDK under `$PDK_ROOT`) and the sign-off command `signoff`:

```
make && python3 -m pytest -q tests                                  # build everything and run the tests
signoff sim signoff/ilpll.toml loop --corner typical                # closed loop on transistors at typical, prints lock_held
```

`signoff` is a tool this project needs: it runs every bench at every corner and holds each figure to the specification (`signoff run signoff/ilpll.toml`). Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.
