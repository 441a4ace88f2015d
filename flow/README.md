# ilpll_ctrl place and route

ilpll_ctrl is placed and routed by the stock OpenROAD-flow-scripts at `$FLOW_HOME` on the ihp-sg13g2 platform. `flow/run.sh` (also `make flow`) runs the flow from synthesis to detailed routing in `build/flow/`, then times the routed block at the slow and fast corners in sessions of its own and prints the figures as `name = number` lines. Every run starts from an empty `build/flow/`. The script exits non-zero when a step of the flow fails or a figure cannot be read.

The stock synthesis reads the SystemVerilog with yosys's built-in `read_slang` (`SYNTH_HDL_FRONTEND = slang`), so no conversion step is needed. Nothing from the flow is copied into the repository. The flow is given its configuration and hooks from this folder:

| file | use |
|---|---|
| config.mk | design, platform, floorplan, corners, margins and hooks |
| ilpll_ctrl.sdc | clocks, port delays, derates and crossings |
| post_cts.tcl | reads the constraints again once the clock tree is built, then repairs timing |
| tracks.tcl | routing tracks on the cells' grid |
| fastroute.tcl | global routing layers and adjustment |
| report.tcl | extraction, timing, area, power and antenna check of the routed block at one corner |

## Flow settings

The flow repairs timing at both corners (`CORNERS = slow fast`) with a hold margin of 0.1 ns and a setup margin of 0.05 ns. Timing repair after clock tree synthesis is done in `post_cts.tcl` instead of the stock step (`SKIP_CTS_REPAIR_TIMING = 1`), because the port delays count from the registers' mean clock arrival, which exists only once the tree is built. The liberty's fanout limit of 8 also holds on clock nets, so the tree is built with clusters of 8 sinks (`CTS_CLUSTER_SIZE`) and a buffer distance of 100 um at the root.

The platform's routing tracks do not fall on the cells' pin grid. `tracks.tcl` places the Metal1 to Metal5 tracks at 0.48 um in x (the site width) and 0.42 um in y (a ninth of the row height), where the pins' centres lie, and `fastroute.tcl` reduces the global router's capacity by 30%. Fill uses `sg13g2_fill_1` and `sg13g2_fill_2` only.

## Constraints

### Clocks

| clock | port | period | note |
|---|---|---|---|
| clk_logic | clk_logic | 20 ns | the inverted reference, 50% duty |
| div8 | div8 | 5.263 ns | ring / 8 at N = 12 and the DCO's top code (190 MHz) |
| pclk | pclk | 10 ns | APB, asynchronous to both others |

Every clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. Cell and net delays are derated by 5% early and late. Inputs are driven by `sg13g2_buf_4`, and outputs carry 10 fF.

### Inputs and outputs

| ports | clock | max | min | counted from |
|---|---|---|---|---|
| early_rise, early_cross | clk_logic, falling edge | 1.5 ns | 0.4 ns | the port's edge |
| early_fall | clk_logic, rising edge | 1.5 ns | 0.4 ns | the port's edge |
| psel, penable, pwrite, paddr, pwdata | pclk | 4.0 ns | 0.2 ns | registers' mean arrival |
| prdata, pready, pslverr | pclk | 4.0 ns | 0.0 ns | registers' mean arrival |
| band, fine, trim_a, trim_b, trim_c, short, inj_en, lengthen, shorten, dac_startup, pd, locked, lost_lock, cal_fail, band_fail, state | clk_logic | 4.0 ns | 0.0 ns | registers' mean arrival |
| ref_lost, inj_en, locked | div8 | 1.0 ns | 0.0 ns | registers' mean arrival |

Samplers A and C decide on the rising edge of inj, which is the falling edge of clk_logic as the front end makes it, and sampler B decides on the falling edge of inj (doc/design_review.rst, S6). The samplers are clocked beside this block's clock port rather than through its tree, so their delays count from the port. The sampler's delay from its clock to early is 0.47, 0.72 and 1.04 ns at the fast, typical and slow corners (model bench sampler fit on the schematic, CI signoff run of c24fd7a). The bounds of 0.4 and 1.5 ns leave room for the wire to the block and for the cold slow corner, which the fit did not run. The delay holds for an input 30 ps from the sampler's flip. A decision closer to the flip resolves later, and that tail is not covered.

The analog controls change only between calibration steps, but they are still timed against the clock of their register. inj_en and locked are gated by ref_lost from the div8 domain, so they carry an output delay against each clock, and the paths from one clock to the other clock's delay are cut.

### Crossings

rst_n and presetn assert the reset synchronisers directly, so the paths from these ports to the synchronisers' reset pins are not timed. Each crossing into a two-flop synchroniser is bounded by the shorter period of its two clocks (`set_max_delay -ignore_clock_latency`) and has no hold check. The words of the two handshakes (`config_sync`, `live_sync`) wait two destination cycles behind their request, so they take the request's bound. The Gray count's bound of one div8 period keeps its skew into the synchroniser below one count. No clock pair is cut as a whole, so a crossing that is not listed here is timed as a synchronous path and fails.

| from | to | bound | endpoints |
|---|---|---|---|
| pclk | clk_logic | 10 ns | `config_sync` request synchroniser and destination word, `live_sync` acknowledge synchroniser |
| clk_logic | pclk | 10 ns | `config_sync` acknowledge synchroniser, `live_sync` request synchroniser and destination word |
| div8 | clk_logic | 5.263 ns | Gray count synchroniser, `ref_lost_logic_synchroniser` |
| div8 | pclk | 5.263 ns | `ref_lost_synchroniser` |
| clk_logic | div8 | 5.263 ns | the reference, N and search-state synchronisers of `ref_watch` |

## Sign-off timing

`report.tcl` loads the routed database (`5_route.odb`) in one session for each corner, extracts it with the PDK's OpenRCX rules for that corner, and reads the constraints with the tree built before the SPEF. The slow corner uses `sg13g2_stdcell_slow_1p08V_125C` with maximum RC, the fast corner `sg13g2_stdcell_fast_1p32V_m40C` with minimum RC, and typical uses `sg13g2_stdcell_typ_1p20V_25C` with nominal RC for area, cell count, power and the antenna check. The worst slack covers every path group, including the crossings' bounds, recovery and removal.

| figure | meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | worst setup slack |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold slack |
| drc_violations | the detailed router's violations after its last pass |
| antenna_violations | nets that break the antenna rule (`check_antennas`) |
| route_violations | the sum of both |
| cell_area_um2, cell_count | standard cells without fill |
| die_area_um2 | die |
| power_typical_mw | total power at typical with the timer's default activity |

The power figure uses OpenSTA's default activity (0.1 toggles a clock cycle on the data inputs, propagated through the logic) with every clock running. It is not a measured activity, and most of the registers hold still once the loop is locked.

## Results

From `signoff sim signoff/ilpll.toml flow` on commit e4a85d7 (routed layout, extracted):

| figure | value | limit |
|---|---|---|
| setup slack, slow | -3.80 ns | at least 0 |
| hold slack, slow | 0.31 ns | at least 0 |
| setup slack, fast | 0.83 ns | at least 0 |
| hold slack, fast | 0.11 ns | at least 0 |
| detailed-route violations | 0 | |
| antenna violations | 0 | |
| route violations | 0 | at most 0 |
| cells | 18,807 | |
| cell area | 244,890 um2 | |
| die | 737,211 um2 | |
| power at typical | 10.1 mW | |

The slow setup miss is on the fine search's interpolation, from the flip counts through two multipliers into the divider's start value, and on the APB read path to prdata. The PDK's OpenRCX rules give far more coupling capacitance than the platform's rules, which the flow's wire estimates follow, so the flow left long nets unbuffered. With the platform's rules the same routed block has +0.077 ns of setup slack at slow (flow/report.tcl by hand). The run took 108.8 CPU minutes, 44 of them in detailed routing.

Reports and logs are left in `build/flow/` (`flow.log`, `report_CORNER.log`, and `reports/ihp-sg13g2/ilpll_ctrl/base/timing_CORNER.rpt`).

The script is not yet a bench of `signoff/ilpll.toml`. It takes 109 CPU minutes, and signoff would start it about 37 minutes into its run, after the rows ahead of it, which would carry CI past 120 minutes. The figures above come from a run in which it was one (`signoff sim signoff/ilpll.toml flow` on e4a85d7), and the five flow rows stand in `signoff/pending` with them.
