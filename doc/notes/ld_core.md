# Design notes of the output stage (ld_core, ld_predrv, ld_bias)

## 1. Headroom of the stack

The DAC current flows from OUT through the laser cascode (node A), the switch pair (tail node T) and the DAC units. The pre-bias units also sink from node A, so the laser cascode carries the pre-bias during zeros and never turns off inside a burst. VH comes from a replica in ld_predrv (native follower, switch at 1/100 and a res_high_po tail fed with 100 uA mirrored from VBN), which would put T near the replica's tail drop of about 0.34 V. A is set by VCAS, and at full scale it sits only 0.13 to 0.16 V above T, so the switch pair runs in triode and T settles 0.23 to 0.26 V above VSS. The drain of the VBD diode follows T through a copy of the switch gated from VH (doc/notes/ld_bias.md section 8), so the units copy the diode wherever T settles.

The static operating points at full scale with 3 mA pre-bias and data at one are listed below (schematic, operating point of the three blocks with the laser model, `signoff sim CONFIG BENCH --schematic` on a scratch bench).

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VH | 1.36 V | 1.34 V | 1.39 V |
| T | 0.24 V | 0.23 V | 0.26 V |
| A | 0.37 V | 0.39 V | 0.39 V |
| OUT | 1.16 V | 0.85 V | 1.46 V |
| Switch Vds against its Vdsat | 0.13 / 0.20 V | 0.16 / 0.17 V | 0.13 / 0.24 V |
| Cascode Vds against its Vdsat | 0.78 / 0.25 V | 0.46 / 0.23 V | 1.07 / 0.28 V |
| Laser current | 12.80 mA | 12.87 mA | 12.78 mA |

Between bursts at ff_hot (VDDL 3.6 V, OUT at 2.8 V) the highest node on a 1.8 V device is B at 1.78 V, with A at 1.62 V and T at 1.12 V, all below 1.98 V.

## 2. DAC current

The DAC current was taken from operating points of the three blocks with the extracted core, as the laser current at code 127 less that at code 0, with data at one. Full scale is given with PRE 0, and the mean step and code 1 come from the DAC record with PRE 7 (`make dac-record`). The results are listed below.

| Corner | Full scale | Mean step | Code 1 |
|---|---|---|---|
| tt | 10.19 mA | 79.3 uA | 85.6 uA |
| ss_cold | 10.31 mA | 80.5 uA | 86.6 uA |
| ff_hot | 10.14 mA | 78.7 uA | 83.2 uA |

At the four crossings full scale lies between 10.02 mA (fast_hot_low) and 10.34 mA (slow_cold_high).

## 3. Failures met and fixed

### 3.1 Off switch conducting at ff_hot

The first predriver took VH from a native follower with its gate on VDD. The operating point at ff_hot (full scale, data at one) put VH at 1.80 V and SWN at 1.28 V against a tail node T of 0.39 V, so the off switch carried about 3.9 mA of the 9.9 mA DAC current into the dummy load. The cause is that VH followed VDD while the switch threshold falls at the fast corner. The follower gate now comes from a replica stack (native follower, switch and tail drop at 1/100 of the core current) fed from VDDL, and stage 2 carries 5.5 mA instead of 4.5 mA to widen the swing to about 0.7 V. The off switch then carries 0.18 mA at ff_hot. The case was found with an operating-point deck of the three blocks and the laser model at ff_hot.

### 3.2 DAC current 14% low at typical

With the mirror ratios taken from the device count alone, full scale gave 8.75 mA instead of 10.16 mA at tt. Three causes added up: the PMOS reference diode ran at 1.38 V source-gate voltage, so the 100 uA sink and the PMOS mirrors saw unequal drain voltages; the DAC units sit at 0.25 V drain against 0.84 V in the VBD diode, which costs about 10% by channel-length modulation; and the cascode replica set node A at 0.33 V, which pinned T low. The PMOS mirrors were widened to 8 um per 100 uA, the replica tail resistor was lengthened to lift A to about 0.43 V, and the VBD and VBP branches were scaled up (148 and 71 PMOS units) to centre full scale at tt. The operating-point deck at tt showed the case. Section 3.7 replaces the scaling with a fix of the causes.

### 3.3 Burst-enable on time of 14 ns

The burst bench at tt gave burst.on_ns of 14.1 ns. When the DAC gates open, nodes A and P fall by about 1 V and pull VCAS down through roughly 3 pF of cascode gate. VCAS fell from 1.65 V to 1.28 V, and the 100 uA replica took about 30 ns to restore it, so the laser current crept to its one level. A native follower at 0.5 mA from VDDL now drives VCAS, with the replica stack setting its gate, and the bit switches that connect the unit gates to VBD were widened to 0.3 um a unit. The same bench then gave 2.3 ns.

### 3.4 Burst-enable on time of 24 ns at ss_cold

The burst bench at ss_cold gave burst.on_ns of 23.9 ns while tt and ff_hot passed. The bit switch that ties a unit gate bus to VBD was a standard nfet_01v8 with its gate at VDD, which leaves about 0.75 V of drive above VBD (0.875 V) at 1.62 V and -20 C. The bus of bit 6 crawled from 0.74 V to 0.86 V over 40 ns in subthreshold. That switch is now an nfet_01v8_lvt at 1 um a DAC unit (2.5 um a pre-bias unit), with a stronger inverter in front, and the bench gave 3.0 ns at ss_cold, 1.9 ns at tt and 1.9 ns at ff_hot. Section 5 replaces it with a 5 V native switch.

### 3.5 Tail node below the DAC knee at ss_cold

The eye bench at ss_cold gave tail_v of 0.131 V (iref 120) and 0.083 V (iref 240), and the operating point at full scale put T at 0.18 V, against the 0.22 V that the DAC units need. The VH replica drew its current through a res_high_po from VDDL, so at ss_cold (VDDL 3.0 V, high resistors) it ran at 72 uA instead of 100 uA, and its tail drop of 0.25 V was already below the target. The replica current now comes from VBN through a 5 V PMOS mirror on VDDL, and its tail resistor drops about 0.34 V. The 5 V cascode of that mirror's sink was first 2 um wide and left the 1.8 V sink in triode at ss_cold (0.21 V on its drain, 68 uA), so it is 20 um wide. The cascode of the VCAS replica sink in ld_bias had the same fault (0.15 V and 86 uA at ss_cold) and was widened the same way. The VCAS replica resistor was lengthened so that A follows T up. T at full scale is now 0.26 V at ss_cold.

### 3.6 Slow fall and run-length jitter at ss_cold

The eye bench at ss_cold, iref 120, gave fall_ps of 104 ps and dj_ps of 61 ps. The rising crossing moved from 24 ps to 34.5 ps as the preceding run of zeros grew from one to six bits. During zeros the laser cascode turned off, and node A rose from 0.61 V to 0.75 V over 2 ns while the laser current crept down from 1.57 mA to 1.35 mA. Each fall therefore ended in a subthreshold tail, and each rise had to discharge a node whose level depended on the run length. The pre-bias sink was moved from its own cascode onto node A, so the laser cascode carries the pre-bias during zeros, and the pre-bias cascode was removed. The same bench then gave 83 ps and 35 ps, with under 1 ps of spread between run lengths.

### 3.7 DAC full scale over corners

Full scale was 12% low at ss_cold and 9% high at ff_hot. Operating points split the ss_cold error into three mirror errors: the 100 uA copy of IBIAS lost 4.4% because its drain sat at 0.38 V against 0.90 V on the input diode, the PMOS mirror to VBD lost 2.4%, and the units lost 5.6% against the VBD diode, whose drain sat at 0.87 V while T was at 0.18 V. The IBIAS mirrors were made 2 um long and the PMOS mirrors 1 um long. The VBD diode was given a series device whose gate sat one matched Vgs above the drop of 100 uA in a res_high_po, so that the diode's drain sat near T (a copy of the switch gated from VH replaced it, doc/notes/ld_bias.md section 8), and the VBD branch went from 148 to 130 PMOS units. Full scale was then 5% low at ss_cold and 6% high at ff_hot. The IBIAS units are now 24 um by 8 um, and full scale lies within 1.8% of 10.19 mA at every corner and crossing (doc/notes/ld_bias.md section 8).

### 3.8 Duty-cycle distortion

After the fix of section 3.6 the eye bench gave dj_ps of 35 ps at ss_cold and 27 ps at tt (iref 120). Nearly all of it lay between the two edge directions, with every rising crossing about 22 ps late and every falling crossing 22 ps early, whatever the run length. The cause is the laser junction. From the zero level it must rise further in voltage to reach the mid-swing current than it must fall from the one level, so the laser current lags on its rising edge. A 0.5 mA sink on S1N in ld_predrv now offsets stage 2, so that ones leave the predriver slightly wider. The eye bench then gave dj_ps of at most 5.7 ps at every corner, at iref 120 and 240.

### 3.9 Rejected changes

A 1.8 pF MIM capacitor on T lifted the lowest tail voltage from 0.13 V to 0.17 V in the eye bench at ss_cold, iref 240, but dj_ps rose from 29 ps to 45 ps, because T then recovered slowly after each edge. A 1 mA bleed on node B with a larger VCAS capacitor cut the VCAS ripple from 0.18 V to 0.02 V, but dj_ps rose from 25 ps to 29 ps in the same bench. Neither was kept.

## 4. Known shortfalls

T dips at every switching instant, when the gate drives cross near 1.0 V and both switches conduct little. The dip is about 40 ps long and reaches 0.21 V (iref 120) and 0.14 V (iref 240) at ss_cold (eye.tail_v). It does not show in the crossing times.

The DAC is not linear within a few percent. Code 1 gives 8% more than the mean step (tt), and the DAC record gives an INL of 2.4 to 2.8 LSB against the line through codes 0 and 127, because T rises as the code falls while the diode's drain follows T at full scale, and the 0.5 um units follow their drain voltage. Longer or cascoded units would cut this, at the cost of gate charge at the burst start or of headroom. The loop needs only positive steps, and the DNL is at most 0.13 LSB.

During zeros at full scale at ff_hot the off laser switch still carries about 0.08 mA into the laser, because the predriver swing of 0.7 V leaves it near threshold. The zero level absorbs it.

The unit gates hold about 4 pC in total, above the 0.5 to 2.5 pC of the plan, because the units are 6 um by 0.5 um to keep their knee near 0.22 V.

## 5. Bit gates within their rating

### 5.1 Design

Each bit gate is a NAND of its bit with BEN, an inverter, and two bus switches, XSB from the bus to VBD (VBP for a pre-bias bit) and XSG from the bus to VSS. At the 60 ps BEN edges the Miller charge of the NAND's and the inverter's own input devices lifts OFF and ON over VDD before they fall. With 1.8 V devices this put 2.032 V on the bit-0 gate at ff_hot (doc/notes/ld_bias.md section 2.3). Every device of the bit gate is now a 5 V device: the NAND and the inverter are nfet_g5v0d10v5 and pfet_g5v0d10v5 of 0.5 um length on VDD, XSG is an nfet_g5v0d10v5, and XSB is a native nfet_05v0_nvt of 0.9 um length. OFF and ON, which still rise up to 0.15 V over VDD at ff_hot, reach only thick-oxide devices. The 1.8 V devices left in ld_core are the units, the pre-bias units and the switch pair, whose terminals are the buses (0 V to VBD), T, A, B, SWP and SWN.

The device sizes are listed below in um of total width, with the fingers in brackets. A pre-bias unit counts as 2.5 DAC units.

| Bit | Units | XSB (native) | XSG | Inverter P, N | NAND P, N (each) |
|---|---|---|---|---|---|
| CODE0 | 1 | 3 | 0.5 | 1, 0.5 | 1, 1 |
| CODE1 | 2 | 6 | 1 | 1.5, 0.6 | 1, 1 |
| CODE2 | 4 | 12 (2) | 2 | 3, 1.2 | 1, 1 |
| CODE3 | 8 | 24 (3) | 4 | 6 (2), 2.4 | 2, 2 |
| CODE4 | 16 | 48 (6) | 8 | 12 (3), 4.8 | 4, 4 |
| CODE5 | 32 | 96 (12) | 16 (2) | 24 (6), 9.6 (2) | 8 (2), 8 |
| CODE6 | 64 | 192 (24) | 32 (4) | 48 (12), 19.2 (3) | 16 (4), 16 (2) |
| PRE0 to PRE3 | 2.5 to 20 | 7.5 to 60 | 1.25 to 10 | 2 to 16, 0.75 to 6 | 1 to 5 |

### 5.2 Budget

The budget was written from operating points of single 1 um devices with the kit's models at each corner's process and temperature, before the burst bench was run. The switch to VBD matters most at the end of the bus swing, with both its terminals near VBD (0.875 V at ss_cold). Its resistance there, for a 20 mV drop and a gate at the level it gets, is listed below.

| Switch | Gate | ss_cold | ff_hot | Off current at ff_hot, gate at 0 V |
|---|---|---|---|---|
| nfet_01v8_lvt, L 0.15 um (before) | VDD | 104 kohm um | 1.57 kohm um | 0.1 nA/um |
| nfet_g5v0d10v5, L 0.5 um | VDD | off (threshold 1.14 V) | 18.3 kohm um | |
| nfet_g5v0d10v5, L 0.5 um | VDDL | 3.5 kohm um | 3.1 kohm um | |
| nfet_05v0_nvt, L 0.9 um | VDD | 12.2 kohm um | 9.0 kohm um | 0.22 uA/um |
| nfet_03v3_nvt, L 0.5 um | VDD | 2.7 kohm um | 2.5 kohm um | 32 uA/um |

An enhancement 5 V switch gated from VDD is off at ss_cold, and one gated from VDDL needs a level shifter for every bit and a VDDL well in the gate column. The 3.3 V native leaks too much. The 5 V native keeps 0.52 V over its threshold of 0.25 V at ss_cold and needs no new supply, so it was chosen.

Bus settling. A DAC unit's gate holds about 25 fF, so at 3 um a unit the bus settles with a time constant of 12.2 kohm um / 3 um x 25 fF = 0.10 ns at ss_cold and 0.075 ns at ff_hot. The lvt switch at 1 um a unit gave 2.6 ns at ss_cold, which is why the bus crawled there: the burst bench at ss_cold (schematic core, before the change) put GD6 at 0.871 V at 3 ns after BEN and 0.885 V at 5 ns, against VBD at 0.890 V. With the native the bus follows VBD, whose restore of about 2 ns sets the burst start. The budget was burst_on at or below the figures of before at ff_hot and ss_cold.

Leakage. Gated off, the natives draw 0.22 uA/um from VBD and VBP into the grounded buses at ff_hot, 84 uA from VBD (381 um) and 25 uA from VBP (112.5 um) between bursts, 5% and 3% of their diode branches. The burst bench at ff_hot, with the core extracted, shows VBD at 0.833 V before the burst and 0.839 V during it. Inside a burst only the off bits leak, and their count is the same at codes 63 and 64, so the major carry keeps its step.

Logic drive. At ss_cold and 1.62 V the 5 V devices give 18 uA/um (PMOS) and 68 uA/um (NMOS) at full gate drive, against 107 and 344 uA/um for the 1.8 V ones, at about the same gate capacitance per um. The chain is therefore sized with the bus: the inverter at 0.75 um (PMOS) and 0.3 um (NMOS) a unit, the NAND at 0.25 um a unit, at least 1 um, and XSG at 0.5 um a unit.

Terminal voltages at ff_hot. The buses swing from 0 V to VBD (0.84 V) and no longer touch OFF or ON, so the 1.8 V devices of ld_core see only the nodes of the output stack, whose highest voltage between bursts is on B (1.53 V against VSS in the burst bench). The 5 V devices see at most VDD plus the kick (2.13 V on OFF of bit 0).

### 5.3 Results

The burst bench gave the figures below, first on schematic copies of the core while sizing XSB (`signoff sim CONFIG burst --corner CORNER --schematic` on a copy of signoff/rodapc.toml that names the copy), then with the drawn core extracted (`signoff sim signoff/rodapc.toml burst --corner CORNER` after `make layout`). Inverter and NAND sizes are in um a unit.

| Netlist | XSB a unit | Inverter P, NAND | on_ns ss_cold | on_ns ff_hot | off_ns ss_cold | off_ns ff_hot |
|---|---|---|---|---|---|---|
| Schematic, before | 1 um lvt | 1.8 V logic | 3.596 | 2.043 | 0.339 | 0.190 |
| Schematic | 1 um | 0.4, 0.15 | 3.060 | 2.624 | 1.032 | 0.452 |
| Schematic | 2 um | 0.8, 0.25 | 2.657 | 2.199 | 0.987 | 0.444 |
| Schematic | 2 um | 1.2, 0.35 | 2.573 | 2.174 | 0.946 | 0.436 |
| Schematic | 3 um | 1.2, 0.35 | 2.481 | 1.905 | 0.949 | 0.440 |
| Schematic | 3 um | 0.8, 0.25 | 2.553 | 1.852 | 0.988 | 0.447 |
| Schematic | 4 um | 0.8, 0.25 | 2.421 | 1.182 | 0.990 | 0.450 |
| Schematic, as built | 3 um | 0.75, 0.25 | 2.535 | 1.848 | 0.973 | 0.440 |
| Extracted, before | 1 um lvt | 1.8 V logic | 4.421 | 2.432 | 0.454 | 0.242 |
| Extracted, as built | 3 um | 0.75, 0.25 | 3.068 | 2.267 | 1.214 | 0.540 |

A wider XSB also shortens the start because its own turn-on charge, drawn from VDD through ON, lifts the bus and VBD. At 4 um a unit the current overshot into its band early at ff_hot (1.18 ns), and the column would have grown by another third, so 3 um was kept. The burst end is slower than before, because the 5 V NAND lifts OFF more slowly, but stays within a quarter of the 5 ns row.

The extracted core gave the figures below (`signoff sim signoff/rodapc.toml burst --corner CORNER`, and `signoff sim benches/crossings.toml burst --corner CROSSINGS -j 2` for the crossings). burst.rating_v is now set by the predriver's input device XM1P, whose gate TXP sits at VDD, and ld_core's own highest voltage is the one named.

| Corner | on_ns | off_ns | off_ua | rating_v | ld_core's highest |
|---|---|---|---|---|---|
| tt | 2.530 | 0.743 | 6.424 | 1.80 | 1.47 V, XSN, B to VSS |
| ss_cold | 3.068 | 1.214 | 6.479 | 1.62 | 1.35 V, XSP, SWP to VSS |
| ff_hot | 2.267 | 0.540 | 6.552 | 1.98 | 1.53 V, XSN, B to VSS |
| slow_cold_high | 2.216 | 0.661 | 5.944 | 1.98 | 1.46 V, XSP, SWP to VSS |
| fast_hot_low | 3.088 | 0.825 | 6.898 | 1.62 | 1.45 V, XSN, B to VSS |
| slow_fast_passives | 3.260 | 1.248 | 6.512 | 1.62 | 1.27 V, XSP, SWP to VSS |
| fast_slow_passives | 2.086 | 0.530 | 6.633 | 1.98 | 1.65 V, XSN, B to VSS |

At fast_hot_low the start is 0.24 ns longer than before (2.850 ns in doc/crossings.md), because the native and the 5 V logic have only 1.62 V of gate there. Every other corner and crossing starts earlier than before.

The other rows that see the core held. The eye bench at tt gave rise, fall and jitter of 33.23, 80.72 and 4.86 ps at iref 120 and 39.40, 67.77 and 1.22 ps at iref 240 (32.93, 80.75, 4.78 and 39.32, 67.65, 1.25 ps before), and at ss_cold 30.81, 82.02 and 7.62 ps and 38.16, 68.68 and 2.96 ps (`signoff sim signoff/rodapc.toml eye --corner CORNER`). The power bench at tt gave 64.909 mW (64.910 mW before). The eye bench took 52.6 s of CPU time at tt on both netlists, and the burst bench about 10 s at ff_hot. The planted fault prebias_ungated, mended for the new lines, still leaves the pre-bias on between bursts: on a patched copy the burst bench at ff_hot gave off_ua of 2931 uA against the 50 uA row.

### 5.4 Failures met

The first sizing, with XSB at 1 um a unit, cut the start at ss_cold but lengthened it at ff_hot from 2.04 ns to 2.62 ns on the schematic. The native is 5.8 times weaker than the lvt at ff_hot, so the bus lagged VBD by about 30 mV while it rose. XSB went to 3 um a unit.

At 2 um a unit the 128 um XSB of bit 6 had no model bin ("could not find a valid modelname"), because the native's bins end at 101 um. The schematic now gives every device of the bit gate the fingers of the layout (nf), at most 8 um for an NMOS and 4 um for a PMOS.

tests/test_burst.py required the bus switch of bit 6 among the rated devices. It now requires a pre-bias unit instead, and no rated device in the bit gates.
