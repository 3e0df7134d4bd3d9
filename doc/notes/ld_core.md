# Design notes of the output stage (ld_core, ld_predrv, ld_bias)

## 1. Headroom of the stack

The DAC current flows from OUT through the laser cascode (node A), the switch pair (tail node T) and the DAC units. The pre-bias units also sink from node A, so the laser cascode carries the pre-bias during zeros and never turns off inside a burst. T is set by VH less the gate-source voltage of the on switch. VH comes from a replica in ld_predrv (native follower, switch at 1/100 and a res_high_po tail fed with 100 uA mirrored from VBN), so T at full scale sits near the replica's tail drop of about 0.34 V. A is set by VCAS, which a second replica in ld_bias places about 0.26 V above T.

The static operating points at full scale with 3 mA pre-bias and data at one are listed below (schematic, operating point of the three blocks with the laser model).

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VH | 1.36 V | 1.33 V | 1.39 V |
| T | 0.31 V | 0.26 V | 0.34 V |
| A | 0.56 V | 0.53 V | 0.61 V |
| OUT | 1.15 V | 0.88 V | 1.42 V |
| Switch Vds against its Vdsat | 0.24 / 0.18 V | 0.26 / 0.16 V | 0.26 / 0.20 V |
| Cascode Vds against its Vdsat | 0.59 / 0.26 V | 0.35 / 0.24 V | 0.80 / 0.30 V |

Between bursts at ff_hot (VDDL 3.6 V, OUT at 2.8 V) the highest node on a 1.8 V device is B at 1.78 V, with A at 1.62 V and T at 1.12 V, all below 1.98 V.

## 2. DAC current

The DAC current was taken from operating points of the three blocks (switch pair total, PRE 0, data at one). The results are listed below.

| Corner | Full scale | Full scale / 127 | Code 1 |
|---|---|---|---|
| tt | 10.13 mA | 79.7 uA | 85.1 uA |
| ss_cold | 9.62 mA | 75.7 uA | 81.0 uA |
| ff_hot | 10.74 mA | 84.5 uA | 90.7 uA |

## 3. Failures met and fixed

### 3.1 Off switch conducting at ff_hot

The first predriver took VH from a native follower with its gate on VDD. The operating point at ff_hot (full scale, data at one) put VH at 1.80 V and SWN at 1.28 V against a tail node T of 0.39 V, so the off switch carried about 3.9 mA of the 9.9 mA DAC current into the dummy load. The cause is that VH followed VDD while the switch threshold falls at the fast corner. The follower gate now comes from a replica stack (native follower, switch and tail drop at 1/100 of the core current) fed from VDDL, and stage 2 carries 5.5 mA instead of 4.5 mA to widen the swing to about 0.7 V. The off switch then carries 0.18 mA at ff_hot. The case was found with an operating-point deck of the three blocks and the laser model at ff_hot.

### 3.2 DAC current 14% low at typical

With the mirror ratios taken from the device count alone, full scale gave 8.75 mA instead of 10.16 mA at tt. Three causes added up: the PMOS reference diode ran at 1.38 V source-gate voltage, so the 100 uA sink and the PMOS mirrors saw unequal drain voltages; the DAC units sit at 0.25 V drain against 0.84 V in the VBD diode, which costs about 10% by channel-length modulation; and the cascode replica set node A at 0.33 V, which pinned T low. The PMOS mirrors were widened to 8 um per 100 uA, the replica tail resistor was lengthened to lift A to about 0.43 V, and the VBD and VBP branches were scaled up (148 and 71 PMOS units) to centre full scale at tt. The operating-point deck at tt showed the case. Section 3.7 replaces the scaling with a fix of the causes.

### 3.3 Burst-enable on time of 14 ns

The burst bench at tt gave burst.on_ns of 14.1 ns. When the DAC gates open, nodes A and P fall by about 1 V and pull VCAS down through roughly 3 pF of cascode gate. VCAS fell from 1.65 V to 1.28 V, and the 100 uA replica took about 30 ns to restore it, so the laser current crept to its one level. A native follower at 0.5 mA from VDDL now drives VCAS, with the replica stack setting its gate, and the bit switches that connect the unit gates to VBD were widened to 0.3 um a unit. The same bench then gave 2.3 ns.

### 3.4 Burst-enable on time of 24 ns at ss_cold

The burst bench at ss_cold gave burst.on_ns of 23.9 ns while tt and ff_hot passed. The bit switch that ties a unit gate bus to VBD was a standard nfet_01v8 with its gate at VDD, which leaves about 0.75 V of drive above VBD (0.875 V) at 1.62 V and -20 C. The bus of bit 6 crawled from 0.74 V to 0.86 V over 40 ns in subthreshold. That switch is now an nfet_01v8_lvt at 1 um a DAC unit (2.5 um a pre-bias unit), with a stronger inverter in front, and the bench gave 3.0 ns at ss_cold, 1.9 ns at tt and 1.9 ns at ff_hot.

### 3.5 Tail node below the DAC knee at ss_cold

The eye bench at ss_cold gave tail_v of 0.131 V (iref 120) and 0.083 V (iref 240), and the operating point at full scale put T at 0.18 V, against the 0.22 V that the DAC units need. The VH replica drew its current through a res_high_po from VDDL, so at ss_cold (VDDL 3.0 V, high resistors) it ran at 72 uA instead of 100 uA, and its tail drop of 0.25 V was already below the target. The replica current now comes from VBN through a 5 V PMOS mirror on VDDL, and its tail resistor drops about 0.34 V. The 5 V cascode of that mirror's sink was first 2 um wide and left the 1.8 V sink in triode at ss_cold (0.21 V on its drain, 68 uA), so it is 20 um wide. The cascode of the VCAS replica sink in ld_bias had the same fault (0.15 V and 86 uA at ss_cold) and was widened the same way. The VCAS replica resistor was lengthened so that A follows T up. T at full scale is now 0.26 V at ss_cold.

### 3.6 Slow fall and run-length jitter at ss_cold

The eye bench at ss_cold, iref 120, gave fall_ps of 104 ps and dj_ps of 61 ps. The rising crossing moved from 24 ps to 34.5 ps as the preceding run of zeros grew from one to six bits. During zeros the laser cascode turned off, and node A rose from 0.61 V to 0.75 V over 2 ns while the laser current crept down from 1.57 mA to 1.35 mA. Each fall therefore ended in a subthreshold tail, and each rise had to discharge a node whose level depended on the run length. The pre-bias sink was moved from its own cascode onto node A, so the laser cascode carries the pre-bias during zeros, and the pre-bias cascode was removed. The same bench then gave 83 ps and 35 ps, with under 1 ps of spread between run lengths.

### 3.7 DAC full scale over corners

Full scale was 12% low at ss_cold and 9% high at ff_hot. Operating points split the ss_cold error into three mirror errors: the 100 uA copy of IBIAS lost 4.4% because its drain sat at 0.38 V against 0.90 V on the input diode, the PMOS mirror to VBD lost 2.4%, and the units lost 5.6% against the VBD diode, whose drain sat at 0.87 V while T was at 0.18 V. The IBIAS mirrors are now 2 um long and the PMOS mirrors 1 um long. The VBD diode has a series device whose gate is one matched Vgs above the drop of 100 uA in a res_high_po, so the diode's drain sits near T, and the VBD branch went from 148 to 130 PMOS units. Full scale is now 5% low at ss_cold and 6% high at ff_hot.

### 3.8 Duty-cycle distortion

After the fix of section 3.6 the eye bench gave dj_ps of 35 ps at ss_cold and 27 ps at tt (iref 120). Nearly all of it lay between the two edge directions, with every rising crossing about 22 ps late and every falling crossing 22 ps early, whatever the run length. The cause is the laser junction. From the zero level it must rise further in voltage to reach the mid-swing current than it must fall from the one level, so the laser current lags on its rising edge. A 0.5 mA sink on S1N in ld_predrv now offsets stage 2, so that ones leave the predriver slightly wider. The eye bench then gave dj_ps of at most 5.7 ps at every corner, at iref 120 and 240.

### 3.9 Rejected changes

A 1.8 pF MIM capacitor on T lifted the lowest tail voltage from 0.13 V to 0.17 V in the eye bench at ss_cold, iref 240, but dj_ps rose from 29 ps to 45 ps, because T then recovered slowly after each edge. A 1 mA bleed on node B with a larger VCAS capacitor cut the VCAS ripple from 0.18 V to 0.02 V, but dj_ps rose from 25 ps to 29 ps in the same bench. Neither was kept.

## 4. Known shortfalls

T dips at every switching instant, when the gate drives cross near 1.0 V and both switches conduct little. The dip is about 40 ps long and reaches 0.22 V (iref 120) and 0.15 V (iref 240) at ss_cold. It does not show in the crossing times.

The DAC is not linear within a few percent. Code 1 gives 6.7% more than the mean unit at full scale (tt), because T moves from 0.67 V at code 1 to 0.32 V at full scale and the 0.5 um units follow their drain voltage. Longer or cascoded units would cut this, at the cost of gate charge at the burst start or of headroom.

Full scale is still 5% low at ss_cold and 6% high at ff_hot. The rest comes from T and the diode's drain moving apart over corners (T is 0.06 V above it at ff_hot) and from the reference mirrors. The APC loop takes up the difference with the code.

During zeros at full scale at ff_hot the off laser switch still carries about 0.08 mA into the laser, because the predriver swing of 0.7 V leaves it near threshold. The zero level absorbs it.

The unit gates hold about 4 pC in total, above the 0.5 to 2.5 pC of the plan, because the units are 6 um by 0.5 um to keep their knee near 0.22 V.
