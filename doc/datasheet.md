# rodapc datasheet

## 1. Description

rodapc is a burst-mode VCSEL driver with digital automatic power control (APC) for the 1.244 Gb/s upstream port of a GPON ONU, in SKY130. A cascoded NMOS current switch steers the current of a 7-bit DAC (80 uA a step, 10.16 mA at full scale) between the laser and a dummy load, and a gated sink adds 0 to 3 mA of pre-bias. The laser current reaches its one and zero levels with 20-80% edges well under 200 ps at every corner, with the output core drawn and extracted.

The power control samples the monitor photodiode only at the end of one-bits. A common-gate stage, held still by a one-transistor booster, subtracts the reference current IREF from the monitor current, a track-and-hold freezes the difference at the data edge that ends the last bit of a word when that bit is a one, and a StrongARM latch decides whether the one level is above or below the reference. The controller counts the decisions of a burst and steps the modulation code once per burst by their majority. The code is held in a counter between bursts, so the set-point follows the one level and not the mark density, and nothing droops in the gaps.

The block diagram below shows the signals between the blocks.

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

## 2. Pins

The pins of the top level (spice/rodapc.sp) are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Core supply, 1.62 to 1.98 V |
| VDDL | supply | Laser supply, 3.0 to 3.6 V, laser anode and dummy load |
| OUT | output | Laser cathode, up to VDDL while the laser is off |
| MON | input | Monitor photodiode anode, current into the pin |
| TXD_P, TXD_N | input | Complementary CMOS data, 1.244 Gb/s NRZ |
| CLK | input | Bit clock, 1.244 GHz CMOS, data launched after its rising edge |
| BEN | input | Burst enable, asynchronous |
| RST_N | input | Reset, asserted low, asynchronous assert |
| IBIAS | input | Bias current of 20 uA into the pin |
| IREF | input | Reference current into the pin, 60 to 240 uA |
| PRE[3:0] | input | Pre-bias, 200 uA a step, 0 to 3.0 mA |
| CODE_LD, CODE_IN[6:0] | input | Loads the counter with CODE_IN between bursts |
| APC_EN | input | Loop enable, the code holds while it is low |
| FAST | input | Fast start, a search in the first burst after reset or CODE_LD |
| EOL_TH[6:0] | input | End-of-life threshold code, static while the loop runs |
| CODE[6:0] | output | Modulation code, 80 uA a step |
| SAT_HI, SAT_LO | output | Counter at 127 or at 0 |
| EOL | output | End-of-life alarm |

## 3. Absolute maximum ratings

The 1.8 V devices of the output stage, the bias and the predriver are rated at 1.98 V across any two terminals, and the 5 V cascodes carry the rest of the laser supply. The ratings below follow from that. The burst bench prints the highest voltage across any two terminals of every 1.8 V device of ld_core, ld_bias and ld_predrv, from before BEN rises to 20 ns after it falls, as burst.rating_v. It stays within 1.98 V at every corner, because the bit gates of ld_core, whose outputs the BEN edges kick above VDD, are built from 5 V devices. At ff_hot the figure is VDD itself, on the gate of the predriver's input device.

| Parameter | Maximum |
|---|---|
| VDD to VSS | 1.98 V |
| VDDL to VSS | 3.6 V |
| OUT to VSS | VDDL |
| Any 1.8 V device, between two terminals | 1.98 V |
| Junction temperature | 85 C |

## 4. Operating conditions

The design is simulated at the corners and crossings below, and every figure of section 5 holds over them except where section 10 says otherwise.

| Parameter | Minimum | Typical | Maximum |
|---|---|---|---|
| VDD | 1.62 V | 1.8 V | 1.98 V |
| VDDL | 3.0 V | 3.3 V | 3.6 V |
| Temperature | -20 C | 27 C | 85 C |
| CLK frequency | | 1.244 GHz | |
| IBIAS | | 20 uA | |
| IREF | 60 uA | 120 uA | 240 uA |
| Burst length, gap | 128 bits, 32 bits as judged | | |

The corners of the sign-off are tt (1.8 V, 3.3 V, 27 C), ss_cold (ss, 1.62 V, 3.0 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 3.6 V, 85 C, resistors and capacitors low). The four crossings of these ranges are recorded in doc/crossings.md.

The laser and photodiode of every figure are the bench model of the specification: 1.5 V turn-on, 40 ohm, 0.4 pF, 1 mA threshold and 0.3 W/A, with a photodiode of 0.08 A/W and 0.3 pF.

## 5. Electrical characteristics

Every row of the specification and of the project is listed below with its minimum, typical and maximum over the corners at which it is judged. The Netlist column says whether a figure comes from the schematic, from the schematic with the extracted output core, from the extracted core alone, from the real-number model with its parameters taken from the transistors at the same corner, or from the controller's logic.

<!-- characteristics begin -->
The figures below were printed by the CI run recorded in the README (bash .ci/run on a clean clone). Minimum and maximum are taken over the corners at which each row is judged, and the typical value is the one at tt. This table is written by doc/characteristics.py from the run's values.csv files.

| Row | Condition | Minimum | Typical | Maximum | Limit | Netlist | Status |
|---|---|---|---|---|---|---|---|
| apc_settle | whole transmitter on transistors, counter preset four codes low, bursts until the code first steps down | 4 | 4 | 4 | at most 6 | schematic with the extracted core | met |
| apc_setpoint | whole transmitter on transistors, settled one-level monitor current against the 120 uA reference | -1.008 | -1.008 | 0.113 | at least -8 %, at most 8 % | schematic with the extracted core | met |
| model_settle | model, worst over the reference span, from four codes low | 5 | 5 | 6 | at most 6 | model, parameters from the transistors | met |
| model_density | model, settled set-point at mark density 1/8 against 7/8 | 0 | 0 | 0 | at most 4 % | model, parameters from the transistors | met |
| model_agreement | model threshold against transistors, isolated ones and runs of seven at 120 uA | 0.289 | 0.389 | 0.589 | at most 1.92 uA | model, parameters from the transistors | met |
| density | equivalent monitor current at the latch threshold, isolated ones against runs of seven, 120 uA reference | 0.163651 | 0.218897 | 0.218897 | at most 4 % | schematic with the extracted core | met |
| density_stretch | isolated ones against runs of seven at typical | 0.218897 | 0.218897 | 0.218897 | at most 2 % | schematic with the extracted core | stretch, met |
| latch | strobe to settled SR output with 2 mV overdrive, either polarity | 0.54423 | 0.65603 | 1.06239 | at most 1.6 ns | schematic | met |
| spread (sigma/mean of 30 samples) | set-point spread at a 120 uA reference; 3 sigma of 8% is sigma/mean of 0.02667 | 0.0166305 |  | 0.0166305 | at most 0.026666 | schematic | met |
| ctrl_bench | self-checking testbench around the model | 0 | 0 | 0 | at most 0 | logic | met |
| ctrl_reset | outputs that are unknown after reset | 0 | 0 | 0 | at most 0 | logic | met |
| flow_setup | worst setup slack at slow and fast corners, 5% derate | 0.0542 | 0.0542 | 0.0542 | at least 0 ns | logic | met |
| flow_hold | worst hold slack at slow and fast corners, 5% derate | 0.1066 | 0.1066 | 0.1066 | at least 0 ns | logic | met |
| flow_route | violations left by the detailed router | 0 | 0 | 0 | at most 0 | logic | met |
| rise (iref=120) | 20-80% laser-current rise, worst edge of PRBS7, extracted output core | 30.38 | 32.42 | 36.84 | at most 200 ps | schematic with the extracted core | met |
| rise (iref=240) | 20-80% laser-current rise, worst edge of PRBS7, extracted output core | 38.15 | 38.62 | 44.79 | at most 200 ps | schematic with the extracted core | met |
| fall (iref=120) | 20-80% laser-current fall, worst edge of PRBS7, extracted output core | 80.84 | 80.84 | 83.4 | at most 200 ps | schematic with the extracted core | met |
| fall (iref=240) | 20-80% laser-current fall, worst edge of PRBS7, extracted output core | 67.75 | 67.75 | 70.71 | at most 200 ps | schematic with the extracted core | met |
| jitter (iref=120) | deterministic eye-crossing jitter, peak to peak, PRBS7, noiseless transient | 2 | 5.8 | 8.17 | at most 60 ps | schematic with the extracted core | met |
| jitter (iref=240) | deterministic eye-crossing jitter, peak to peak, PRBS7, noiseless transient | 0.45 | 0.45 | 4.92 | at most 60 ps | schematic with the extracted core | met |
| rise_stretch (iref=120) | 20-80% laser-current rise at typical, extracted output core | 32.42 | 32.42 | 32.42 | at most 150 ps | schematic with the extracted core | stretch, met |
| rise_stretch (iref=240) | 20-80% laser-current rise at typical, extracted output core | 38.62 | 38.62 | 38.62 | at most 150 ps | schematic with the extracted core | stretch, met |
| fall_stretch (iref=120) | 20-80% laser-current fall at typical, extracted output core | 80.84 | 80.84 | 80.84 | at most 150 ps | schematic with the extracted core | stretch, met |
| fall_stretch (iref=240) | 20-80% laser-current fall at typical, extracted output core | 67.75 | 67.75 | 67.75 | at most 150 ps | schematic with the extracted core | stretch, met |
| burst_on | burst-enable rise to laser current within 10% of its one level | 2.288 |  | 2.288 | at most 5 ns | schematic with the extracted core | met |
| burst_off | burst-enable fall until the laser current leaves the band within 10% of its one level | 0.539 |  | 0.539 | at most 5 ns | schematic with the extracted core | met |
| off_current | laser current between bursts | 6.555 |  | 6.555 | at most 50 uA | schematic with the extracted core | met |
| power | both supplies, full-scale code with 3 mA pre-bias, PRBS7 | 65.9309 | 65.9309 | 65.9309 | at most 115 mW | schematic with the extracted core | met |
| isolated_240 | isolated one against a run of seven at a 240 uA reference, in codes of 1.92 uA | 0.0683545 | 0.0684562 | 0.136402 | at most 0.5 | schematic with the extracted core | met |
| follow | a one followed by a one against a run of seven at a 120 uA reference, so a late hold shows | 0.109067 | 0.109397 | 0.16411 | at most 4 % | schematic with the extracted core | met |
| reach_240 | monitor current of the one level at code 127 over the latch threshold, 240 uA reference, PRE 9 by the application rule, at least two codes | 8.00781 | 8.5206 | 9.56095 | at least 1.6 % | schematic with the extracted core | met |
| reach_240_mismatch (30 samples) | the same reach in 30 mismatch samples, every sample | 6.12714 |  | 12.9445 | at least 1.6 % | schematic with the extracted core | met |
| rating | highest voltage between two terminals of any 1.8 V device of ld_bias, ld_predrv and ld_core, from before BEN rises to 20 ns after it falls | 1.62 | 1.8 | 1.98 | at most 1.98 V | schematic with the extracted core | met |
| burst_on_cold | burst-enable rise to laser current within 10% of its one level, slow cold | 3.201 |  | 3.201 | at most 5 ns | schematic with the extracted core | stretch, met |
| burst_off_cold | burst-enable fall until the laser current leaves the band within 10% of its one level, slow cold | 1.217 |  | 1.217 | at most 5 ns | schematic with the extracted core | stretch, met |
| burst_on_stretch | burst-enable rise to laser current within 10% of its one level, stretch goal of 2 ns at every corner | 2.288 | 2.615 | 3.201 | at most 2 ns | schematic with the extracted core | stretch, missed |
| booster_margin (iph=0) | phase margin of the loop through MON and the booster, from its AC loop gain, photocurrent at zero, the zero level and full scale | 81.6915 | 81.6915 | 87.359 | at least 45 deg | schematic | met |
| booster_margin (iph=10u) | phase margin of the loop through MON and the booster, from its AC loop gain, photocurrent at zero, the zero level and full scale | 82.0868 | 82.0868 | 86.6431 | at least 45 deg | schematic | met |
| booster_margin (iph=300u) | phase margin of the loop through MON and the booster, from its AC loop gain, photocurrent at zero, the zero level and full scale | 150.947 | 180 | 180 | at least 45 deg | schematic | met |
| hold_margin (iph=0) | phase margin of the loop through the PMOS that holds MON above full scale | 180 | 180 | 180 | at least 45 deg | schematic | met |
| hold_margin (iph=10u) | phase margin of the loop through the PMOS that holds MON above full scale | 180 | 180 | 180 | at least 45 deg | schematic | met |
| hold_margin (iph=300u) | phase margin of the loop through the PMOS that holds MON above full scale | 149.818 | 180 | 180 | at least 45 deg | schematic | met |
| clamp_bias_margin (iph=0) | phase margin of the loop that sets the clamp gate from a replica of VR | 95.6074 | 96.0842 | 100.187 | at least 45 deg | schematic | met |
| clamp_bias_margin (iph=10u) | phase margin of the loop that sets the clamp gate from a replica of VR | 95.6075 | 96.0844 | 100.187 | at least 45 deg | schematic | met |
| clamp_bias_margin (iph=300u) | phase margin of the loop that sets the clamp gate from a replica of VR | 95.6078 | 96.0842 | 100.186 | at least 45 deg | schematic | met |
| kick_vx (iph=0) | 1 uA for 50 ps into MON, time until the deviation at VX stays below a tenth of its peak | 0.276465 | 0.276465 | 0.300273 | at most 2 ns | schematic | met |
| kick_vx (iph=10u) | 1 uA for 50 ps into MON, time until the deviation at VX stays below a tenth of its peak | 0.283051 | 0.283051 | 0.301969 | at most 2 ns | schematic | met |
| kick_vx (iph=300u) | 1 uA for 50 ps into MON, time until the deviation at VX stays below a tenth of its peak | 0.677648 | 0.677648 | 0.765471 | at most 2 ns | schematic | met |
| kick_vr (iph=0) | the same kick, at VR | 0.57719 | 0.57913 | 0.648095 | at most 2 ns | schematic | met |
| kick_vr (iph=10u) | the same kick, at VR | 0.587634 | 0.587634 | 0.649478 | at most 2 ns | schematic | met |
| kick_vr (iph=300u) | the same kick, at VR | 0.2878 | 0.325242 | 0.353807 | at most 2 ns | schematic | met |
| recovery (iph=10u) | a 300 uA one of one bit from the zero level, time until MON is within 1 mV and VX within 1 uA of their levels | 0.629878 | 0.731002 | 0.818442 | at most 1.6 ns | schematic | met |
| model_fast_settle | model, fast start from codes 0 and 127 at 60, 120 and 240 uA with a first burst of 1,024 bits, bursts until the code stays within one of the settled code of normal mode | 1 | 1 | 1 | at most 2 | model, parameters from the transistors | met |
| model_fast_setpoint | model, settled code after fast start against the settled code of normal mode, worst of the same six runs | 0 | 0 | 0.1 | at most 1 codes | model, parameters from the transistors | met |
| edge | worse of the 20-80% laser-current rise and fall, PRBS7, code 127 with PRE 15, extracted ld_core driven by the predriver and bias | 63.69 | 63.69 | 66.7 | at most 200 ps | extracted core | met |
<!-- characteristics end -->

The rows named isolated_240, follow, reach_240, reach_240_mismatch and rating are the project's own, added where the design reviews found a case that the specification's rows do not reach. A stretch row gates nothing.

## 6. Typical characteristics

The figures of this section are drawn by `make plots` (doc/plots.py) from the run folders of `make test`, `make spread-record` and `make dac-record`, and the tables come from the records named beside them.

The eye of the laser current at tt and at ss_cold, with the drawn core extracted, is shown below (second PRBS7 period at I_ref = 120 uA, code 58 and PRE 7).

![Eye at tt](eye_tt.png)

![Eye at ss_cold](eye_ss_cold.png)

The closed loop at tt is shown below. The counter is loaded four codes below the lowest code whose one level reaches the reference, and the code climbs one step a burst until the first step down, after which it dithers about the set-point.

![Closed-loop APC at tt](apc_tt.png)

The threshold of the 30 mismatch samples of the spread row is shown below as a histogram.

![Threshold histogram](threshold_histogram.png)

The untrimmed spread is fixed in microamperes rather than in percent, so it grows in share as the reference falls. The spread record (`make spread-record`, 30 samples at tt at each end of the reference span) gave the figures below, with the spread row's 1.99 uA at 120 uA between them.

| I_ref | Samples | Mean threshold | Sigma | Sigma / mean |
|---|---|---|---|---|
| 60 uA | 30 | 59.9 uA | 1.98 uA | 0.0330 |
| 240 uA | 30 | 238.0 uA | 2.09 uA | 0.0088 |

![Spread against the reference](spread.png)

The DAC transfer below is the laser current at every code with PRE 7, from operating points of ld_bias, ld_predrv and the extracted ld_core (`make dac-record`). Its figures at the three corners are listed below, with INL and DNL against the straight line through codes 0 and 127.

| Corner | Current at code 0 | Step | INL | DNL |
|---|---|---|---|---|
| tt | 1.348 mA | 79.31 uA | 2.81 LSB | 0.121 LSB |
| ss_cold | 1.325 mA | 80.51 uA | 2.83 LSB | 0.126 LSB |
| ff_hot | 1.362 mA | 78.68 uA | 2.43 LSB | 0.124 LSB |

![DAC transfer](dac_transfer.png)

The units copy the VBD diode at the tail node's voltage at full scale, and the tail node rises as the code falls, so the low codes give up to 8% more than the mean step. The loop does not need a linear DAC, because it only steps the code by one and a DNL well under one LSB keeps every step positive.

The input-referred noise of the monitor path at the latch threshold is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The front end, the followers and the track switches are taken from .noise in their tracking state (TRACK high, photocurrent equal to IREF), with the output noise of the held pair integrated from 1 kHz to 100 GHz and referred to the input through the low-frequency transimpedance. The StrongARM's own noise is added by hand as 2kTγVov/(CΔV), with about 0.5 V of overdrive on the nfet_01v8 input pair, 10 fF on its integrating nodes and 0.5 V of swing before regeneration, which gives 0.91 mV. The figures below are from `make noise-record` at tt. The transimpedance is that of the 2.5 kohm load seen through the followers.

| I_ref | Transimpedance | Tracking noise | Latch noise | Total | Total in codes |
|---|---|---|---|---|---|
| 60 uA | 2.050 kohm | 0.54 uA rms | 0.44 uA rms | 0.70 uA rms | 0.37 |
| 120 uA | 2.050 kohm | 0.55 uA rms | 0.44 uA rms | 0.71 uA rms | 0.37 |
| 240 uA | 2.051 kohm | 0.56 uA rms | 0.44 uA rms | 0.72 uA rms | 0.37 |

One code is 1.92 uA of monitor current. A noise of about 0.37 codes rms spreads the decisions of a burst near the set-point, so the majority vote averages it and the code dithers by one step.

The real-number model (model/rodapc_model.sv) runs the controller's RTL with the DAC, the laser and photodiode, the monitor path as a delay and three poles, the hold instant and the latch threshold, each taken from the transistors at the corner by the model bench (doc/notes/model.md). It carries the records that are too long for the transistors. They were run once with `make model-records`, from the parameters of `signoff sim signoff/rodapc.toml model` at each corner. The settled one level against the reference is listed below in percent of the reference, after 20 PRBS7 bursts from four codes low.

| I_ref | 60 uA | 120 uA | 180 uA | 240 uA |
|---|---|---|---|---|
| tt | +0.65% | -0.89% | -0.28% | +0.03% |
| ss_cold | -1.04% | -0.17% | +0.19% | +0.32% |
| ff_hot | -0.21% | +1.13% | +0.25% | -0.10% |

The set-point sits within about one code of monitor current of the reference at every corner, which is the dither of the loop. A burst of 19,000 words, the length of a GPON frame, leaves the 16-bit vote counter at -9574 at every corner, and the code steps once in the gap after it. From code 0 or 127 the code moves one step a burst and turns after 55 to 73 bursts. With one to fifteen ones in each 16 bits, the set-point moves by at most 1.7% at tt (one code) and not at all at ss_cold and ff_hot.

## 7. Timing

CLK is divided into eight-bit words by a self-correcting Johnson counter in strobe_gen, which gives the word clock WCLK (6.43 ns) to the controller. When the last bit of a word is a one and ARM is high, an enable is set on the falling edge of CLK in the middle of that bit. If the next bit is a zero, the track-and-hold of mon_latch holds as TXD_N rises, through one gate (TRACK falls). If the next bit is a one, it holds on the falling edge of CLK in the middle of that one, when the light has settled. The StrongARM decides on the held pair, and TRACK rises again four bits later. The controller samples FIRED and DEC once a word, at the rising edge of WCLK, at least 1.2 ns after DEC is valid. So the loop takes at most one decision a word.

The hold is timed from the data edge and not from CLK, so only one gate between TXD_N and the track switches follows the process. TRACK falls 32 to 48 ps after TXD_N crosses 50%, and the laser's current crosses 50% on its way down 87 to 105 ps after TXD_N, at every corner and at the four crossings of the supply, temperature and passive ranges. The hold therefore comes 49 to 61 ps before the laser's falling 50% crossing (doc/notes/strobe_gen.md section 7.4). TXD_P and TXD_N must be complementary at the pins of strobe_gen and ld_predrv alike. The strobed bit's TXD_P must be valid at the falling edge of CLK in its middle, with 186 ps of setup at ss_cold for data launched 100 ps after the rising edge of CLK, and the next bit's TXD_N must rise after the enable is set, half a bit and one flop's delay (about 150 ps at ss_cold) after that falling edge. The launch of TXD after the rising edge of CLK may therefore lie anywhere from 0 to 280 ps; the window's ends are derived from the setup measured at the 100 ps launch and were not simulated.

BEN is asynchronous. The controller synchronises it in two WCLK flops and raises ARM one word after it sees BEN high, so no strobe falls inside the burst-enable on-time. Decisions pass a pipeline of four words before they reach the vote counter, and the pipeline is discarded when the synchronised BEN falls, so no decision taken after the laser turned off is counted. Every change of the code, a step or a load, waits for a WCLK edge at which both synchroniser stages read BEN low. In gaps of two words or more the step comes three word clocks after BEN falls. A gap of one word defers the step to the next gap, and the votes of both bursts add up into one step. CODE_LD and APC_EN are synchronised in the same way and act only between bursts. A reset clears APC_EN until the first gap, so the burst in which the reset is released takes no step.

EOL is updated at the word clock of the end-of-burst step, from the code that the burst ran at. It is asserted on the fourth consecutive burst at or above EOL_TH, counted from the burst after the first step down that follows a reset, a load, a search or a rise of APC_EN, and on the fourth consecutive burst at code 127 at any time, which covers an open MON pin. It is released on the fourth consecutive burst at or below EOL_TH - 2, and cleared at once by RST_N. Bursts are counted only while the loop is enabled, and a load or a search restarts the counts without changing EOL. EOL_TH is read at each step, so it must not change while the loop runs.

FAST is synchronised like APC_EN and taken between bursts. With FAST high, a load sets the code to 64 in place of CODE_IN, and so does the first gap of five word clocks or more after reset release. The next burst then runs a successive approximation. After each group of eight decisions, read two words after they are sampled, the code steps by 32, 16, 8, 4, 2 and 1 in turn in the direction of the group's majority, one down for a majority above, and a tie of four against four holds the code. The three decisions after each step are discarded, two taken on the old code and one taken 3.2 ns after the change, before the DAC and the monitor have settled. With half the words strobed the six steps take about 118 words (944 bits) from BEN rising, and in the closed-loop run at tt the sixth step came 781 bits after BEN rose, so the first burst must be at least 1,024 bits long. A shorter burst leaves the code where the search stopped. The search burst takes no end-of-burst step, and from the next burst the loop steps once a burst. These are the only code changes while the synchronised BEN is high. With FAST low the code never changes inside a burst.

apc_ctrl is taken through the stock OpenROAD flow for sky130hd by flow/run.sh, with the word clock of 6.431 ns, a 5% derate, and the kit's ss_100C_1v60 and ff_n40C_1v95 libraries. FIRED and DEC must settle 2.4 ns before the sampling edge of WCLK, and ARM must settle 2.41 ns after the wclk pin, because the strobe gate reads it at the clock edge that ends the word. The routed block has 543 cells and 4676 um2 of cell area after synthesis (doc/notes/flow.md). Its slack and route violations are rows of section 5. With the routed netlist of the block before the alarm and fast start, the closed-loop bench at tt (`make routed-cosim`) took the same code steps in the same bursts as with the RTL, with apc.settle_bursts of 5 and apc.setpoint_pct of -0.529% against -0.550%. The present netlist has not been co-simulated.

The flops of strobe_gen are dynamic, so CLK must keep running while RST_N is high. A clock that stops inside a hold leaves TRACK low, and one that stops between holds leaves it high, in short runs at tt, ss_cold and ff_hot (doc/notes/strobe_gen.md section 7.6). The levels after 1 us and 20 us were recorded for the earlier strobe_gen only (section 5 of the same notes). No decision is counted either way, because WCLK stops with CLK.

## 8. Application information

IBIAS sets every bias of the transmitter through the mirrors of ld_bias and must be 20 uA from a current source. With IBIAS absent the DAC and the pre-bias carry no current and the monitor is unbiased, and the code drifts to 127 (doc/notes/apc_loop.md section 6).

IREF sets the one level. With a photodiode of responsivity R (A/W) on a laser of slope efficiency S (W/A) and threshold I_th, the loop settles where the monitor current of a one equals IREF, so the one level is I_th + IREF / (R S). With the model of section 4 (0.024 A/A) an IREF of 120 uA gives a one level of 6.0 mA. IREF must lie between 60 and 240 uA. Because the untrimmed spread is about 2.0 uA of threshold sigma (section 6), a reference near the top of the span gives the tightest set-point in percent.

PRE sets the zero level, which the loop does not control. It should be chosen from the laser's threshold so that the zero level stays near threshold over temperature, which keeps the extinction ratio at 10 dB or more (section 8.1). The operating points of the specification are listed below.

| I_ref | One level | PRE | Pre-bias | Modulation code | Modulation |
|---|---|---|---|---|---|
| 60 uA | 3.5 mA | 6 | 1.2 mA | 29 | 2.32 mA |
| 120 uA | 6.0 mA | 7 | 1.4 mA | 58 | 4.64 mA |
| 240 uA | 11.0 mA | 10 | 2.0 mA | 113 | 9.04 mA |
| full scale | 13.16 mA | 15 | 3.0 mA | 127 | 10.16 mA |

The counter steps one code a burst. At power-up CODE_IN should be loaded with CODE_LD to a code a few steps below the expected set-point, so that the loop settles within a few bursts without overshoot. APC_EN low holds the code. SAT_HI is raised at code 127, which is also where an open MON pin drives the code (doc/notes/apc_loop.md section 6), so SAT_HI should be read as a fault of the monitor or of the laser.

### 8.1 Choice of PRE

The loop sets the one level and PRE sets the zero level, so the extinction ratio is chosen with PRE. For the bench laser of section 4, whose threshold does not move with temperature, PRE = 5 + IREF / 60 uA, rounded down, keeps the extinction ratio at or above 10 dB over the whole reference span at every corner. At 240 uA it gives PRE 9, one step below the specification's operating point, which gives 9.87 dB at ff_hot. For another laser, PRE should be chosen from its threshold at its hottest, so that the light of the zero level stays at or below a tenth of the light of the one level.

The extinction ratio below is eye.er_db of the eye bench, the ratio of the light at the one and zero levels, at the lowest code whose one level reaches 1 mA + IREF / 24 at each corner, which is where the loop settles, and at the PRE of the rule. The last column is one PRE step higher, at the fast corner, where the ratio is lowest.

| IREF | PRE | Pre-bias | tt | ss_cold | ff_hot | ff_hot at PRE + 1 |
|---|---|---|---|---|---|---|
| 60 uA | 6 | 1.2 mA | 12.1 dB | 12.7 dB | 11.8 dB | 8.5 dB |
| 120 uA | 7 | 1.4 mA | 11.6 dB | 11.9 dB | 11.4 dB | 9.6 dB |
| 180 uA | 8 | 1.6 mA | 11.5 dB | 11.7 dB | 11.1 dB | 9.9 dB |
| 240 uA | 9 | 1.8 mA | 11.4 dB | 11.6 dB | 10.8 dB | 9.9 dB |

Between these points the ratio only rises, because the one level grows with IREF while PRE holds. At the PRE of the rule the laser-current edges stay within 45 ps (rise) and 101 ps (fall), and the eye-crossing jitter within 12 ps, at every corner. The runs are recorded in doc/notes/ld_bias.md section 7.

### 8.2 End-of-life threshold

As the laser ages its slope efficiency falls, and the loop raises the modulation code to keep the one level, so the code itself measures the laser's decline. EOL_TH should be set to the code of a new laser at the operating reference, taken at the temperature that gives the highest code, plus the rise of modulation current that the laser's data allows at end of life. It must lie at least two codes above that highest code, because the loop dithers by one code and the alarm needs four bursts in a row at or above EOL_TH. The settled codes of a new laser of section 4 in the model, from the model bench at each corner, are listed below with EOL_TH for an alarm at 1.5 times the modulation code of a new laser.

| I_ref | tt | ss_cold | ff_hot | EOL_TH for 1.5 times |
|---|---|---|---|---|
| 60 uA | 25.5 | 25.5 | 26.4 | 40 |
| 120 uA | 55.5 | 54.5 | 56.5 | 85 |
| 180 uA | 85.5 | 84.4 | 87.5 | beyond 127 |
| 240 uA | 115.5 | 114.5 | 118.4 | beyond 127 |

The highest code comes at ff_hot, where the DAC's unit current is smallest, and at 240 uA it lies about nine codes below 127 (the reach rows of section 5 give the margin of code 127 over the monitor threshold at every corner). The laser model of section 4 does not change with temperature, so a real laser's own loss of slope when hot must be added from its data. Where 1.5 times the code of a new laser passes 127, as at 180 and 240 uA, the DAC runs out of range before that point, and EOL then asserts on the fourth burst at code 127 (SAT_HI). A lower reference, or a lower factor, keeps the alarm ahead of saturation. The record of an ageing laser in the model (doc/notes/model.md section 15.2) shows the code climbing and EOL asserting at the burst that the alarm's definition gives.

## 9. Layout of the output core

ld_core is drawn by layout/ld_core.py, a klayout.db script, and is 119.7 um by 219.4 um. The 127 DAC units and 15 pre-bias units form one common-centroid array of 208 sites with a ring of dummies, in which every bit of more than one unit has its centroid on the array's centre. The switch pair is interdigitated about a common centroid in one diffusion, and the two 5 V cascodes, the bit gates and the dummy load sit beside the array. Every net of the 13 mA path is drawn within the kit's current-density limits. The drawn core has no DRC error in KLayout or Magic and matches its schematic in LVS, and every row that simulates ld_core uses its extracted netlist (capacitance only). Floorplan, matching, current density and the extracted capacitance of T, A and OUT are given in doc/notes/ld_core_layout.md.

![Drawn output core](ld_core_layout.png)

## 10. Limitations

The items below are open, with their best figures, and are listed in signoff/pending.

| Item | Best figure | Record |
|---|---|---|
| Tail node at the slow-transistor, fast-passive crossing | 0.116 V against a knee of about 0.22 V | doc/notes/ld_bias.md section 4 |
| Burst start within the stretch goal of 2 ns (burst_on_stretch) | 2.29 ns at ff_hot and 3.20 ns at ss_cold | doc/notes/ld_bias.md section 6 |

The burst start meets its limit of 5 ns at every corner and crossing, but a bias stiff enough for 2 ns moves the isolated one of the monitor past its row at the fast, hot, low-supply crossing. The tail node of the output stage falls below the DAC units' knee at the crossing of slow transistors with fast passives at a 240 uA reference, because the foot of the VH replica is a resistor and the switch pair runs in triode at full scale. The drain of the VBD diode follows the tail node, so full scale holds there (10.32 mA), and code 127 with PRE 9 reaches 7.1% above the monitor threshold at 240 uA. The edge, jitter and monitor rows also hold there (doc/crossings.md). The least reach of code 127 at 240 uA is 4.8% above the threshold, at the fast, hot, low-supply crossing, about two sigma of mismatch above the two codes that keep the settled code below 127.
