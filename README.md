# rodapc

rodapc is a burst-mode VCSEL driver with digital automatic power control
(APC) for the 1.244 Gb/s upstream port of a GPON ONU, in SKY130. A cascoded
NMOS current switch steers a 7-bit DAC current (80 uA a step, 10.16 mA full
scale) between the laser and a dummy load, and a gated sink adds 0 to 3 mA
of pre-bias. The APC samples the monitor photodiode only at the end of
one-bits: a StrongARM latch behind a track-and-hold compares the monitor
signal with the reference, at most once every eight bits, and a controller
steps the modulation code once per burst by the majority of its decisions.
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
 CLK, TXD_P ──> strobe_gen ──STB───────────────────────────────────────────────> mon_latch
                  │     ^ ARM                                                        │ DEC
                  │     │                                                            v
                  └─WCLK, FIRED──> apc_ctrl (CLK/8) <────────────────────────────────┘
                                      │ CODE[6:0], SAT_HI, SAT_LO
                                      └──> ld_core
```

| Block | File | Function |
|---|---|---|
| ld_predrv | spice/ld_predrv.sp | Two-stage CML predriver, high level from a native follower |
| ld_core | spice/ld_core.sp | Cascoded switch pair, 127-unit DAC, pre-bias sink, dummy load, gate switches |
| ld_bias | spice/ld_bias.sp | Mirrors IBIAS into VBD, VBP, VCAS, VBN and the monitor bias |
| mon_fe | spice/mon_fe.sp | Common-gate monitor input, reference subtraction, 2 kohm load and clamp |
| mon_latch | spice/mon_latch.sp | Track-and-hold, StrongARM latch and SR output |
| strobe_gen | spice/strobe_gen.sp | Word counter, strobe gate, hold-instant delay, word clock |
| apc_ctrl | rtl/apc_ctrl.sv | Synchronisers, 16-bit vote counter, saturating code counter |
| rodapc | spice/rodapc.sp | Top level |

## 2. Results

Every figure below comes from the schematic with estimated wire loads. No
block is drawn yet, so none comes from an extracted layout, and the
real-number model is not built. The figures at the corners where a row is
judged were printed by the whole `signoff run signoff/rodapc.toml` of
`.ci/run`, which ended SIGNOFF OPEN. The figures at other corners (burst at
tt, apc_settle at ss_cold and ff_hot) were printed by
`signoff sim signoff/rodapc.toml BENCH --corner CORNER` on the same
circuits. Limits are the specification's.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| rise, iref 120 / 240 | eye.rise_ps | at most 200 ps | 23.2 / 28.7 | 23.9 / 31.7 | 25.6 / 32.6 | met |
| fall, iref 120 / 240 | eye.fall_ps | at most 200 ps | 80.1 / 66.1 | 78.9 / 65.8 | 82.3 / 67.8 | met |
| jitter, iref 120 / 240 | eye.dj_ps | at most 60 ps | 4.4 / 1.4 | 5.7 / 2.7 | 1.4 / 5.7 | met |
| rise_stretch, fall_stretch | eye.rise_ps, eye.fall_ps | at most 150 ps at tt | 28.7, 80.1 | | | met (stretch) |
| density | mon.density_pct | at most 4% | 0.28 | 0.05 | 0.33 | met |
| density_stretch | mon.density_pct | at most 2% at tt | 0.28 | | | met (stretch) |
| latch | latch.resolve_ns | at most 1.6 ns | 0.61 | 1.16 | 0.45 | met |
| spread | thr.threshold_ua | sigma/mean at most 0.02667, 30 samples at tt | 0.0384 | | | open |
| burst_on | burst.on_ns | at most 5 ns at ff_hot | 1.99 | 3.09 | 1.93 | met |
| burst_off | burst.off_ns | at most 5 ns at ff_hot | 0.23 | 0.34 | 0.19 | met |
| off_current | burst.off_ua | at most 50 uA at ff_hot | 5.3 | 5.2 | 5.4 | met |
| power | power.total_mw | at most 115 mW at tt | 64.7 | | | met |
| apc_settle | apc.settle_bursts | at most 6 at tt (printed at every corner) | 5 | 4 | 5 | met |
| apc_setpoint | apc.setpoint_pct | -8% to 8% | 0.86 | 0.91 | -1.71 | met |
| model_settle, model_density, model_agreement | model.* | | | | | not built |
| ctrl_bench | ctrl.failures | 0 | | | | not built |
| ctrl_reset | ctrl.unknowns | 0 | 0 | | | met |
| flow_setup, flow_hold, flow_route | flow.* | | | | | not built |

In the closed-loop runs the bench finds the lowest code whose one level
reaches the reference (57 at tt, 61 at ss_cold, 53 at ff_hot), loads the
counter four codes below it, and lets the controller act. At tt the code
climbed 53, 54, 55, 56, 57, stepped down after the fifth burst and then
alternated between 56 and 57. The figure below shows that run; it is drawn
by `make plots` from the waveforms that `make transmitter` leaves.

![Closed-loop APC at tt](doc/apc_tt.png)

The photocurrent peaks about 20% above its one level for less than 100 ps at
each rising edge that follows a zero. The laser current overshoots there,
which no row bounds; the monitor path filters it.

The project adds rows of its own for cases found in the review of the plan
(doc/design_review.rst). They are judged like the locked rows.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| isolated_240 | mon.isolated_240_codes | at most 0.5 codes | 0.48 | 0.34 | 0.68 | open |
| follow | mon.follow_pct | at most 4% | 0.33 | 1.20 | 0.33 | met |
| burst_on_cold, burst_off_cold | burst.on_ns, burst.off_ns | printed at ss_cold | | 3.09, 0.34 | | met (stretch) |

The benches also print the headroom of the output stage (vh_v, tail_v and
cascode_v, the lowest values during ones) and the switch-gate edge. At
ss_cold and iref 240 the predriver rail VH is 1.33 V, the tail node dips to
0.15 V for about 40 ps at each switching instant, and the gate edge is
65 ps. Open items, with their best figures, are listed in signoff/pending.


## 3. Use

Two commands cover the work. The first builds the controller and runs the
whole transmitter in closed loop at the typical corner, the second runs every
test and the sign-off:

```
make transmitter
make test
```

The project needs `signoff`, the sign-off command installed on the
machine, with ngspice 45 (with d_cosim and Icarus support), Icarus Verilog
and the sky130A PDK under `$PDK_ROOT`. Python 3 with NumPy and pytest runs
the measurements and their tests. `make test` runs `signoff run` on every
configuration in signoff/ and then prints signoff/pending. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failing item is on the pending list.

The whole CI run (`bash .ci/run` on a clean clone, with every bench at every
corner it is judged at, 30 mismatch samples and both planted faults) took
2,106 s of wall time on this machine's 8 cores, and 174 minutes of CPU. The
three closed-loop apc runs, about 25 minutes each, are the longest, so a
machine with 2 cores needs well over an hour.

## 4. Repository

| Folder | Contents |
|---|---|
| spice/ | One SPICE subcircuit per block, and the top level |
| rtl/ | apc_ctrl in SystemVerilog |
| benches/ | ngspice decks and command benches of every row, the laser model and the stimulus |
| measure/ | Waveform measurements of the benches, and the stimulus generator |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, Icarus testbenches, planted faults and test cases |
| doc/ | Design review table and notes on design failures |
