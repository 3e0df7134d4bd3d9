# rodapc

rodapc is a burst-mode VCSEL driver with digital automatic power control
(APC) for the 1.244 Gb/s upstream port of a GPON ONU, in SKY130. A cascoded
NMOS current switch steers a 7-bit DAC current (80 uA a step, 10.16 mA full
scale) between the laser and a dummy load, and a gated sink adds 0 to 3 mA
of pre-bias. The APC samples the monitor photodiode only at the end of
one-bits: a boosted common gate turns the monitor current into a voltage,
a track-and-hold opened by the data edge that ends the one holds it, and a
StrongARM latch compares it with the reference, at most once every eight
bits. A controller steps the modulation code once per burst by the
majority of its decisions.
The code is held in a counter between bursts, so the set-point follows the
one level and not the mark density, and nothing droops in the gaps.

## 1. Block diagram

The figure below shows the blocks and the signals between them.

```
 TXD_P/N ──> ld_predrv ──SWP/SWN──> ld_core ──OUT──> laser (VDDL) ~~> photodiode ──MON──┐
                                     ^    ^                                              │
 CODE[6:0], PRE[3:0], BEN ───────────┘    └── VBD, VBP, VCAS <── ld_bias <── IBIAS       │
                                                     │ IBM                               v
 IREF ───────────────────────────────────────────────┴─────────────────────────────> mon_fe
                                                                                  VX │ VR
 CLK, TXD_P/N ──> strobe_gen ──TRACK───────────────────────────────────────────> mon_latch
                    │     ^ ARM                                                      │ DEC
                    │     │                                                          v
                    └─WCLK, FIRED──> apc_ctrl (CLK/8) <──────────────────────────────┘
                                        ^       │ CODE[6:0] to ld_core
 CODE_LD, CODE_IN[6:0], APC_EN, FAST, ──┘       └──> SAT_HI, SAT_LO, EOL
 EOL_TH[6:0]
```

| Block | File | Function |
|---|---|---|
| ld_predrv | spice/ld_predrv.sp | Two-stage CML predriver, high level from a native follower |
| ld_core | spice/ld_core.sp, layout/ld_core.py | Cascoded switch pair, 127-unit DAC, pre-bias sink, dummy load, gate switches; drawn and extracted |
| ld_bias | spice/ld_bias.sp | Mirrors IBIAS into VBD, VBP, VCAS, VBN and the monitor bias, with the VBD diode under a copy of the switch gated from VH |
| mon_fe | spice/mon_fe.sp | Native common gate held by a one-transistor booster, reference subtraction, 2.5 kohm load and clamp |
| mon_latch | spice/mon_latch.sp | Native followers on matched sinks, track-and-hold, StrongARM latch and SR output |
| strobe_gen | spice/strobe_gen.sp | Word counter, strobe enable, hold from the data edge, word clock |
| apc_ctrl | rtl/apc_ctrl.sv | Synchronisers, 16-bit vote counter, saturating code counter, fast-start search, end-of-life alarm |
| rodapc | spice/rodapc.sp | Top level |

## 2. Results

The output core ld_core is drawn by layout/ld_core.py (doc/notes/ld_core_layout.md), and every row that simulates it (eye, mon, burst, power and apc) uses its extracted netlist, with capacitance only and parallel fingers merged. Every other block is a schematic with estimated wire loads. The model rows come from the real-number model (model/rodapc_model.sv), whose parameters the model bench takes from the transistors at the same corner, and the ctrl and flow rows from the controller's logic. The figures at the corners where a row is judged were printed by the whole `signoff run signoff/rodapc.toml` of `.ci/run`, which ended SIGNOFF PASS with every row met. The stretch row burst_on_stretch, which gates nothing, is missed and listed in signoff/pending. Limits are the specification's. The datasheet (doc/datasheet.md) gives pins, ratings, timing, application information and the recorded characteristics.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| rise, fall, jitter | eye.* | 200 ps, 200 ps, 60 ps | met | met | met | met |
| density, latch, apc_settle, apc_setpoint, burst_on, burst_off, off_current, power | as named | the specification's | met | met | met | met |
| spread | thr.threshold_ua | sigma/mean at most 0.02667 | 0.0166 | | | met |
| model_settle | model.settle_bursts | at most 6 | 5 | 6 | 6 | met |
| model_density | model.density_pct | at most 4% | 0 | 0 | 0 | met |
| model_agreement | model.threshold_err_ua | at most 1.92 uA | 0.389 | 0.589 | 0.289 | met |
| ctrl_bench, ctrl_reset | ctrl.failures, ctrl.unknowns | 0 | 0, 0 | | | met |
| flow_setup, flow_hold, flow_route | flow.setup_slack_ns, flow.hold_slack_ns, flow.route_violations | at least 0 ns, at least 0 ns, 0 | +0.054 ns, +0.107 ns, 0 | | | met |

The ctrl and flow rows are judged once, at tt, because the testbench is logic in Icarus and the flow script times the kit's slow and fast standard-cell corners itself (doc/notes/ctrl.md and doc/notes/flow.md). Four planted faults are caught in the same run. Two are circuit faults: prebias_ungated (the pre-bias gates of ld_core tied on, in schematic and layout alike) is caught by off_current, and hold_cap_tenfold (the hold capacitors of mon_latch ten times too large) moves the model's figures and is caught by model_density. The logic fault code_without_reset is caught by ctrl_reset, and the layout fault array_drain_band, in the drawn core's configuration, is caught by LVS.

The drawn core has its own configuration, signoff/ld_core.toml, judged on the extracted netlist with the predriver and bias as schematics. In the same CI run it ended SIGNOFF PASS, with zero DRC errors in KLayout and Magic, an LVS match and the planted layout fault caught by LVS.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| edge | core.edge_ps | at most 200 ps | met | met | met | met |

The project adds rows of its own for cases found in the reviews (doc/design_review.rst). They are judged like the locked rows. The stability rows run the front end's loop-gain and kick bench at every corner with the photocurrent at zero, at the zero level and at 300 uA, and show the worst of the three; a margin of 180 degrees is a loop whose gain stays below 1.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| follow | mon.follow_pct | at most 4% | 0.11 | 0.16 | 0.11 | met |
| isolated_240 | mon240.isolated_240_codes | at most 0.5 codes | 0.068 | 0.068 | 0.136 | met |
| booster_margin | stability.booster_pm_deg | at least 45 degrees | 81.7 | 86.6 | 84.8 | met |
| hold_margin | stability.hold_pm_deg | at least 45 degrees | 180 | 180 | 149.8 | met |
| clamp_bias_margin | stability.clamp_bias_pm_deg | at least 45 degrees | 96.1 | 95.6 | 100.2 | met |
| kick_vx, kick_vr | stability.kick_vx_ns, stability.kick_vr_ns | at most 2 ns | 0.68, 0.59 | 0.68, 0.65 | 0.77, 0.59 | met |
| recovery | stability.recovery_ns | at most 1.6 ns | 0.73 | 0.82 | 0.63 | met |
| reach_240 | reach.margin_pct | at least 1.6% | 8.52 | 9.56 | 8.01 | met |
| reach_240_mismatch | reach.margin_pct, lowest of 30 samples | at least 1.6% | | 6.13 | | met |
| rating | burst.rating_v | at most 1.98 V | 1.80 | 1.62 | 1.98 | met |
| model_fast_settle, model_fast_setpoint | model.fast_settle_bursts, model.fast_setpoint_codes | at most 2, at most 1 code | 1, 0.00 | 1, 0.00 | 1, 0.10 | met |
| burst_on_stretch | burst.on_ns | at most 2 ns (stretch) | 2.62 | 3.20 | 2.29 | missed |

The monitor path is a native common gate held still by a one-transistor booster, with 100 uA of standing current in its matched loads, native followers on matched sinks, and a StrongARM with an NMOS input pair. Its threshold-sigma budget was written before it was simulated (doc/notes/mon_fe.md section 2), and the 30 samples of the spread row gave 1.99 uA against the budget's 2.17 uA. The hold is timed from the data edge that ends the strobed one, and a following one holds half a bit later at its settled level, so the hold comes 49 to 61 ps before the laser's falling edge at every corner and crossing (doc/notes/strobe_gen.md section 7). The reach rows hold the monitor current of code 127, with PRE 9 from the application rule, above the latch threshold at a 240 uA reference, with one ld_bias feeding the DAC and the monitor bias as in the transmitter. The drain of the VBD diode follows the tail node of the switch pair through a copy of the switch gated from VH, so full scale lies within 1.8% of 10.19 mA at every corner and crossing and code 127 reaches at least 4.8% above the threshold at 240 uA (doc/notes/ld_bias.md section 8). The bit gates of ld_core, whose outputs the BEN edges kick above VDD, are built from 5 V devices, so the device rating row holds at every corner, at VDD itself at ff_hot (doc/notes/ld_core.md section 5). The controller carries an end-of-life alarm and a fast-start search in the first burst after a reset or a load (doc/notes/apc_ctrl.md). The burst start is 2.29 to 3.20 ns, and the stretch goal of 2 ns is open, because a stiffer bias moved isolated_240 past its limit at a crossing (doc/notes/ld_bias.md section 6). The crossings of the supply, temperature and passive ranges are recorded in doc/crossings.md. Open items, with their best figures, are listed in signoff/pending.

In the closed-loop runs the bench finds the lowest code whose one level reaches the reference from operating points of the DAC, loads the counter four codes below it, and runs seven bursts with the controller acting. The per-row figures of the run are in build/signoff/rodapc/spec/table.md after `make test`. The figure below shows the run at tt. It is drawn by `make plots` from the waveforms of that run.

![Closed-loop APC at tt](doc/apc_tt.png)

## 3. Use

Two commands cover the work. The first draws and extracts ld_core, builds the controller and runs the whole transmitter in closed loop at the typical corner, and the second runs every test and the sign-off:

```
make transmitter
make test
```

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog, Magic, Netgen, KLayout with its Python module, Yosys and OpenROAD with the stock OpenROAD flow under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`. Python 3 with NumPy and pytest runs the measurements and their tests. `make test` runs `signoff run` on signoff/rodapc.toml, with pytest and `signoff run` on signoff/ld_core.toml beside it, then prints the logs of those two and signoff/pending. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

The records below are made outside CI, and their results are kept in the notes named.

| Command | Record | Notes |
|---|---|---|
| `make crossings` | Each block's shortest bench at the four crossings of the ranges | doc/crossings.md |
| `make stopped-clock` | TRACK with the bit clock stopped, at tt, ss_cold and ff_hot | doc/notes/strobe_gen.md |
| `make apc-mon-open`, `make apc-ibias-absent` | Closed loop at tt with MON open or IBIAS absent | doc/notes/apc_loop.md |
| `make spread-record` | Spread at 60 and 240 uA, 30 samples at tt | doc/datasheet.md section 6 |
| `make dac-record` | Laser current at every code, at tt, ss_cold and ff_hot | doc/datasheet.md section 6 |
| `make noise-record` | Input-referred noise of the monitor path at 60, 120 and 240 uA, at tt | doc/datasheet.md section 6 |
| `make pattern-record` | Light and VX at the ends of an isolated one and a run of seven at 240 uA, at tt, ss_cold and ff_hot | doc/notes/ld_bias.md section 5 |
| `make model-records` | Model records at each corner: a GPON-length burst, settling from codes 0 and 127, set-point against mark density and against the reference, an ageing laser with the end-of-life alarm, and fast start | doc/notes/model.md sections 4, 13 and 15 |
| `make apc-fast` | Closed loop at tt with FAST high from a load of code 0 | doc/notes/model.md section 15.4 |
| `make apc-240` | Closed loop at 240 uA with PRE 9 at the fast, hot, low-supply and the slow-transistor, fast-passive crossings | doc/notes/ld_bias.md section 8.5 |
| `make ctrl-slips` | Each check of the controller testbench on a copy of the RTL with the slip it guards against | doc/notes/ctrl.md section 3 |
| `make routed-cosim` | The flow afresh, then the controller testbench and the closed loop at tt with the routed netlist | doc/notes/flow.md section 5 |
| `make layout-plot`, `make plots` | The figures of this page and of the datasheet | doc/datasheet.md |

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME, with both configurations side by side) took 3,228 s of wall time on 8 cores (53 min 48 s), and 290.6 CPU-minutes of user plus system time, against a budget of 30 minutes and 150 CPU-minutes. Both are over the budget, and the item ci_time is listed in signoff/pending. The cores of the machine that made this run are about 2.1 times slower than those of the earlier record of 1,042 s and 83.9 CPU-minutes: the eye bench at tt and 120 uA took 62 s here for the circuits of that record, against 28.9 s there, and 67 s for the present ones. The reach rows add 33 runs of about a minute each.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per block, and the top level |
| rtl/ | apc_ctrl in SystemVerilog |
| model/ | Real-number model of the loop around apc_ctrl, its testbench and its records |
| flow/ | Settings and script of apc_ctrl through the stock OpenROAD flow |
| benches/ | ngspice decks and command benches of every row, the laser model and the stimulus |
| measure/ | Waveform measurements of the benches, and the stimulus generator |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches, planted faults and test cases |
| layout/ | klayout.db script of the drawn output core, the finger merge of its extraction and its picture |
| doc/ | Design review table, crossing records, notes on design failures and figures |
