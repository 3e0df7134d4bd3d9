# Design notes of the bias and the predriver (ld_bias, ld_predrv)

## 1. Bias and predriver

ld_bias mirrors the 20 uA IBIAS pin into every bias of the output stage. A 100 uA copy feeds a PMOS reference diode (PREF), and PMOS copies of it feed the DAC gate diode (VBD, 1.6 mA), the pre-bias diode (VBP, 0.8 mA), the predriver tail diode (VBN, 200 uA) and the level of the VBD diode's drain. VCAS, the gate of the 5 V cascodes of ld_core, comes from a native follower on VDDL whose gate is set by a replica of the output stack at 1/100 of the core current. ld_predrv is a two-stage resistor-loaded CML predriver whose second stage hangs from VH, a native follower set by a replica of switch and tail. The output stage as a whole is described in the notes of ld_core.

The devices whose matching sets a current are listed below with the way they are built.

| Group | Devices | Built as |
|---|---|---|
| IBIAS to PREF, 100 uA | XN0, XN1 | five repeated 6 um by 2 um units |
| PMOS mirror from PREF | XP0, XPD, XPB, XPN, XPG | one multi-finger device per copy, 8 um fingers 1 um long |
| VBD diode | XND, XNS | twenty repeated copies of the DAC unit (two 3 um fingers, 0.5 um long), four repeated series devices |
| VBP diode | XNB | four repeated copies of the pre-bias unit |
| VCAS sinks | XNC, XNF | m= (their matching is not judged) |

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

## 3. Multiplicity

The kit's models scale threshold mismatch by the mult parameter, which m= on an instance does not set, so copies made with m= shared one draw at the sigma of a single copy. Every mirror that sets the DAC, pre-bias or predriver current now uses repeated instances or nf (section 1 lists them). ngspice selects the model bin from the total width of a device and not from its fingers, so a multi-finger device is used only where its total width lies in the bin of the unit it copies. For the PMOS mirror (8 um units, bin 7 to 1010 um at 1 um length) it does, and the copy ratios of nf and m= devices agree within 0.06% at tt, ss and ff in an operating point of the two. The NMOS units of 6 um would move from the 5 to 7 um bin, so they are repeated. The burst bench at tt took 38 s of CPU time with the multi-finger PMOS copies and 35 s with m=, while repeating every PMOS unit instead took 92 s, so the PMOS copies are not repeated.

While this was done, the DAC unit of ld_core became two 3 um fingers. The VBD diode, still made of single 6 um devices, then copied the units 9% low at tt (full scale 9.21 mA against 10.13 mA, operating point with code 127 and PRE 0). The diode devices now copy the new unit, and full scale is 10.13 mA at tt, 9.63 mA at ss_cold and 10.69 mA at ff_hot. The diode must follow any later change of the unit.

## 4. Tail node at the passive crossing

At the crossing of slow transistors with fast passives (ss, 1.62 V, 3.0 V, -20 C, resistors and capacitors low) the eye bench at iref 240 gave tail_v of 0.131 V, against the DAC units' knee of about 0.22 V, with rise_ps 35.6, fall_ps 63.3 and dj_ps 4.8 (`signoff sim benches/crossings.toml eye --corner slow_fast_passives`, the iref 240 point; the iref 120 point was not run). The same bench at ss_cold gave 0.142 V at iref 240 and 0.203 V at iref 120.

Operating points at code 113 and PRE 10 with data at one locate the cause. The static tail node T is listed below with the foot of the VH replica (TREP).

| Corner | TREP | T |
|---|---|---|
| tt | 0.345 V | 0.332 V |
| ss_cold | 0.337 V | 0.282 V |
| slow_fast_passives | 0.255 V | 0.213 V |

The foot of the replica is a res_high_po carrying 100 uA mirrored from IBIAS, so T follows the resistor corner (24% lower with low resistors at the same transistors and temperature), while the knee follows the transistors. At each switching instant T dips a further 0.08 to 0.14 V for about 40 ps. A foot that tracks the knee (a device gated like the units, in triode, under a shorter resistor) would take most of the resistor spread out. ld_predrv has no VBD port, so it must be gated from VBN, and keeping the dip above the knee at both ss_cold and this crossing needs a static T near 0.30 V at both, which costs the cascode at full scale and ss_cold about 50 mV of its margin. One such foot was tried on a copy of ld_predrv: an nfet_01v8 of 4.3 um by 0.5 um gated from VBN, under a res_high_po of 4 um in place of the 7 um one. Operating points put the static T at 0.282 V at the crossing and 0.333 V at ss_cold (0.251 V and 0.287 V with a 2 um resistor, and 0.391 V at tt and 0.503 V at ff_hot, where the foot rises with temperature). The eye bench at the crossing, iref 240, then gave tail_v of 0.199 V, still below the knee, with dj_ps up from 4.8 to 12.2 (rise_ps 34.0, fall_ps 59.7). The change was not kept, and the case stays open with 0.131 V.

## 5. Holding VCAS against the data edges

With the faster monitor front end, an isolated one at 240 uA read high against a run of seven, by 0.89 codes at tt and 1.16 codes at ff_hot, against the 0.5 codes of the isolated_240 row. The pattern record (`make pattern-record`, benches/pattern.sp) traced it to the output stage. The data edges kick the cascode gate VCAS through the 600 um cascodes, and VCAS, held by 0.8 pF and the native follower XFC at 0.5 mA, stood 34 mV higher at the end of the isolated one than at the end of the run of seven. The laser cascode's source, and with it the pre-bias units that hang on it, followed, so the laser current itself was 1.2 uA of photocurrent higher at tt (1.7 uA at ff_hot). VBD, which the units' gate-drain capacitance kicks in the same way, added about a tenth of that.

Three changes were run (doc/notes/mon_fe.md section 3.9 has the mon bench's figures). XCC at 60 um square (7.2 pF) alone left 0.6 codes at ff_hot. XCC, XCD and XCB all at 60 um square met the row, but burst.on_ns at ss_cold rose from 4.20 ns to 5.14 ns, because the 127 unit gates that connect to VBD at a burst start then recharge a node about four times larger. XCC at 60 um square with XFC at 1 mA (XNF now 50 copies of the IBIAS device) is kept: the pattern record gives 0.04 uA at tt, -0.55 uA at ss_cold and 0.28 uA at ff_hot, and the burst bench 4.42 ns at ss_cold and 2.43 ns at ff_hot. The follower's extra 0.5 mA comes from VDDL.
