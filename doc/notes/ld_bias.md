# Design notes of the bias and the predriver (ld_bias, ld_predrv)

## 1. Bias and predriver

ld_bias mirrors the 20 uA IBIAS pin into every bias of the output stage. A 100 uA copy feeds a PMOS reference diode (PREF), and PMOS copies of it feed the DAC gate diode (VBD, 1.6 mA), the pre-bias diode (VBP, 0.8 mA) and the predriver tail diode (VBN, 200 uA). The drain of the VBD diode sits one switch gate-source voltage below the switch gates' high level VH, which ld_predrv brings to ld_bias, so it follows the tail node of ld_core (section 8). VCAS, the gate of the 5 V cascodes of ld_core, comes from a native follower on VDDL whose gate is set by a replica of the output stack at 1/100 of the core current. ld_predrv is a two-stage resistor-loaded CML predriver whose second stage hangs from VH, a native follower set by a replica of switch and tail. The output stage as a whole is described in the notes of ld_core.

The devices whose matching sets a current are listed below with the way they are built.

| Group | Devices | Built as |
|---|---|---|
| IBIAS to PREF, 100 uA | XN0, XN1 | five repeated 24 um by 8 um units |
| PMOS mirror from PREF | XP0, XPD, XPB, XPN | one multi-finger device per copy, 8 um fingers 1 um long |
| VBD diode | XND, XNS | twenty repeated copies of the DAC unit (two 3 um fingers, 0.5 um long) under one copy of the switch (three 5 um fingers, 0.15 um long) gated from VH |
| VBP diode | XNB | four repeated copies of the pre-bias unit |
| Monitor bias | XNM | one IBIAS unit |
| VCAS sinks | XNC, XNF | five IBIAS units with m=, and one device of five VBN copies (their matching is not judged) |

## 2. Device ratings

The burst bench prints burst.rating_v, the highest voltage between any two terminals of a 1.8 V device of ld_bias, ld_predrv and ld_core, from the start of the record to 20 ns after BEN falls, and names the device and its nets in its log. The devices come from flattening the three schematics below the bench's instances, so every 1.8 V device is included. A device added to a block changes the probe list, which `python3 -m measure.burst --write` renews and `python3 -m measure.burst --check` checks.

### 2.1 VCAS on the drain of the follower sink

The 500 uA sink XNF that loads the VCAS follower was a 1.8 V device with its drain on VCAS. The first runs of the rating figure, with the circuits of the last commit, gave the results below (`signoff sim signoff/rodapc.toml burst --corner CORNER`).

| Corner | burst.rating_v | Device, nets |
|---|---|---|
| tt | 1.985 V | xb.xnf, VCAS to VSS |
| ss_cold | 2.020 V | xb.xnf, VCAS to VSS |
| ff_hot | 2.032 V | xc.xg0.xin, ON of the bit 0 gate to VSS (xb.xnf 1.996 V) |

A 5 V cascode XKF with its gate on VDD now stands between VCAS and XNF, as over the other sinks of ld_bias, so the drain of XNF sits about one threshold below VDD. VCAS keeps its follower and its 500 uA sink, so the burst-end charge is absorbed as before. ld_bias then stays at or below VDD at every corner.

### 2.2 Switch-gate kick on the first predriver stage

With XNF mended, ld_predrv reached 1.9815 V at ff_hot, on S1P (gate of XM2N) against VSS, 190 ps after BEN fell. When the DAC turns off, the tail node rises by about 0.5 V and lifts the switch gates by 30 mV through the switch pair, which kicks S1P 1.5 mV above VDD through XM2N. S1P sat exactly at VDD whenever its input device was off. A 25 uA bleed (XO2) now holds S1P about 7 mV below VDD, and ld_predrv peaks at the rail itself (1.98 V at ff_hot).

### 2.3 Logic of ld_core

The highest voltage left at ff_hot is on the bit gates of ld_core, which this note does not cover: 2.032 V on ON of the bit 0 gate at the fall of BEN and 2.024 V on OFF at its rise, both for about 40 ps. These are the Miller kicks of the NAND and inverter at the 60 ps BEN edge, on nodes with a few fF of load, and they are largest for bit 0 because its bus switch is the smallest. With VDD at 1.98 V any such kick exceeds the figure. A trial with 2 fF of wire estimate on ON and OFF of every gate lowered the peak only to 2.024 V.

The bit gates of ld_core are now built from 5 V devices (doc/notes/ld_core.md section 5), so no 1.8 V device sees the kicked nodes, and the rating row is met at every corner and crossing.

## 3. Multiplicity

The kit's models scale threshold mismatch by the mult parameter, which m= on an instance does not set, so copies made with m= shared one draw at the sigma of a single copy. Every mirror that sets the DAC, pre-bias or predriver current now uses repeated instances or nf (section 1 lists them). ngspice selects the model bin from the width of one finger, so a multi-finger device copies a unit only where its fingers are the unit's width. An operating point of nfet_01v8 at 0.15 um length gave the same current per um for 16 fingers of 10 um as for one 10 um device, and 1.4% less for 5 um fingers. The PMOS copies use the reference's 8 um finger, and the copy ratios of nf and m= devices agree within 0.06% at tt, ss and ff in an operating point of the two. The NMOS units are repeated, because each repeated unit keeps a mismatch draw of its own. The burst bench at tt took 38 s of CPU time with the multi-finger PMOS copies and 35 s with m=, while repeating every PMOS unit instead took 92 s, so the PMOS copies are not repeated.

While this was done, the DAC unit of ld_core became two 3 um fingers. The VBD diode, still made of single 6 um devices, then copied the units 9% low at tt (full scale 9.21 mA against 10.13 mA, operating point with code 127 and PRE 0). The diode devices now copy the new unit, and full scale is 10.13 mA at tt, 9.63 mA at ss_cold and 10.69 mA at ff_hot. The diode must follow any later change of the unit.

## 4. Tail node at the passive crossing

At the crossing of slow transistors with fast passives (ss, 1.62 V, 3.0 V, -20 C, resistors and capacitors low) the eye bench at iref 240 gives tail_v of 0.116 V, against the DAC units' knee of about 0.22 V, with rise_ps 46.5, fall_ps 68.0 and dj_ps 3.0 (`make crossings`, doc/crossings.md section 2). The same bench at ss_cold gives 0.140 V at iref 240 and 0.209 V at iref 120. Since the VBD diode's drain follows the tail node (section 8), the DC current holds there, and what remains is the dip at each edge.

Operating points at code 113 and PRE 10 with data at one, made before the change of section 8, locate the cause. The static tail node T is listed below with the foot of the VH replica (TREP).

| Corner | TREP | T |
|---|---|---|
| tt | 0.345 V | 0.332 V |
| ss_cold | 0.337 V | 0.282 V |
| slow_fast_passives | 0.255 V | 0.213 V |

The foot of the replica is a res_high_po carrying 100 uA mirrored from IBIAS, so T follows the resistor corner (24% lower with low resistors at the same transistors and temperature), while the knee follows the transistors. At each switching instant T dips a further 0.08 to 0.14 V for about 40 ps. A foot that tracks the knee (a device gated like the units, in triode, under a shorter resistor) would take most of the resistor spread out. ld_predrv has no VBD port, so it must be gated from VBN, and keeping the dip above the knee at both ss_cold and this crossing needs a static T near 0.30 V at both, which costs the cascode at full scale and ss_cold about 50 mV of its margin. One such foot was tried on a copy of ld_predrv: an nfet_01v8 of 4.3 um by 0.5 um gated from VBN, under a res_high_po of 4 um in place of the 7 um one. Operating points put the static T at 0.282 V at the crossing and 0.333 V at ss_cold (0.251 V and 0.287 V with a 2 um resistor, and 0.391 V at tt and 0.503 V at ff_hot, where the foot rises with temperature). The eye bench at the crossing, iref 240, then gave tail_v of 0.199 V, still below the knee, with dj_ps up from 4.8 to 12.2 (rise_ps 34.0, fall_ps 59.7). The change was not kept, and the case stays open, now at 0.116 V.

## 5. Holding VCAS against the data edges

With the faster monitor front end, an isolated one at 240 uA read high against a run of seven, by 0.89 codes at tt and 1.16 codes at ff_hot, against the 0.5 codes of the isolated_240 row. The pattern record (`make pattern-record`, benches/pattern.sp) traced it to the output stage. The data edges kick the cascode gate VCAS through the 600 um cascodes, and VCAS, held by 0.8 pF and the native follower XFC at 0.5 mA, stood 34 mV higher at the end of the isolated one than at the end of the run of seven. The laser cascode's source, and with it the pre-bias units that hang on it, followed, so the laser current itself was 1.2 uA of photocurrent higher at tt (1.7 uA at ff_hot). VBD, which the units' gate-drain capacitance kicks in the same way, added about a tenth of that.

Three changes were run (doc/notes/mon_fe.md section 3.9 has the mon bench's figures). XCC at 60 um square (7.2 pF) alone left 0.6 codes at ff_hot. XCC, XCD and XCB all at 60 um square met the row, but burst.on_ns at ss_cold rose from 4.20 ns to 5.14 ns, because the 127 unit gates that connect to VBD at a burst start then recharge a node about four times larger. XCC at 60 um square with XFC at 1 mA (XNF now 50 copies of the IBIAS device) is kept: the pattern record gives 0.04 uA at tt, -0.55 uA at ss_cold and 0.28 uA at ff_hot, and the burst bench 4.42 ns at ss_cold and 2.43 ns at ff_hot. The follower's extra 0.5 mA comes from VDDL. Section 6 tried doubling both XCC and the follower's current, which was not kept (section 6.6).

## 6. Burst start

### 6.1 What sets it

At a burst start the bit gates of ld_core connect the unit gate buses, held at 0 V between bursts, to VBD and VBP, and nodes A and B of the output stack fall by about 0.9 V and drag VCAS down through the cascode gates. The burst bench gave burst.on_ns of 4.42 ns at ss_cold, 2.47 ns at tt and 2.43 ns at ff_hot with the 1.8 V bit gates, and 3.07 ns, 2.53 ns and 2.27 ns once the bit gates were built from 5 V devices with a native bus switch (doc/notes/ld_core.md section 5), all with the core extracted.

Copies of the bench's run deck, in which ideal buffers copied VBD, VBP or VCAS from an unloaded ld_bias to the core, showed what each output costs. The figures below are burst.on_ns in ns, with the 1.8 V bit gates except the last row.

| Outputs buffered | ss_cold | tt | ff_hot |
|---|---|---|---|
| none | 4.421 | 2.471 | 2.432 |
| VBD | 3.439 | 1.289 | 1.244 |
| VBP | 4.174 | | |
| VCAS | 4.268 | | |
| VBD, VBP and VCAS | 2.952 | 1.064 | 0.830 |
| VBD, VBP and VCAS, 5 V bit gates | 1.888 | | |

The restore of VBD sets most of the start at tt and ff_hot. With the 1.8 V bit gates the rest at ss_cold was the bus switch, an lvt device with about 0.73 V of gate over VBD, which the native switch of the 5 V bit gates removed. With any bias, the start at ss_cold cannot come below about 1.9 ns, which the bit gates' own delay and the bus switches set.

### 6.2 Budget

A zero-volt source in series with each output in a copy of the run deck gave the charge that the core takes from it between 4.9 ns and 15 ns (full scale, PRE 15, 5 V bit gates), the peak current and the deepest dip. The output resistance is the slope of each output against 20 uA (50 uA for VCAS) injected in an operating point with BEN high.

| Output | Charge, tt / ss_cold / ff_hot | Peak current at tt | Dip, tt / ss_cold / ff_hot | Output resistance, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| VBD | 1.32 / 1.58 / 1.06 pC | 2.70 mA | 194 / 187 / 181 mV | 89 / 80 / 107 ohm |
| VBP | 0.38 / 0.46 / 0.30 pC | 0.83 mA | 88 / 77 / 88 mV | 151 / 139 / 164 ohm |
| VCAS | 0.75 / 0.72 / 0.93 pC | 2.02 mA | 75 / 65 / 83 mV | 569 / 515 / 643 ohm |

The VBD diode restores through its own 1/gm. With an estimated 1.6 pF of its own (the decoupling capacitor, the diode devices and the PMOS drains) and the 1.5 pF that the buses present at tt, its time constant is about 0.27 ns, and a dip of 194 mV needs about five of them (1.3 ns) to come within 1% of the unit current (1.4 mV). A unit's current moves about 0.7% a millivolt of its gate. VBP carries a quarter of the laser current, so its error counts a quarter as much. VCAS holds 7.2 pF and 2.7 pF of cascode gate behind 569 ohm, a time constant of 5.6 ns, and reaches the laser current through node A and the tail node. At ff_hot the current still crept up by 3.3% between 10 ns and 45 ns after BEN while A recovered. The budget for the change was the start at or below 2 ns at tt and ff_hot, from VBD at about half its output resistance and VCAS restored twice as fast.

### 6.3 Attempts

Each attempt ran the burst bench at the three corners, either through signoff on a scratch configuration (`signoff sim CONFIG burst --corner CORNER` on a copy of signoff/rodapc.toml whose schematics are the trial copies) or, while sizing, on copies of that bench's run deck with the trial ld_bias in place of the committed one. All figures below are with the 5 V bit gates and the extracted core. isolated_240 is the mon240 row at ss_cold, its worst corner, and the last column is the difference of VX between the ends of the isolated one and the run of seven in the pattern deck (benches/pattern.sp) at ss_cold, which follows that row (1.92 mV for 0.341 codes, 3.88 mV for 0.614 codes).

| Attempt | VBD | VBP | VCAS | on_ns ss_cold / tt / ff_hot | isolated_240 at ss_cold | VX difference |
|---|---|---|---|---|---|---|
| committed | 1.6 mA | 0.8 mA | 1 mA, 7.2 pF | 3.068 / 2.530 / 2.267 | 0.341 | 1.92 mV |
| 1 | 6.4 mA | 1.6 mA | 2 mA, 14.4 pF | 2.184 / 1.574 / 1.278 | 0.614 (0.136 at tt, 0 at ff_hot) | 3.88 mV |
| 2 | 3.2 mA | 1.6 mA | 2 mA, 14.4 pF | 2.388 / 1.768 / 1.450 | not run | 3.23 mV |
| 3 | 1.6 mA | 1.6 mA | 2 mA, 14.4 pF | 2.951 / 2.382 / 2.020 | not run | 1.81 mV |
| kept | 2.4 mA | 0.8 mA | 2 mA, 14.4 pF | 2.635 / 2.034 / 1.693 | 0.342 | 2.11 mV |

Attempt 1 met the budget but failed isolated_240 at ss_cold. The pattern deck with all three outputs buffered gave a VX difference of 3.73 mV at ss_cold, against 1.92 mV with the committed bias, so the monitor path misreads an isolated one by about 0.6 codes there on its own. The committed, softer VBD answers each data edge with a kick that outlasts the bit and offsets about half of that error. A stiffer VBD removes the offset (VBD at 6.4 mA alone gave 3.82 mV), a stronger VBP adds to the error (2.45 mV alone) and the stronger VCAS removes part of it (1.25 mV alone). The kept design takes as much VBD as leaves the row where it was. The error itself belongs to the monitor path, and once it is removed there VBD can be made as stiff as attempt 1.

Two further changes were tried on attempt 1 at ss_cold. Decoupling VBD and VBP with 3.2 pF each slowed the start to 2.277 ns and 0.2 pF each gave 2.194 ns, so the 0.8 pF ones stay. Making VBP 3.2 mA gave 2.158 ns, VBD 9.6 mA with it 2.097 ns and VCAS at 3 mA on top 2.086 ns, so nothing in ld_bias brings ss_cold under 2 ns. A native follower from VDD onto VBD, its gate held on a 1.8 pF capacitor and biased by a native diode at 12.5 uA, gave 2.823 ns at ss_cold and 2.233 ns at tt (four times the diode's width) or 2.744 ns and 2.136 ns (eight times), but moved the one level at tt by +1.2% and +2.3%, most likely because the follower's drain sits about 0.6 V above the diode's, so it copies the diode's current high. It was not kept.

With the 1.8 V bit gates, VBD at 6.4 mA with multi-finger diode devices, VBP at 1.6 mA and VCAS at 2 mA and 7.2 pF gave 3.272 ns at ss_cold, 1.373 ns at tt and 1.219 ns at ff_hot. These multi-finger diode devices moved the one level by -0.67% at ss_cold and +0.46% at ff_hot, and the cause was not isolated, so the kept design repeats single units.

### 6.4 Results

This section gives the design that was kept first, before the crossings of section 6.6 returned the bias to its committed form. The kept design holds the one level at the end of the burst within 0.02% of the committed one (12.410 mA at tt against 12.408 mA, 12.064 mA against 12.064 mA at ss_cold, 12.779 mA against 12.778 mA at ff_hot, the mean over the last 2 ns before BEN falls). No device of ld_bias or ld_predrv exceeds VDD (burst.rating_v is 1.80 V at tt, 1.62 V at ss_cold and 1.98 V at ff_hot, on devices with a terminal at VDD, XRS in ld_bias and XM1P in ld_predrv with TXP high), the creep of the current at ff_hot between 10 ns and 45 ns after BEN falls from 3.3% to 1.5%, and the rating probes of the burst bench are unchanged, because no net was added. The output resistances are 59, 54 and 71 ohm for VBD and 285, 258 and 321 ohm for VCAS at tt, ss_cold and ff_hot.

The start stays above 2 ns at ss_cold (2.635 ns) and tt (2.034 ns), and is 1.693 ns at ff_hot. It misses the budget of section 6.2 at tt by 0.034 ns, because VBD kept two thirds of its output resistance to hold isolated_240. The stretch row burst_on_stretch of 2 ns at every corner is therefore unmet at ss_cold and tt.

The rows that see the bias were run once more with the kept design (`signoff sim CONFIG BENCH --corner CORNER` on the scratch configuration, and `signoff sim CROSSINGS burst --corner ...` on a copy of benches/crossings.toml that includes it). They are listed below against the same benches with the committed bias and the 5 V bit gates.

| Row | Kept, tt / ss_cold / ff_hot | Committed, tt / ss_cold / ff_hot |
|---|---|---|
| burst_on, burst_on_cold | 2.034 / 2.635 / 1.693 ns | 2.530 / 3.068 / 2.267 ns |
| burst_off | 0.743 / 1.213 / 0.541 ns | 0.743 / 1.214 / 0.540 ns |
| off_current | 6.52 / 6.55 / 6.67 uA | 6.42 / 6.48 / 6.55 uA |
| isolated_240 | 0.136 / 0.342 / 0.274 codes | 0.068 / 0.341 / 0.137 codes |
| density, follow at tt | 0.219%, 0.055% | 0.219%, 0.110% (last CI run, 1.8 V bit gates) |
| power at tt | 69.58 mW | 64.91 mW |

The eye bench at iref 120 and 240 gave rise, fall and jitter of 33.00, 80.47 and 5.35 ps and 39.17, 67.87 and 0.82 ps at tt, 30.62, 81.72 and 8.17 ps and 37.95, 68.53 and 3.38 ps at ss_cold, and 37.34, 82.67 and 1.91 ps and 45.29, 70.87 and 5.12 ps at ff_hot. At the four crossings the burst start was 1.785 ns (slow_cold_high), 2.315 ns (fast_hot_low), 2.653 ns (slow_fast_passives) and 1.664 ns (fast_slow_passives), against 2.216, 3.088, 3.260 and 2.086 ns with the committed bias, with off_ua at most 7.01 uA and no device of ld_bias or ld_predrv above VDD. Power rises by 4.7 mW, 0.8 mA from VDD for VBD and 1 mA from VDDL for VCAS. The bias has eight more transistors and one more capacitor. Two burst runs at ff_hot took 7.0 s and 7.5 s of ngspice CPU time against 6.3 s and 7.1 s, and a signoff eye run at tt and iref 120 took 28.9 s against 27.7 s.

### 6.5 Failures met

Attempt 1 took VBD to 6.4 mA with diode devices of twenty units in 3 um fingers, which met the 2 ns budget at tt and ff_hot but moved isolated_240 at ss_cold from 0.341 to 0.614 codes. The cause, found with the pattern deck and buffered outputs, is the offset that the soft VBD gave the monitor's own error (section 6.3). VBD went back to 2.4 mA, which holds the row at 0.342 codes. The same diode devices moved the one level by -0.67% at ss_cold and +0.46% at ff_hot, so the kept diode repeats single units.

The first cut of the extinction ratio read the light at instants computed from the pattern alone, so a record that ended inside the judged period still gave a figure. Its test case (a record cut at bit 150) failed, and the measurement now fails when the record ends before the judged period.

### 6.6 Isolated one at the fast, hot, low-supply crossing

The kept design of section 6.4 was then run at the four crossings with the other cells of the transmitter (`signoff sim benches/crossings.toml eye burst mon mon240 --corner slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives -j 8`). The mon240 bench gave isolated_240 of 0.685 codes at fast_hot_low, against the row's 0.5, where the committed bias with the 5 V bit gates gives 0.412 (`signoff sim CONFIG mon240 --corner fast_hot_low` on a scratch configuration with that bias). Two halves of the change were run there to find the cause.

| Bias | isolated_240 at fast_hot_low | Worst of tt, ss_cold and ff_hot | Worst of the other crossings | burst_on, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| Section 6.4 (VBD 2.4 mA, VCAS 2 mA and 14.4 pF) | 0.685 | 0.342 (ss_cold) | 0.342 (slow_cold_high) | 2.034 / 2.635 / 1.693 ns |
| VBD 2.4 mA, VCAS 1 mA and 7.2 pF | 0.342 | 0.479 (ss_cold) | 0.478 (slow_cold_high) | 2.108 / 2.680 / 1.837 ns |
| VCAS 2 mA and 14.4 pF alone | 0.684 | not run | not run | not run |
| Committed (VBD 1.6 mA, VCAS 1 mA and 7.2 pF) | 0.412 | 0.341 (ss_cold) | 0.410 (slow_cold_high) | 2.530 / 3.068 / 2.267 ns |

The stronger VCAS alone moves the isolated one past the row at fast_hot_low, and VBD at 2.4 mA alone leaves ss_cold one step of the bisection (0.068 codes) below the limit. The committed bias keeps the widest margin on the row at every corner and crossing, so it stays, and the burst start is what the 5 V bit gates gave it (doc/notes/ld_core.md section 5). The stretch row burst_on_stretch of 2 ns is therefore missed at every corner. As section 6.3 found, the monitor path's own error for an isolated one must be removed before VBD and VCAS can be made stiffer.

## 7. Extinction ratio and the choice of PRE

The eye bench prints eye.er_db, the ratio of the bench laser's light at the one and zero levels, taken at the centres of the last bits of the longest runs of ones and of zeros in the judged period, where the edge figures take the current's levels. At the specification's operating point for 240 uA (code 113, PRE 10) it gives 10.35 dB at tt, 10.55 dB at ss_cold and 9.87 dB at ff_hot with the bias of section 8, below the 10 dB that a GPON ONU transmitter must reach at ff_hot, because the pre-bias and its leakage grow faster than the one level at the fast corner. At 120 uA (code 58, PRE 7) it gives 11.72, 12.06 and 11.43 dB (`signoff sim signoff/rodapc.toml eye --corner CORNER --at iref=120,240`).

The loop holds the one level at 1 mA + I_ref / 24 whatever PRE is, so PRE was chosen from eye runs at the loop's code. At each corner the code is the lowest whose one level reaches 1 mA + I_ref / 24, from the DAC record of the datasheet, and the run is `signoff sim signoff/rodapc.toml eye --corner CORNER --at iref=IREF --at code=CODE --at pre=PRE`. The one levels of these runs lie within 1.5% above the nominal ones (the table gives them at ff_hot). PRE = 5 + I_ref / 60 uA, rounded down, gives at least 10.77 dB at every corner, and one step more misses 10 dB at ff_hot at each point. Between the points the ratio only grows, because the one level rises with I_ref while PRE holds.

| I_ref | PRE | Code tt / ss_cold / ff_hot | One level at ff_hot | ER tt | ER ss_cold | ER ff_hot | ER ff_hot, PRE + 1 |
|---|---|---|---|---|---|---|---|
| 60 uA | 6 | 28 / 28 / 29 | 3.55 mA | 12.06 dB | 12.67 dB | 11.83 dB | 8.53 dB |
| 120 uA | 7 | 57 / 56 / 57 | 6.01 mA | 11.65 dB | 11.92 dB | 11.36 dB | 9.55 dB |
| 180 uA | 8 | 86 / 85 / 86 | 8.51 mA | 11.48 dB | 11.68 dB | 11.12 dB | 9.90 dB |
| 240 uA | 9 | 116 / 115 / 117 | 11.04 mA | 11.37 dB | 11.56 dB | 10.77 dB | 9.89 dB |

The figures above are from runs with the bias of section 8, each in its own folder (`signoff sim signoff/rodapc.toml eye --corner CORNER --at iref=IREF --at code=CODE --at pre=PRE --out build/signoff/er/CORNER_IREF_PRE`), at codes taken from the DAC record of that bias with the pre-bias steps added. The one level at ff_hot is estimated the same way. The edges and jitter hold at the chosen PRE. Over the twelve runs the worst rise is 44.8 ps (240 uA, ff_hot), the worst fall 100.6 ps (60 uA, ff_hot) and the worst jitter 12.3 ps (60 uA, ss_cold), against 200, 200 and 60 ps. The eye rows themselves stay at the specification's operating points.

## 8. Reach of full scale at 240 uA

### 8.1 Failure

At a 240 uA reference the loop settles where the one level is 11.0 mA, and with PRE 9 from the application rule (section 7) that needs about 9.2 mA of modulation. The reach bench (benches/reach.sp) sets code 127 and PRE 9 with data held at one and BEN high, and bisects the photodiode's responsivity until the latch, strobed by strobe_gen, splits its decisions. Its figure reach.margin_pct is the monitor current of that one level over the latch threshold, in percent, and one ld_bias feeds both the DAC and the monitor bias, as in the transmitter, so a mismatch sample draws both. The rows reach_240 (every corner, and through benches/crossings.toml every crossing) and reach_240_mismatch (30 samples at ss_cold) ask for at least 1.6%, two codes at 240 uA, so that code 126 still reaches the threshold and the settled code stays below 127. A part whose code 127 does not reach its threshold climbs to 127 and stays there, where SAT_HI is raised and EOL asserts on the fourth burst.

With the bias of section 6.6 the bench gave the figures below (`signoff sim benches/crossings.toml reach --corner CORNER --samples 0` on a scratch configuration of the committed schematics). The 30 samples at ss_cold gave a mean of 1.07%, a sigma of 2.29% and a lowest sample of -4.21%, and 10 samples lay below zero.

| Corner | One level, code 127 and PRE 9 | Monitor current | Threshold | reach.margin_pct |
|---|---|---|---|---|
| tt | 11.40 mA | 249.6 uA | 238.2 uA | 4.79 |
| ss_cold | 11.06 mA | 241.5 uA | 238.6 uA | 1.19 |
| ff_hot | 11.76 mA | 258.2 uA | 238.0 uA | 8.52 |
| fast_hot_low | 10.83 mA | 235.9 uA | 238.3 uA | -1.00 |
| slow_fast_passives | 10.14 mA | 219.3 uA | 238.6 uA | -8.07 |
| slow_cold_high | 11.71 mA | 257.1 uA | 238.9 uA | 7.63 |
| fast_slow_passives | 12.04 mA | 265.1 uA | 237.9 uA | 11.43 |

### 8.2 Cause

Operating points of ld_bias, ld_predrv, the extracted ld_core, the laser and mon_fe at code 127 and PRE 9 split the shortfall into three causes.

The units copy the VBD diode only where their drain, the tail node T, sits at the diode's drain TD. TD was set by 100 uA in a res_high_po of its own, while T is VH less the gate-source voltage of the on switch, and the switch runs in triode at full scale because the cascode gate puts node A only 0.13 V above T. T lay 74 mV below TD at tt, 89 mV at ss_cold and 112 mV at slow_fast_passives, where the low resistors of the VH replica pull T down further, and 3 mV above it at fast_slow_passives. Below the knee every millivolt of T costs about 0.1% of the unit current, so full scale ran from 9.4 mA to 10.7 mA over the corners and crossings.

The 100 uA copy of IBIAS lost 3.7% at ss_cold and 1.2% at tt, because its drain, the PMOS reference diode's gate, sits at 0.34 V at ss_cold against 0.81 V on the 2 um long input diode.

The mismatch of the one level at code 127 had a sigma of 2.0% at ss_cold. Of it the IBIAS copy gave 1.33% (one 6 um by 2 um input device against five), the PMOS mirror 0.77% and the units against the diode 0.67%.

### 8.3 Budget

The budget of the reach's mismatch at ss_cold is written from the kit's coefficients, with gm/Id from an operating point at ss_cold and the slope of T against A from the operating points of the samples. Each line is one device group and gives the sigma of its threshold difference and the share of the one level's current it moves.

| Group | Devices | Area | Threshold sigma | gm/Id | Current sigma |
|---|---|---|---|---|---|
| IBIAS diode against its 100 uA copy | XN0, XN1 (nfet_01v8, 3.4 mV um) | 192 um2, 5 x 192 um2 | 0.27 mV | 9.4 /V | 0.25% |
| PMOS reference against the VBD copy | XP0, XPD (pfet_01v8, 5.9 mV um) | 64 um2, 1032 um2 | 0.76 mV | 9.8 /V | 0.75% |
| VBD diode against the 127 units | XND, units (nfet_01v8, 3.4 mV um) | 20 x 3 um2, 127 x 3 um2 | 0.47 mV | 7.8 /V | 0.37% |
| Switch copy against the switch, TD against T | XNS, XSP (nfet_01v8, 3.4 mV um) | 2.25 um2, 24 um2 | 2.4 mV | 0.1 %/mV of T | 0.24% |
| Cascode replica, through A and the switch in triode to T | XPC, XPR (5 V PMOS, 12 mV um), XRF (native, 8.2 mV um), XRC, XRS, XFC, XRT (res_high_po) | | 23 mV on A, 0.29 of it on T | 0.1 %/mV of T | 0.67% |
| Pre-bias at PRE 9, 15% of the one level | XNB, pre-bias units, XPB | 30 um2, 67.5 um2, 512 um2 | 0.79 mV | 9.3 /V | 0.11% |
| One level at code 127 | | | | | 1.13% |
| Monitor current at code 127, 1.09 times the one level's share | | | | | 1.24% |
| Latch threshold at 240 uA (spread record, section 6 of the datasheet) | mon_fe, mon_latch | | | | 0.88% |
| Reach | | | | | 1.52% |

Thirty samples at ss_cold of the operating point (scratch copies of ld_bias with zero-volt sources in the 100 uA and VBD branches) gave 0.31% for the IBIAS copy, 0.77% for the PMOS mirror and 1.22% for the units against the diode, and 1.34% for the monitor current at code 127 against 1.24%. The units' term is the one over its budget of 0.80% (the diode, the switch copy and the cascode replica together). Its regression on T - TD accounts for 0.76%, with T - TD following A at 0.29 mV a millivolt and A's sigma at 20.9 mV against 23 mV budgeted, and the rest was not split further. The reach bench's 30 samples gave a sigma of 1.80% against 1.52%.

### 8.4 Attempts

Each attempt was run on scratch copies of the schematics, with the reach bench at every corner and crossing and the mon240 and pattern benches where the output stage's dynamics moved.

Attempt 1 held TD with a copy of the switch gated from VH (two 10 um fingers at 1.26 times the switch's density), made the IBIAS units 24 um by 8 um, set the VBD copy 0.8% lower to centre full scale at tt, and widened the VCAS follower XFC to two 10 um devices, which put VCAS at its replica's level and node A at 0.67 V at tt, so the switch left triode. Full scale lay within 1.3% of 10.18 mA at every corner and crossing, reach.margin_pct was 8.0% to 11.4%, and the 30 samples at ss_cold gave 5.51% at the lowest. But isolated_240 rose to 0.410 codes at tt and ff_hot and to 0.684 codes at slow_cold_high and fast_slow_passives, against 0.5. The pattern record (benches/pattern.sp) put the light at the end of an isolated one 0.39 uA of photocurrent above the run of seven at tt, where it had been 0.03 uA below, with VBD 0.30 mV higher at the end of the isolated one.

Scratch variants of attempt 1 at slow_cold_high and tt located the pattern. The figures below are the pattern record's photocurrent and VX differences between the ends of the isolated one and the run of seven, and node A from an operating point at code 113 and PRE 10 at tt.

| Variant | A at tt | Photocurrent, slow_cold_high / tt | VX, slow_cold_high / tt |
|---|---|---|---|
| Committed | 0.385 V | 0.48 / -0.03 uA | 2.32 / -0.45 mV |
| Attempt 1 | 0.652 V | 0.70 / 0.39 uA | 3.70 / 1.85 mV |
| Attempt 1, one 10 um XFC | | 0.64 / 0.21 uA | 3.38 / 0.91 mV |
| Attempt 1, TD from its resistor | | 0.78 / 0.47 uA | 4.04 / 2.07 mV |
| Attempt 1, 6 um by 2 um IBIAS units | | 0.70 / 0.40 uA | 3.76 / 1.93 mV |
| Attempt 1, one XFC and TD from its resistor | | 0.72 / 0.26 uA | 3.68 / 1.04 mV |
| The same, 6 um by 2 um IBIAS units (the committed circuit) | | 0.48 / -0.03 uA | 2.31 / -0.45 mV |
| Attempt 1, cascode replica resistor 7 um | 0.573 V | 0.70 / 0.39 uA | 3.70 / 1.84 mV |
| Attempt 1, cascode replica resistor 5 um | 0.494 V | 0.65 / 0.32 uA | 3.45 / 1.49 mV |
| One XFC at 1 mA from VBN, switch copy of two 10 um fingers | 0.406 V | 0.44 / 0.01 uA | 2.25 / -0.12 mV |

The pattern follows node A. The 24 um by 8 um IBIAS diode had lowered the 6 um by 2 um XNF sink from 0.98 mA to 0.81 mA, and the weaker follower raised VCAS and A just as the wider follower did. With the switch in triode, T is held to A through the on switch and most likely dips less at each data edge, so less of the dip reaches VBD through the units' gate-drain capacitance. The committed level of A keeps the output stage's own pattern where the monitor path was tuned against it (section 6.6).

Attempt 2 kept A where it was, with XFC a single 10 um device and its 1 mA sink XNF made from five copies of the VBN diode. The switch copy of two 10 um fingers then left TD 10 to 68 mV above T at code 127 and PRE 0, because the real switch runs in triode, and the monitor current at code 127 and PRE 9 fell to 240.1 uA at fast_hot_low and 239.1 uA at slow_fast_passives, about the threshold. A 5 V copy of the cascode gated from VCAS above the switch copy put TD within 37 mV of T, but brought the VCAS kicks into VBD (0.59 uA of photocurrent difference at slow_cold_high). Three 5 um fingers of the switch copy, at 1.7 times the switch's density, put TD within 28 mV of T at code 127 and PRE 9 at every corner and crossing, with the pattern at the committed level, and were kept.

### 8.5 Results

The kept design gave the figures below (`signoff sim benches/crossings.toml reach --corner CORNER --samples 0`, and operating points at code 127 and PRE 9). Full scale with PRE 0 lay between 10.02 mA (fast_hot_low) and 10.34 mA (slow_cold_high), against 9.4 mA to 10.7 mA before, and 10.19 mA at tt.

| Corner | One level | T | TD | Monitor current | Threshold | reach.margin_pct |
|---|---|---|---|---|---|---|
| tt | 11.77 mA | 0.250 V | 0.252 V | 258.4 uA | 238.1 uA | 8.52 |
| ss_cold | 11.90 mA | 0.230 V | 0.202 V | 261.6 uA | 238.8 uA | 9.56 |
| ff_hot | 11.70 mA | 0.267 V | 0.284 V | 256.7 uA | 237.7 uA | 8.01 |
| fast_hot_low | 11.41 mA | 0.212 V | 0.223 V | 249.8 uA | 238.4 uA | 4.79 |
| slow_fast_passives | 11.66 mA | 0.143 V | 0.140 V | 255.9 uA | 238.9 uA | 7.12 |
| slow_cold_high | 11.99 mA | 0.284 V | 0.273 V | 263.7 uA | 238.9 uA | 10.35 |
| fast_slow_passives | 11.96 mA | 0.375 V | 0.362 V | 263.0 uA | 237.8 uA | 10.62 |

The 30 samples at ss_cold gave a mean of 9.66%, a sigma of 1.80% and a lowest sample of 6.13%. fast_hot_low keeps the least reach, 4.79%, or about two sigma above the row's 1.6%. T itself still falls below the units' knee at slow_fast_passives (section 4), but TD falls with it, so the current holds.

The closed loop at 240 uA with PRE 9 and EOL_TH 127 (`make apc-240`, the whole transmitter with the controller in co-simulation, bursts of 128 PRBS7 bits, the counter loaded four codes below the lowest code that reaches the reference) stepped down after 4 bursts at fast_hot_low and after 3 at slow_fast_passives, and settled between codes 118 and 119 and between 111 and 112, at -0.57% and -1.52% of the reference, with SAT_HI and EOL low.

The rows that see the output stage were run again with the kept design at tt, ss_cold and ff_hot (`signoff sim signoff/rodapc.toml BENCH --corner CORNER`). The eye bench gave rise, fall and jitter of at most 44.8, 83.4 and 8.2 ps, and er_db of 11.72 and 10.35 dB at tt (iref 120 and 240) and 9.87 dB at ff_hot and iref 240. The burst bench gave burst_on of 2.615, 3.201 and 2.288 ns, burst_off of 0.742, 1.217 and 0.539 ns, off_ua at most 6.56 uA and rating_v of VDD. density and follow were at most 0.219% and 0.164%, power 65.9 mW at tt, every stability row within its limit, the model rows within theirs (model_settle 6 at ss_cold, model_agreement at most 0.589 uA), apc.settle_bursts 4 and apc.setpoint_pct -1.01% at tt, and core.edge_ps at most 66.7 ps. isolated_240 was 0.068, 0.068 and 0.136 codes at tt, ss_cold and ff_hot, and 0.342, 0.410, 0.342 and 0.068 codes at slow_cold_high, fast_hot_low, slow_fast_passives and fast_slow_passives. The DAC record (`make dac-record`) gives a larger INL than before, because T, and with it the units' current, rises as the code falls while TD follows full scale.
