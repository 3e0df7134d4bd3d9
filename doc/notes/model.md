# Real-number model of the APC loop

## 1. Model

model/rodapc_model.sv models the output stage, the laser and photodiode of the specification, and the monitor path as a chain of single poles in units of monitor current, and instantiates rtl/apc_ctrl.sv unchanged. The laser current follows its target

    I_target = 0 with BEN low, else I_pre + TXD * sum over set bits of I_unit,k

through the laser pole. The photocurrent is 0.08 A/W * 0.3 W/A * (I_laser - 1 mA) above the threshold and zero below it, scaled by monitor_gain (1 unless a threshold search moves it). MON follows the photocurrent, VX follows MON, and the hold node follows VX while the switches track. Each pole is advanced with the exact response to an input that moves linearly over the step, and a step ends at every 5 ps, at every edge of TXD or BEN and at the hold, so edges and the hold fall at their own times.

The strobe is gated as in strobe_gen: the last bit of a word is strobed when it is a one and ARM is high. The hold closes ln 2 * laser_tau_ps + hold_ps after the launch of the next bit, that is hold_ps after the laser's own 50% crossing, and the latch decides above when the held value exceeds I_ref + offset_ua. The code reaches the DAC only while BEN is low, as in ld_core.

The parameters are read from the file named by +params. A missing file, a missing, repeated or unknown name, an unreadable line, a unit current that is not positive, a negative time constant or a hold before the clock edge stops the model with $fatal. They are listed below.

| Name | Meaning | Taken from |
|---|---|---|
| unit_ua_0 to unit_ua_6 | Laser current added by each code bit, data at one | Operating points of ld_bias, ld_predrv and ld_core with the laser, code 2^k against code 0, PRE 7 |
| prebias_ma | Laser current at code 0, data at one, PRE 7 | Same operating points |
| laser_tau_ps | Laser current pole | 20-80% time over ln 4 of the rising and falling edges of a run of seven at code 58, mean of the two |
| mon_tau_ps | MON pole | AC run of mon_fe and mon_latch, tracking, I_mon = I_ref = 120 uA, tan(-phase) / omega of V(MON) / I_photo at 300 MHz |
| vx_tau_ps | VX pole, with the cascode node | Same run, V(VX) / V(MON) |
| hold_tau_ps | Tracking pole of the hold node | Same run, V(HX) / V(VX), HX inside mon_latch |
| hold_ps | Hold against the laser's falling 50% crossing | Track gate of mon_latch at VDD/2 in the threshold run, against the laser current of the output stage run |
| offset_ua | Latch offset in monitor current | Shift that puts the model's run-of-seven threshold on the transistors' |

The poles are read at 300 MHz because the bias nodes VG and VGC of mon_fe, held by their MIM capacitors, make slow pole-zero pairs that take the phase at MON to zero near 20 MHz. Between 200 and 400 MHz the three time constants at tt stay within 1 ps of their values at 300 MHz.

## 2. Model bench

benches/model.py is the command bench model. This section describes it as first built, and sections 8, 9 and 12 give what changed since. At the run's corner it simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

1. the DAC operating points, eight of them,
2. the AC run of mon_fe and mon_latch for the three monitor poles,
3. a transient of ld_bias, ld_predrv and ld_core with the laser at code 58 and PRE 7, with seven zeros, a run of seven and an isolated one (0010 after the run),
4. seven transients of two monitor paths, each mon_fe, mon_latch and strobe_gen with the top level's loads on STB and DEC, one read at the end of the run of seven and one at the end of the isolated one. The photocurrent recorded in step 3 drives both through a gain, and a bisection of the gains gives the equivalent monitor current at the latch threshold of each, to within 0.14 uA.

It then writes model.params into the run folder, compiles the model with model/model_tb.sv in Icarus, finds the model's thresholds by the same definition (a bisection of monitor_gain over the same bit pattern), and runs the loop.

- model.settle_bursts: for I_ref of 60, 120, 180 and 240 uA the counter is loaded four codes below the lowest code whose one-level monitor current reaches I_ref by the model's DAC, and PRBS7 bursts of 128 bits with 32-bit gaps are run. The figure is the worst count of bursts until the code first steps down.
- model.density_pct: the same start at 120 uA with 24 bursts of a word pattern 0000 0001 (density 1/8) and of 0111 1111 (density 7/8). The strobed bit is the word's last, so the loop reads isolated ones against the ends of runs of seven. The settled one level is the mean one-level monitor current of the bursts after the first step down, and the figure is the difference in percent of the 7/8 value.
- model.threshold_err_ua: the worse absolute difference of the isolated-one and run-of-seven thresholds, model against transistors. Because offset_ua is fitted on the run of seven, the run's difference is within the search resolution, and the isolated one tests the poles and the hold.

The photocurrent of the threshold runs is held at its zero level until the third bit, before the pre-bias has turned on in step 3 (section 5.4).

## 3. Results

The figures below are from `signoff sim signoff/rodapc.toml model --corner CORNER --out build/model/CORNER`, with ld_core extracted and the other blocks as schematics.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.settle_bursts (worst of 60, 120, 180, 240 uA) | 5 | 6 | 5 |
| Settling at 60, 120, 180, 240 uA | 5, 5, 5, 5 | 6, 6, 6, 6 | 5, 5, 5, 5 |
| model.density_pct | 0 | 0 | 0 |
| Settled one level, density 1/8 and 7/8 | 120.69 uA | 126.83 uA | 119.22 uA |
| model.threshold_err_ua | 0.136 | 0.499 | 0.510 |
| Threshold, isolated one, transistors and model | 119.86, 120.00 uA | 126.61, 127.11 uA | 119.30, 119.81 uA |
| Threshold, run of seven, transistors and model | 119.86, 119.86 uA | 126.89, 126.90 uA | 119.58, 119.58 uA |
| CPU time of the bench | 2.0 min | 2.1 min | 2.2 min |

The parameters of the same runs are listed below.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit_ua_0 | 83.92 | 80.23 | 88.83 |
| unit_ua_6 | 5200.3 | 5001.2 | 5464.1 |
| prebias_ma | 1.373 | 1.321 | 1.420 |
| laser_tau_ps | 42.7 | 42.9 | 43.9 |
| mon_tau_ps | 86.9 | 100.0 | 94.8 |
| vx_tau_ps | 58.0 | 61.1 | 52.4 |
| hold_tau_ps | 59.7 | 66.2 | 54.4 |
| hold_ps | -1.8 | +63.1 | -33.2 |
| offset_ua | -0.30 | +0.23 | -0.42 |

At ss_cold the hold closes 63 ps after the laser's falling edge, so a strobed one followed by a zero reads about 5.5% low in the transistors and in the model alike, and both thresholds sit near 127 uA. In PRBS7 bursts about half the strobed ones are followed by a one and read settled, and the loop then needs two codes more than at tt, which is why every reference settles in exactly six bursts there. The two density patterns both end their strobed bit with a zero, so they see the same late hold and settle at the same codes.

## 4. Records

The records are make targets of model/model.mk (`make model-records`). Each corner's parameters come from `signoff sim signoff/rodapc.toml model --corner CORNER --out build/signoff/model_CORNER`, and model/records.py writes small CSV files to build/model_records/CORNER/.

The records were run once, with `make -j3 model-records`. The density and reference records of every corner and the GPON and start records of ss_cold were then run again by the recipe's own command (`python3 model/records.py RECORD build/signoff/model_CORNER/spec/model/CORNER/model.params build/model_records/CORNER`), because the first density record at tt stopped on a loop whose votes tied at one code for good (the 15/16 pattern below). Those two records now take the set-point as the mean one level of the last ten bursts and mark a loop that never steps down with "none". The parameter files are those of section 3.

The GPON record runs one PRBS7 burst of 19,000 words (152,000 bits) from four codes below the set-point code at 120 uA. The results are listed below.

| Corner | Code before and after | Votes at the end of the burst |
|---|---|---|
| tt | 53, 54 | -9574 |
| ss_cold | 55, 56 | -9574 |
| ff_hot | 49, 50 | -9574 |

The 16-bit vote counter holds the whole frame, and the code steps once, up, in the gap after it. The count is read as BEN falls, before the last words leave the decision pipeline.

The start record runs 80 PRBS7 bursts at 120 uA from code 0 and from code 127. The code moves one step a burst in both directions, and the burst at which it first turns and the codes of the last ten bursts are listed below.

| Corner | From code 0 | From code 127 |
|---|---|---|
| tt | turns after burst 58 at 57, then 56 to 57 | turns after burst 73 at 56, then 56 to 57 |
| ss_cold | turns after burst 62 at 61, then 59 to 63 | turns after burst 66 at 62, then 59 to 63 |
| ff_hot | turns after burst 54 at 53, then 52 to 53 | turns after burst 76 at 52, then 52 to 56 (still falling in the first of them) |

The density record runs 20 bursts at 120 uA for every density of ones from 1/16 to 15/16. Each word holds half of the ones as a run that ends at its strobed last bit. The settled one level is listed below in percent against the reference.

| Corner | 1/16 to 14/16 | 15/16 |
|---|---|---|
| tt | +0.62% | -0.22% (no step down, votes tied at code 56) |
| ss_cold | +5.74% | +1.73% (no step down) |
| ff_hot | -0.60% | -0.60% |

At 15/16 one word of the two is all ones, so the strobed bit of the other word is followed by a one and reads its settled level, while every other pattern of the record follows its strobed bit with a zero. At ss_cold, where the hold comes 63 ps after the laser's falling edge, that one change moves the set-point by 4.0%. model.density_pct compares two patterns that both follow the strobed bit with a zero (section 2), so it does not show this. A 7/8 pattern whose zero sits elsewhere in the word would read about 4% apart from the 1/8 pattern at ss_cold, against the limit of 4%.

The reference record runs 20 PRBS7 bursts from four codes below the set-point code at each reference from 60 to 240 uA. The settled one level against the reference is listed below in percent. Every run stepped down first after five bursts at tt and ff_hot (four at 200 uA at ff_hot) and after six at ss_cold.

| I_ref | 60 | 80 | 100 | 120 | 140 | 160 | 180 | 200 | 220 | 240 uA |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.55 | -1.18 | -0.99 | +0.62 | +0.56 | +0.46 | +0.28 | -0.07 | -0.09 | -0.16 |
| ss_cold | +4.81 | +4.28 | +2.48 | +3.01 | +1.95 | +2.32 | +1.62 | +1.73 | +1.14 | +1.52 |
| ff_hot | -1.23 | -0.52 | +0.58 | -0.60 | +0.21 | -0.58 | -0.05 | -0.29 | -0.39 | +0.01 |

The set-point moves by about a code of monitor current (1.9 uA) at tt and ff_hot, which is the dither of the loop. At ss_cold it sits 1 to 5% high because of the late hold, and the low references scatter most, since one code step is 3.2% of 60 uA.

The records took 2147 s of CPU for the make run and 1527 s for the repeated records, on three cores.

## 5. Design failures met

### 5.1 Hold sampled on the step grid

The first model advanced its chain every 5 ps and sampled the hold node at the last step before the hold. The bit period is not a multiple of 5 ps, so the hold moved by up to 5 ps from one trial of a threshold search to the next, at a point where the held value falls by about 0.03 uA a ps (an estimate from the poles). The model's threshold then moved in steps against offset_ua (0.36, 0.53 and 0.61 uA for steps of 0.5 uA at tt). The chain is now advanced to every input edge and to the hold itself, and the threshold moves by 1.001 uA for each uA of offset.

### 5.2 Offset counted twice

With offset_ua set to the transistors' run-of-seven threshold less the reference, the model's run of seven read 0.3 uA above the transistors' at tt, because the hold at the laser's edge lowers the held value in the model as it does in the transistors. The bench now runs the model's run-of-seven search once with no offset and takes the offset as the difference.

### 5.3 Phase at MON near zero at 20 MHz

The first pole run read the phases at 20 MHz, where V(MON) / I_photo led by 0.0002 rad and the bench refused it. An AC sweep at tt showed the MON time constant rising from below zero at 20 MHz to a flat 86 to 87 ps between 150 and 400 MHz, and the VX time constant falling from 164 ps to a flat 58 ps over the same span. The run now reads 300 MHz.

### 5.4 mon_fe oscillates at ff_hot with no monitor current

At ff_hot the first threshold run stopped with a time step too small at node BC of mon_fe, 3.3 ns into the run. The output stage turns its pre-bias on about 1.6 ns after BEN at ff_hot, so the photocurrent was zero until 2.1 ns, and VX and VR of the run-of-seven copy swung by 0.15 V and more before the run stopped. Three runs of one copy with the threshold deck at ff_hot, with no bit clock, separate the cause:

- a constant photocurrent at the zero level (10.4 uA) with a 1 uA pulse of 50 ps: the pulse decays,
- no photocurrent with the same pulse: VR rings at about 1.8 GHz and grows about 25 times a period, from 0.4 mV at 1.9 ns to 0.2 V at 2.7 ns, until the run stops,
- the same with Gear integration: the same growth, so it is not an artefact of the trapezoidal rule.

The same pulse with no photocurrent moved VR by less than 9 uV at tt and at ss_cold. mon_fe is therefore unstable at ff_hot while its monitor current is near zero, which is the state of every burst gap and of an open MON pin. The crossings of the specification were not run, and mon_fe is not changed here. The model bench holds the photocurrent of its threshold runs at the zero level until the third bit, before any strobe, so that its figures come from a stable operating point. The instability needs a stability row and a fix in mon_fe, and it stands as an open item of this note.

## 6. Planted fault

tests/faults/hold_cap_tenfold.patch draws the hold capacitors Xcx and Xcr of mon_latch 10.1 um square instead of 3.2 um. On a copy of the tree with the patch applied, `signoff sim signoff/rodapc.toml model --corner tt` gave the figures below.

| Figure | Committed cells | Hold capacitors tenfold |
|---|---|---|
| hold_tau_ps | 59.7 | 347.6 |
| Threshold, isolated one, transistors and model | 119.86, 120.00 uA | 137.30, 141.12 uA |
| model.settle_bursts | 5 | 8 (7 at 60, 120 and 180 uA) |
| model.density_pct | 0 | 18.5 |
| model.threshold_err_ua | 0.136 | 3.82 |

All three model rows fail with the fault. model_density fails by the widest margin, because the sparse pattern reads only isolated ones.

In the first whole sign-off run the fault stopped the bench at ss_cold with no figure, because the isolated one's transistor threshold lay above the bracket of the search, which then ran 15% either side of the reference in seven steps. A fault that leaves a row without a figure is not caught, so the transistor bracket now runs from 25% below to 50% above the reference in nine steps (0.18 uA), and the model's own from 40% below to 60% above. With that bracket the fault gave the figures below, each from `signoff sim signoff/rodapc.toml model` on the patched copy, and the committed cells gave 5, 0% and 0.313 uA at tt and 6, 0% and 0.39 uA at ss_cold. The figures of section 3 were made with the earlier bracket.

| Corner | model.settle_bursts | model.density_pct | model.threshold_err_ua |
|---|---|---|---|
| ss_cold | 8 | 18.79 | 4.57 |
| ff_hot | 7 | 17.58 | 3.75 |

## 7. Open items

- mon_fe oscillates at ff_hot with no monitor current (section 5.4).
- model.settle_bursts is 6 at ss_cold against a limit of 6, because the hold comes late there (section 3 and the strobe_gen notes).
- The model has one laser pole for both edges and starts it at the data launch, 100 ps after the clock edge, while the transistors' laser current crosses 50% about 196 ps after the clock edge at tt. The hold is referred to the 50% crossing, so the edges agree there and differ in shape before and after it.

## 8. Hold from the data edge

strobe_gen now times the hold from the data edge of the bit after the strobed one (strobe_gen notes, section 7), and the model follows it. The enable is set on the falling clock edge in the middle of a strobed one (phase 7, TXD and ARM high). A following zero holds at its own data edge plus a fixed delay, and a following one holds on the next falling clock edge plus late_ps. The hold releases 1.6 ns later, as before, and rtl/apc_ctrl.sv is unchanged.

The model's laser starts laser_delay_ps after the data edge, the delay of the predriver and the output stage, so that its 50% crossing lands where the transistors' does. A following zero is then held laser_delay_ps + ln 2 * laser_tau_ps + hold_ps after its data edge, which is hold_ps after the model's own laser crossing, as in the transistors. A sum below zero stops the model with $fatal, because Icarus cannot delay an event into the past. The two new parameters are listed below, and the parameter file stays strict: a missing, repeated, unknown or unreadable name stops the model, and so does a negative time constant or delay.

| Name | Meaning | Taken from |
|---|---|---|
| laser_delay_ps | Start of the laser pole after the data edge | Laser deck: falling 50% crossing of the laser current after TXD_N's 50% crossing, less ln 2 * laser_tau_ps |
| late_ps | Hold after the falling clock edge when a one follows | Static deck: TRACK's 50% fall after the falling edge of CLK in the bit after the strobed one |
| offset_ua | Latch offset in monitor current | Static deck: threshold with steady inputs less the 120 uA reference |

model_tb.sv gained a third threshold read, a one followed by a one at bit 19, for the tests. tests/test_model_sv.py checks that read against the closed form of a single 400 ps pole held on the falling edge, with late_ps of 0 and 250 ps, checks that the isolated one reads alike with the laser started 0 or 150 ps after the data, and checks that a hold before its data edge stops the model.

## 9. Model bench with ld_bias and a static offset

benches/model.py changed in four ways.

- Every deck with mon_fe feeds IBM from its own ld_bias, as the transmitter does, with 20 fF of wire on IBM. The bare NMOS mirror of an ideal 20 uA is gone.
- The pole deck, the laser deck, the threshold deck and the static deck each run .op first, print the bias nodes (IBIAS, IBM, IREF, MON, VX and VR of every copy, and the bias outputs of the output stage in the laser deck) and stop when one lies outside its rails by more than 50 mV. The start of every transient of the threshold and static searches is checked the same way.
- The threshold runs start from zero photocurrent, with the laser off before BEN, as the photocurrent of the laser run gives it. The zero_start of section 2, which held the photocurrent at its zero level, is gone.
- offset_ua comes from a static run of mon_fe, mon_latch and strobe_gen with a constant photocurrent and the data held at one, strobed once, by a bisection of that photocurrent from 10% below to 10% above the reference in nine steps (0.047 uA). It no longer comes from the run-of-seven threshold that model.threshold_err_ua compares, so both halves of that figure test the model. The bench prints the static threshold and offset_ua beside both thresholds.

Each search keeps one ngspice process with its deck loaded and changes the photodiode gain or the photocurrent with alter, so the deck is parsed once per search and not once per step. A command that prints an error or a process that stops fails the bench.

## 10. Results with the data-edge hold

The figures below are from `signoff sim build/strobe/rodapc.toml model --corner CORNER`, a scratch configuration with the cells of this pass (strobe_gen of the strobe_gen notes, section 7, and the committed mon_fe and mon_latch), in the runs build/strobe/model4_tt, build/strobe/model3_ss_cold and build/strobe/model3_ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.settle_bursts (worst of 60, 120, 180, 240 uA) | 5 | 6 | 5 |
| Settling at 60, 120, 180, 240 uA | 5, 4, 4, 5 | 4, 5, 4, 6 | 5, 5, 5, 4 |
| model.density_pct | 0 | 0 | 0 |
| Settled one level, density 1/8 and 7/8 | 118.78 uA | 119.10 uA | 119.18 uA |
| Static threshold, transistors | 119.18 uA | 119.04 uA | 119.09 uA |
| offset_ua | -0.82 | -0.96 | -0.91 |
| Threshold, run of seven, transistors and model | 119.09, 119.18 uA | 118.56, 119.04 uA | 119.44, 119.09 uA |
| Threshold, isolated one, transistors and model | 118.92, 119.43 uA | 118.74, 119.62 uA | 119.09, 119.37 uA |
| model.threshold_err_ua | 0.510 | 0.883 | 0.358 |
| CPU time of the bench | 2.9 min | 2.8 min | 2.7 min |

The parameters of the same runs that concern the hold are listed below.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| laser_tau_ps | 42.7 | 42.9 | 43.9 |
| mon_tau_ps | 87.0 | 100.2 | 94.6 |
| laser_delay_ps | 65.5 | 75.0 | 59.4 |
| Laser's falling 50% crossing after TXD_N | 95.1 ps | 104.8 ps | 89.9 ps |
| hold_ps | -55.5 | -55.8 | -56.8 |
| late_ps | 210.3 | 297.3 | 168.3 |

The hold now sits 56 ps ahead of the laser's crossing at all three corners, against -1.8, +63.1 and -33.2 ps with the hold timed from the clock (section 3). The model's run of seven reads the static threshold, because the model holds a settled one with no other error. The transistors' run of seven reads 0.09 uA (tt) and 0.48 uA (ss_cold) below it and 0.36 uA (ff_hot) above it, and that difference, which the fitted offset used to hide, is now part of the run-of-seven half of model.threshold_err_ua. The isolated half is the larger at tt and ss_cold. The threshold deck started from zero photocurrent at ff_hot with its operating point inside the rails, and no ring or time-step failure showed (section 5.4).

## 11. Design failures of this pass

### 11.1 Pole deck could not be written

The committed pole deck put {vdd} inside a Python f-string for the TRACK source, so the bench stopped with a NameError before any simulation. It is now written as {{vdd}}.

### 11.2 Parameter names wider than the column

laser_delay_ps has 14 characters, the width of the name column of model.params, so the name and its value ran together. The column is now 18 characters wide in the writer and in every parameter file, wide enough for monitor_delay_ps.

### 11.3 Bench time

With ld_bias in every copy and the new strobe_gen, the bench took 4.2 CPU minutes at tt with 176 MOSFETs in strobe_gen and 4.0 minutes with 163 (build/strobe/model1_tt and model2_tt, against 104 MOSFETs before). In the second run the nine threshold transients took 150 s and the nine static runs 33 s, and about 3 s of each run went to parsing the deck and to its operating point. One ngspice process for each search brought it to 3.2 minutes (model3_tt), and 16 density bursts instead of 24 to 2.9 minutes (model4_tt), with the same figures.

## 12. Monitor poles from a step

With the boosted front end of the mon_fe notes, the AC run no longer gives the model's MON and VX poles. V(VX)/V(MON) is no pole of its own, because the booster holds MON still, and the phase of V(VX)/I_photo at 300 MHz puts the sum of the front end's time constants at 217 ps at tt, flat from 10 MHz to 300 MHz. A step of photocurrent shows that the sum does not describe the settling: the front end behaves as a delay followed by a few fast poles, and it settles to 1.3% 440 ps after the step and to 0.17% 540 ps after it. Two poles that share the sum (119 ps and 99.5 ps) left the model's isolated one 1.7 uA low against the transistors, and model_agreement at 2.05 uA at tt against 1.92 uA.

The pole deck therefore runs a step of 10 uA up to the threshold (60 ps edge) after its AC run and fits two equal poles tau after a delay to VX - VR. Such a chain leaves (1 + x) exp(-x) of the step at x = (t - delay) / tau, which is 10% at x = 3.890 and 1% at x = 6.638, and the fit is made at those two crossings, where the isolated one is read. mon_tau_ps and vx_tau_ps both take tau, and the new parameter monitor_delay_ps takes the delay. The model adds monitor_delay_ps to the laser's delay, because its chain of poles has none, while its hold keeps its time against the laser's own crossing. The hold pole still comes from the AC run (V(HX)/V(VX) at 300 MHz). tests/test_model.py fits chains of known tau and delay in both orders of size and refuses a falling step and a step that has not settled, and tests/test_model_sv.py checks that a monitor delay of 150 ps reads the isolated one as a hold 150 ps earlier does.

The figures below are from `signoff sim signoff/rodapc.toml model --corner CORNER` with the committed cells, ld_bias included (doc/notes/ld_bias.md section 5).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mon_tau_ps and vx_tau_ps | 51.0 | 60.2 | 51.1 |
| monitor_delay_ps | 151.9 | 136.1 | 150.1 |
| hold_tau_ps | 49.8 | 53.2 | 47.5 |
| laser_delay_ps | 68.7 | 74.2 | 62.5 |
| hold_ps | -57.7 | -53.8 | -59.6 |
| offset_ua | -0.12 | -0.07 | +0.30 |
| Static threshold, transistors | 119.88 uA | 119.93 uA | 120.31 uA |
| Threshold, run of seven, transistors and model | 119.97, 119.88 uA | 119.62, 119.93 uA | 120.32, 120.31 uA |
| Threshold, isolated one, transistors and model | 119.62, 120.02 uA | 119.80, 120.23 uA | 119.97, 120.43 uA |
| model.threshold_err_ua | 0.399 | 0.439 | 0.463 |
| model.settle_bursts (60, 120, 180, 240 uA) | 5 (5, 4, 5, 5) | 5 (5, 5, 5, 5) | 6 (5, 6, 5, 5) |
| model.density_pct | 1.643 | 0 | 0 |

At tt the two density patterns settle one code apart (120.89 and 118.93 uA), a code being 1.6% of the reference, so model.density_pct shows the loop's dither rather than a difference of the held levels.

## 13. Records with the rebuilt monitor path

The records of section 4 were run again with `make -j4 model-records`, from the parameters of section 12 (the model bench's runs at each corner, copied to build/signoff/model_CORNER). They are listed below.

| Record | tt | ss_cold | ff_hot |
|---|---|---|---|
| GPON burst, code before and after, votes at its end | 54, 55, -9574 | 56, 57, -9574 | 50, 51, -9574 |
| Start from code 0, turns after burst, at code | 57, 57 | 60, 60 | 55, 55 |
| Start from code 127, turns after burst, at code | 71, 56 | 68, 59 | 73, 54 |
| Density 1/16 to 15/16, settled one level against the reference | +0.77% (1 and 2 of 16), -0.06% (3, no step down), -0.89% (4 to 15) | -0.17% at every density | +1.13% at every density |
| Reference 60 to 240 uA, settled one level against the reference | -0.89% to +0.65% | -1.04% to +0.67% | -0.21% to +1.13% |

The late hold of section 4, which moved the set-point by 4% at ss_cold between patterns whose strobed one is followed by a one or by a zero, is gone: a following one now holds late at its settled level, and every density settles at the same code at ss_cold and ff_hot. The records took about 25 minutes of wall time on four cores.

## 14. Open items of this pass

- model.settle_bursts is 6 at ff_hot, at its limit, from the 120 uA reference.

With the planted fault hold_cap_tenfold and 16 density bursts, the sparse pattern climbed from code 53 to 69 without stepping down, and the bench stopped with no figure, which would leave the fault uncaught. The density runs take 32 bursts again, and on the patched cells `signoff sim CONFIG model --corner tt` gave model.settle_bursts 7, model.density_pct 18.2% and model.threshold_err_ua 14.7 uA, so all three model rows fail with the fault. The bench took 3.9 CPU minutes with it.

## 15. Fast start and the end-of-life alarm

The model carries the ports FAST, EOL_TH[6:0] and EOL of apc_ctrl, and its DAC now follows the code whenever BEN is high, as the bit gates of ld_core do, so the steps of the search reach the light inside the burst. With FAST low the code changes only in gaps, so nothing else moved: the committed model and RTL and the present ones, run on the same parameters (build/ctrl13/model_tt), gave the same codes and one levels burst for burst in the four settling runs (build/ctrl13/cmp). The laser's slope is a variable of the model (slope_w_a, 0.3 W/A), which model_tb.sv moves in equal steps from burst to burst to +slope_end in the last. model_tb.sv takes +fast, +first (the length of the first burst) and +eol_th, prints EOL after each burst, and now pulls RST_N low after 10 ps, because the model holds WCLK low in reset and the controller is reset only by that edge.

### 15.1 Rows

The model bench runs fast start from codes 0 and 127 at 60, 120 and 240 uA, with a first burst of 1,024 PRBS7 bits and three bursts of 128 after it. The settled code of normal mode at each reference is the mean code from the first step down to the end of the bench's settling run there. The two rows of the project are listed below.

| Row | Figure | Definition | Limit |
|---|---|---|---|
| model_fast_settle | model.fast_settle_bursts | Bursts until the code comes within one of the settled code of normal mode and stays there, worst of the six runs | at most 2 |
| model_fast_setpoint | model.fast_setpoint_codes | Mean code from that burst on against the settled code of normal mode, worst of the six runs | at most 1 code |

The figures below are from `signoff sim signoff/rodapc.toml model --corner CORNER --out build/ctrl13/model_CORNER`, with the cells of the tree (ld_core extracted as built at 07:40, see section 15.3). The six fast-start runs took 33 s of the bench's 234 s at tt.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model.fast_settle_bursts | 1 | 1 | 1 |
| model.fast_setpoint_codes | 0.00 | 0.00 | 0.10 |
| Codes from 0 and from 127 at 60 uA (before the first burst and after each) | 64 27 26 27 26 | 64 27 28 27 28 | 64 25 26 25 26 |
| The same at 120 uA | 64 57 58 57 58 | 64 59 60 59 60 | 64 57 56 57 56 |
| The same at 240 uA | 64 119 120 119 120 | 64 125 124 125 124 | 64 117 116 117 116 |
| Settled code of normal mode at 60, 120 and 240 uA | 26.5, 57.5, 119.5 | 27.5, 59.5, 124.5 | 25.5, 56.4, 116.4 |
| model.settle_bursts (60, 120, 180, 240 uA) | 6 (5, 5, 6, 5) | 5 (5, 5, 5, 5) | 6 (5, 6, 5, 6) |
| model.density_pct | 0 | 0 | 0 |
| model.threshold_err_ua | 0.399 | 0.786 | 0.288 |
| CPU time of the bench | 234 s | 239 s | 254 s |

The search ends within one code of the settled code in its own burst at every reference and corner, and runs from 0 and from 127 are alike, because the search starts from 64 whatever was loaded. The model has no settling of the DAC after a code change beyond the laser pole, so it cannot show whether the three samples discarded after each step are enough. The closed-loop run of the transistors (section 15.4) shows it at tt.

### 15.2 Records

model/records.py has two more records, each run once at every corner by the recipe's own command (`python3 model/records.py RECORD build/ctrl13/model_CORNER/spec/model/CORNER/model.params build/model_records/CORNER`), because `make model-records` stopped on an old folder (section 15.3).

The ageing record runs 400 PRBS7 bursts at 120 uA from four codes below the set-point, with EOL_TH at 100, while the laser's slope falls in equal steps from 0.3 W/A in the first burst to 0.15 W/A in the last. It writes the code, the one level and EOL of every burst (model_ageing.csv), and the burst after which the alarm's definition asserts EOL, computed from the codes by measure/model.py, beside the burst after which the model's EOL rose (model_ageing_alarm.csv). The record fails when the two differ. The results are listed below.

| Corner | Code at bursts 0, 20 and 399 | First burst at code 100 | EOL, predicted and asserted | One level from burst 20 on | CPU time |
|---|---|---|---|---|---|
| tt | 54, 58, 120 | 319 | after burst 326, after burst 326 | 117.9 to 121.6 uA | 214 s |
| ss_cold | 56, 61, 123 | 302 | after burst 309, after burst 309 | 118.0 to 121.5 uA | 217 s |
| ff_hot | 52, 58, 116 | 330 | after burst 337, after burst 337 | 118.3 to 121.9 uA | 224 s |

The loop follows the falling slope one step at a time and holds the one level within about a code of monitor current (1.9 uA) of the reference. At tt the code first reached 100 at burst 319, then dithered between 99 and 100 up to burst 322 without raising the alarm, and EOL rose after burst 326, the fourth of 323 to 326 (codes 100, 101, 100, 101).

The fast record runs fast start from codes 0 and 127 at every reference from 60 to 240 uA in steps of 20 uA, with a first burst of 1,024 bits and five bursts of 128, and compares the codes with the lowest code whose one level reaches the reference (model_fast.csv). At every reference and corner, from either start, the code after the first burst and after every later one was within one of that code, and the runs from 0 and from 127 gave the same codes. The record took 130, 128 and 127 s of CPU at tt, ss_cold and ff_hot.

### 15.3 Design failures of this pass

The first run of the record targets (`make model-records` for the new records) stopped at the model bench, because build/signoff/model_tt held files that signoff had not written, and make went on with the old parameter file in it, since the recipe ignores the bench's status so that a missed row still leaves its parameters. The records were stopped and run again from the parameters of build/ctrl13/model_CORNER. The recipe now removes the old folder before it runs the bench.

The bench's figures at tt differ from those of section 12 (model.settle_bursts 6 against 5, model.density_pct 0 against 1.643), and model.threshold_err_ua at ss_cold is 0.786 against 0.439. The unit currents and the transistors' thresholds moved, not the model: build/extracted/ld_core.merged.spice was rebuilt at 07:40, after the parameters of section 12 were made, and the model on the same parameters behaves as before (section 15).

The CI run on the first commit of this pass failed the faults check: with hold_cap_tenfold planted, the fast start at ff_hot ended at code 119 against a settled code of 117, three bursts after the search, and model.fast_settle_bursts stopped the bench instead of giving a figure, so no model row went from pass to fail. A fast start that ends away from the settled code now gives one burst more than it ran, and model.fast_setpoint_codes then takes its last code, so both rows fail with a figure. tests/test_model.py checks both directions of such a run. On the patched cells `signoff sim CONFIG model --corner ff_hot` then gave model.settle_bursts 7, model.density_pct 17.19%, model.threshold_err_ua 10.52 uA, model.fast_settle_bursts 5 and model.fast_setpoint_codes 2, each past its limit.

### 15.4 Closed loop on transistors

`make apc-fast` runs the apc bench at tt with FAST high and a load of code 0 (APC_FAST_START=1, build/signoff/apc_fast), with a first burst of 1,024 PRBS7 bits and two bursts of 128. It was run once, and took 392 s of CPU. The results are listed below.

| Figure | Value |
|---|---|
| Lowest code that reaches 120 uA, from the DAC's operating points | 59 (76.55 uA a code) |
| Codes inside the search burst | 64 32 48 56 60 58 57 |
| Bit of the burst at which each step showed | 150, 278, 421, 549, 669, 781 |
| Codes before the first burst and after each | 64 57 58 57 |
| EOL (EOL_TH 100) | low |

The six steps took 32 down, then 16, 8 and 4 up, then 2 and 1 down, and the search ended at bit 781 of 1,024, within one code of where the loop then dithered (57 and 58). The loop sits one to two codes below the lowest code from the operating points, as apc.setpoint_pct shows in normal mode. A normal-mode run with the same extraction was not made, so the transistors' set-point in fast start is compared with the model's and not with a transistor run.
