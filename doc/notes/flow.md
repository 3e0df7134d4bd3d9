# apc_ctrl flow notes

## 1. Flow

apc_ctrl goes through the stock OpenROAD flow for sky130hd by flow/run.sh, with the settings of flow/config.mk. Synthesis reads the RTL through slang and maps with ABC against the typical Liberty. Placement, the clock tree and routing follow the flow's defaults at 35% utilisation, and timing is repaired at the kit's ss_100C_1v60 and ff_n40C_1v95 corners together (CORNERS = slow fast). The port budgets depend on the built tree, so post_cts.tcl reads the SDC again after the tree and repairs then. Every file of a run is written under $SIGNOFF_DIR.

## 2. Constraints

flow/constraint.sdc times every path on the word clock WCLK (6.431 ns) with 5% early and late derates, 200 ps setup and 50 ps hold uncertainty, buf_2 drivers and 10 fF loads. Port budgets count from the mean clock arrival at the registers, except for ARM. The budgets are listed below.

| Port | Budget | Reason |
|---|---|---|
| FIRED, DEC | settled 2.4 ns before the sampling edge, no earliest change credited | strobe_gen registers FIRED and the latch sets DEC at least 2.4 ns before that edge |
| BEN, CODE_LD, APC_EN, CODE_IN, RST_N | one word at most, no hold check | synchronised, or held behind a synchroniser |
| CODE, SAT_HI, SAT_LO | 3.0 ns output delay | the code reaches the DAC gates only between bursts |
| ARM | settled 3 bits (2.41 ns) after the wclk pin | sampled by the strobe gate at the CLK edge that ends the word |

WCLK rises at the fifth bit of the word (the Johnson state 0111 in spice/strobe_gen.sp), and the strobe gate reads ARM in the last bit (state 0000), closing at the CLK edge that ends it. ARM is launched by the WCLK edge that opens that half-word, so it has four bits (3.215 ns) from the edge that sets WCLK, less the WCLK buffers, the NAND4 and NAND2 of the gate and the strobe flop's setup. One bit is kept for those, which leaves 2.41 ns from the wclk pin. Both ends of that budget come from the same CLK edge, so it counts from the pin and has no reference pin. The 3.0 ns output delay of the first cut, counted from the mean arrival, let ARM settle as late as 3.98 ns after the wclk pin at the slow corner, after the strobe gate has closed.

## 3. Setup missed on the vote counter

The first cut missed setup by 2.354 ns at the slow corner on the vote counter's carry chain (votes[1] to votes[15]). The kit's adder map (cells_adders_hd.v) turned the counter's increment and decrement into a ripple of ha cells, and the path through them and the saturation logic took 8.3 ns at ss_100C_1v60. Repair after the tree sized and buffered it but could not change its structure.

The flow's period parser found no number in the SDC, because the period is the Tcl variable word_ns, so ABC_CLOCK_PERIOD_IN_PS now gives 6431 ps. This alone did not change the netlist, and neither did a target of 2500 ps. With ADDER_MAP_FILE left empty, ABC maps the counter itself, and the counter's worst path has 1.17 ns of slack at the slow corner. With the adder map gone, targets of 3000 ps and 6431 ps gave the same netlist. The RTL was not changed.

The runs are listed below, each made by `SIGNOFF_DIR=build/flowwork/N bash flow/run.sh` except where noted.

| Run | Change | Setup slack (slow, fast) | Hold slack (slow, fast) | Route violations |
|---|---|---|---|---|
| 1 | ABC period 6431 ps | -2.354, +1.875 ns | +0.215, +0.087 ns | 0 |
| 2 | ABC period 2500 ps | -2.354, +1.875 ns (same netlist) | +0.215, +0.087 ns | 0 |
| 3 | no adder map, period 3000 ps | +0.320, +1.872 ns | +0.288, +0.092 ns | 0 |
| 4 | as 3, with the ARM budget from the wclk pin | +0.261, +1.531 ns | +0.318, +0.109 ns | 0 |
| 5 | as 4 with period 6431 ps (flow make run directly) | +0.261, +1.531 ns (same netlist as 4) | +0.318, +0.109 ns | 0 |

## 4. Results

`signoff sim signoff/rodapc.toml flow --corner tt --out build/flowwork/sim2` gave the figures below with the settings of flow/. The run took 2.44 CPU minutes.

| Figure | Value | Worst path |
|---|---|---|
| setup_slack_ns | +0.261 | ARM output at the slow corner |
| hold_slack_ns | +0.109 | reset removal of votes[2] at the fast corner |
| route_violations | 0 | |

The worst register-to-register setup path is the vote counter at +1.17 ns (slow), and the worst data hold path is FIRED into pipe_valid[0] at +0.13 ns (fast). The block has 291 cells and 2808 um2 of cell area after synthesis.

## 5. Routed netlist

`make routed-cosim` runs the flow afresh into build/routed/flow and simulates its 6_final.v with the kit's functional cell models (primitives.v and sky130_fd_sc_hd.v, compiled with FUNCTIONAL and a 300 ps clock-to-output on every flop). The models' gates have no delay, so the flop delay keeps the clock tree's buffers from racing the data. Its flow run gave the netlist of run 4, with the same slack.

The controller testbench of the ctrl bench (benches/ctrl_tb.sv around the model) passed all 17 checks on that netlist (build/routed/ctrl/ctrl.log), in 1.2 CPU minutes.

The target then runs the apc bench at tt with the routed netlist in d_cosim, through APC_CONTROLLER in benches/apc.py and flow/routed_wrapper.v, which restores the RTL's port order that the d_cosim vectors follow. The figures are compared below with the same bench on the RTL (`signoff sim signoff/rodapc.toml apc --corner tt --out build/routed/apc_rtl`).

| Controller | Codes before each burst and at the end | apc.settle_bursts | apc.setpoint_pct | CPU minutes |
|---|---|---|---|---|
| RTL | 53 54 55 56 57 56 57 56 | 5 | -0.550% | 4.4 |
| Routed netlist (build/routed/apc) | 53 54 55 56 57 56 57 56 | 5 | -0.529% | about 4.5 |

The routed controller takes the same steps as the RTL in the same bursts. The set-point figures differ by 0.02%. The cause of that difference was not looked into. The whole target took 8.0 CPU minutes, of which the flow took 2.1 and the testbench 1.2.

## 6. End-of-life alarm and fast start

The alarm and fast start added the inputs FAST and EOL_TH[6:0] and the output EOL. FAST and EOL_TH join the asynchronous inputs of section 2 (one word at most, no hold check), because FAST enters a two-flop synchroniser and EOL_TH is static while the loop runs. EOL gets the 3.0 ns output delay of CODE, SAT_HI and SAT_LO. flow/routed_wrapper.v carries the new ports in the RTL's order.

The runs are listed below, each made by `SIGNOFF_DIR=build/ctrl13/RUN bash flow/run.sh` on a scratch copy of rtl/ and flow/ in build/ctrl13/tree, except the last.

| Run | RTL | Setup slack (slow, fast) | Hold slack (slow, fast) | Route violations | Worst setup path |
|---|---|---|---|---|---|
| flowtry | alarm judged on the code after the step | -0.395, +1.562 ns | +0.276, +0.090 ns | 0 | votes[12] to eol, through the step's increment and the comparator |
| flowtry2 | the same code judged one word later from the code register | +0.178, +1.563 ns | +0.365, +0.125 ns | 0 | code[0] to high_bursts[0] |
| flowtry3 | the code each burst ran at, judged at the step edge | +0.054, +1.558 ns | +0.316, +0.107 ns | 0 | ben_sync[1] to code[6] |
| flow1 | as flowtry3, `signoff sim signoff/rodapc.toml flow --corner tt --out build/ctrl13/flow1` | +0.054, +1.558 ns | +0.316, +0.107 ns | 0 | ben_sync[1] to code[6] |

The first run missed setup at the slow corner, and the alarm's definition was changed (apc_ctrl notes, section 8). In the last run the worst path starts at the BEN synchroniser and runs through the idle and priority logic of the code register and the search's step of 32 to 1 into code[6]. Its slack of +0.054 ns is thinner than the +0.261 ns of the block without the search, where ARM was the worst path. The flow run took 3.24 CPU minutes. The block has 543 cells and 4676 um2 of cell area after synthesis, against 291 cells and 2808 um2 before.

The routed netlist has not been simulated again with the new ports (`make routed-cosim` was not run), so section 5 describes the block without the alarm and fast start.
