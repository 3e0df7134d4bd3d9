# Design notes of the output stage (ld_core, ld_predrv, ld_bias)

## 1. Failures met and fixed

### 1.1 Off switch conducting at ff_hot

The first predriver took VH from a native follower with its gate on VDD. The operating point at ff_hot (full scale, data at one) put VH at 1.80 V and SWN at 1.28 V against a tail node T of 0.39 V, so the off switch carried about 3.9 mA of the 9.9 mA DAC current into the dummy load. The cause is that VH followed VDD while the switch threshold falls at the fast corner. The follower gate now comes from a replica stack (native follower, switch and tail drop at 1/100 of the core current) fed from VDDL, and stage 2 carries 5.5 mA instead of 4.5 mA to widen the swing to about 0.7 V. The off switch then carries 0.18 mA at ff_hot. The case was found with an operating-point deck of the three blocks and the laser model at ff_hot.

### 1.2 DAC current 14% low at typical

With the mirror ratios taken from the device count alone, full scale gave 8.75 mA instead of 10.16 mA at tt. Three causes added up: the PMOS reference diode ran at 1.38 V source-gate voltage, so the 100 uA sink and the PMOS mirrors saw unequal drain voltages; the DAC units sit at 0.25 V drain against 0.84 V in the VBD diode, which costs about 10% by channel-length modulation; and the cascode replica set node A at 0.33 V, which pinned T low. The PMOS mirrors were widened to 8 um per 100 uA, the replica tail resistor was lengthened to lift A to about 0.43 V, and the VBD and VBP branches were scaled up (148 and 71 PMOS units) to centre full scale at tt. The operating-point deck at tt showed the case.

### 1.3 Burst-enable on time of 14 ns

The burst bench at tt gave burst.on_ns of 14.1 ns. When the DAC gates open, nodes A and P fall by about 1 V and pull VCAS down through roughly 3 pF of cascode gate. VCAS fell from 1.65 V to 1.28 V, and the 100 uA replica took about 30 ns to restore it, so the laser current crept to its one level. A native follower at 0.5 mA from VDDL now drives VCAS, with the replica stack setting its gate, and the bit switches that connect the unit gates to VBD were widened to 0.3 um a unit. The same bench then gave 2.3 ns.

### 1.4 Burst-enable on time of 24 ns at ss_cold

The burst bench at ss_cold gave burst.on_ns of 23.9 ns while tt and ff_hot passed. The bit switch that ties a unit gate bus to VBD was a standard nfet_01v8 with its gate at VDD, which leaves about 0.75 V of drive above VBD (0.875 V) at 1.62 V and -20 C. The bus of bit 6 crawled from 0.74 V to 0.86 V over 40 ns in subthreshold. That switch is now an nfet_01v8_lvt at 1 um a DAC unit (2.5 um a pre-bias unit), with a stronger inverter in front, and the bench gave 3.0 ns at ss_cold, 1.9 ns at tt and 1.9 ns at ff_hot.

## 2. Known shortfalls of the first cut

The DAC current follows the tail voltage through channel-length modulation, so full scale is about 12% low at ss_cold (8.90 mA at 0.18 V on T) and 3% high at ff_hot. The APC loop takes up the difference with the code, but a cascoded unit or a low-voltage replica diode in ld_bias would remove it.

The eye bench at ss_cold gave eye.dj_ps of 61.5 ps at iref 120, against the specification's 60 ps. The tail node T falls to 0.13 V (iref 120) and 0.08 V (iref 240) during ones at ss_cold, so the DAC units leave saturation for part of each bit and the tail disturbance enters the crossing times.

The DAC is not linear within a few percent. At tt, code 1 gives 86.5 uA but full scale is only 79.7 uA a unit, because T sits higher at low current. The table below lists the DAC current (switch pair, PRE 0, data at one) from operating points of the three blocks.

| Corner | Full scale | Code 1 |
|---|---|---|
| tt | 10.12 mA | 86.5 uA |
| ss_cold | 8.91 mA | 79.1 uA |
| ff_hot | 11.01 mA | 93.2 uA |

The off switch still carries about 0.05 mA at full scale at ff_hot, because the predriver swing of 0.7 V leaves it near threshold.

The unit gates hold about 4 pC in total, above the 0.5 to 2.5 pC of the plan, because the units are 6 um by 0.5 um to keep their knee near 0.22 V.
