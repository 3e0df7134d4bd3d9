# mon_latch design notes

## 1. Design

VX and VR are buffered by matched native source followers (XFX, XFR), whose outputs FX and FR are tracked onto the hold capacitors through native switches (XSX, XSR) while TRACK is high. TRACK drives the two switch gates directly, and its falling edge is the hold instant. The StrongARM clock CK is made from TRACK by three skewed inverters, so the StrongARM evaluates only held inputs and resets when TRACK rises. The StrongARM has an nfet_01v8 input pair, NMOS and lvt PMOS cross-coupled pairs and PMOS resets to VDD. Each of its outputs drives an equal inverter, and the inverters set a NOR latch whose output QB drives DEC through an inverter. DEC is 1 when VX was above VR at the hold, and holds until the next decision.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| VX, VR | input | monitor signal and reference from mon_fe, about VDD - 0.25 V at the threshold |
| TRACK | input | high while tracking, falling edge holds |
| DEC | output | 1 when VX was above VR at the last hold |
| VDD, VSS | supply | core supply |

The devices are listed below.

| Group | Devices | Size (W/L in um) | Notes |
|---|---|---|---|
| Followers | XFX, XFR | nfet_03v3_nvt 18/0.5, nf = 2 | 9 um2 each, source in the middle stripe |
| Follower sinks | XKX, XKR | nfet_01v8 20/4, nf = 4 | 229 uA each at tt |
| Sink bias | Xrb, XKB, Xck | res_high_po 0.69/22 into nfet_01v8 5/4, 200 fF MIM | quarter-size diode |
| Track switches | XSX, XSR | nfet_03v3_nvt 6/0.5 | gates on TRACK |
| Hold capacitors | Xcx (HX), Xcr (HR) | cap_mim_m3_1 3.2 by 3.2 | 22.4 fF each at the nominal corner |
| Latch clock | XI1 to XI3 | three inverters, skewed for the rising CK | |
| Tail | XMT | nfet_01v8 4/0.15 | |
| Input pair | XM1, XM2 | nfet_01v8 8/0.5, nf = 2 | 4 um2 each |
| NMOS cross-coupled pair | XM3, XM4 | nfet_01v8 6/0.4, nf = 2 | 2.4 um2 each |
| PMOS cross-coupled pair | XM5, XM6 | pfet_01v8_lvt 2/0.35 | |
| Resets | XR1 to XR4 | pfet_01v8 1/0.15 | |
| Output | XOPP to XONN, XSA1 to XSB4, XDP, XDN | inverters, NOR latch, DEC driver | |

The followers sit at the shortest length of the native device, whose threshold (about -0.1 V with the body effect at tt) puts FX about 0.12 V below VX at tt and 0.16 V at ss_cold. At L = 0.9 um the same area puts FX 0.52 V below VX, which leaves the NMOS pair without overdrive at ss_cold (section 3.1). The sinks need only match each other, so their bias is a res_high_po from VDD into a diode of a quarter of their width. Their current follows VDD and the resistor corner, 179 uA at ss_cold and 282 uA at ff_hot.

The switch pedestal and the StrongARM's tail pull the hold nodes down by 0.38 to 0.73 V while the latch decides, alike on HX and HR, and the lowest held level is 0.83 V at ss_cold (section 2.3). The NMOS cross-coupled pair refers its offset to the input through the gain of the integration phase only, so it is four times the area of a minimum regenerating pair. The PMOS pair refers almost nothing to the input and is lvt, so that the outputs regenerate quickly near 0.8 V at ss_cold.

## 2. Measurements

The budget lines are those of the mon_fe notes (sections 2.1 and 2.2), which were written before this latch was simulated. The figures below come from the latch bench (benches/latch.sp) and from four scratch decks kept outside the project, each run through a copy of the sign-off configuration that points at the working copy of the cells (CONFIG below). latch_ac drives VX and VR through 2.5 kohm with TRACK high and reads the hold pole as the phase of HX/VX at 300 MHz, as the model bench does, and the capacitance at VX as the imaginary part of the admittance there. latch_load drives TRACK through 100 ohm with 60 ps edges and reads the charge that the latch draws from it, the kick at VX and VR and the mean supply current. latch_trip bisects the differential input through 2.5 kohm at VDD - 0.25 V, with a real TRACK edge through 100 ohm, to 0.01 mV. latch_split repeats that bisection in the same sample with the mismatch of one group switched off at a time (the kit's mult parameter of that group's devices set to 10^6, which scales only the mismatch), so that each difference is that group's share in that sample.

### 2.1 Resolution

latch.resolve_ns is measured with the committed strobe_gen driving TRACK, 10 fF of wire on TRACK and 15 fF on DEC, inputs at VDD - 0.25 V through 2.5 kohm. clock_ps is the time from the 50% fall of TRACK to CK reaching a fifth of VDD, where the tail starts to conduct. The figures are from `signoff sim signoff/rodapc.toml latch --corner CORNER`, runs build/latch/final_latch_CORNER.

| Corner | latch.resolve_ns | clock_ps |
|---|---|---|
| tt | 0.658 | 73.5 |
| ss_cold | 1.072 | 109.1 |
| ff_hot | 0.545 | 55.9 |

The limit is 1.6 ns at every corner, with an aim of 1.2 ns at ss_cold, and the clock must start at least 30 ps after TRACK crosses half of VDD. With the strobe_gen under redesign, whose TRACK falls half a bit later when a one follows, the same bench gave 0.656, 1.062 and 0.544 ns. At the crossings of specification section 2.5 (`signoff sim CONFIG latch --corner CROSSING`, a copy of benches/crossings.toml including CONFIG) the bench gave 0.593 ns (slow, cold, high supply), 0.740 ns (fast, hot, low supply), 1.237 ns (slow transistors, fast passives) and 0.539 ns (fast transistors, slow passives).

### 2.2 Hold pole and input capacitance

The figures below are from `signoff sim CONFIG latch_ac --corner CORNER --schematic`.

| Figure | tt | ss_cold | ff_hot | Budget |
|---|---|---|---|---|
| Hold pole | 49.6 ps | 53.8 ps | 46.6 ps | 50 ps at tt, 55 ps at ss_cold |
| Capacitance at VX | 8.7 fF | 8.3 fF | 9.9 fF | 5.5 fF |
| Gain VX to HX at 300 MHz | 0.83 | 0.84 | 0.80 | 0.84 |
| Sink current | 229 uA | 179 uA | 282 uA | about 200 uA |
| FX | 1.43 V | 1.21 V | 1.67 V | 1.1 to 1.7 V |
| Follower gm | 2.09 mS | 2.06 mS | 1.97 mS | |

At the crossings the hold pole was 48.4 ps (slow, cold, high supply), 51.3 ps (fast, hot, low supply), 43.4 ps (slow transistors, fast passives) and 58.0 ps (fast transistors, slow passives). The capacitance at VX misses its line by 3.2 to 4.4 fF (section 3.5).

### 2.3 TRACK load, kickback and supply

The figures below are from `signoff sim CONFIG latch_load --corner CORNER` with 2 mV at the inputs. The kick is the excursion of VX and VR from their source level over one hold and track cycle, with nothing but the 2.5 kohm on them, so mon_fe's own capacitance will make it smaller.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Charge from TRACK over VDD, falling and rising edge | 12.2 fF | 12.2 fF | 12.2 fF |
| Common kick at VX, lowest and highest | -72.2, +23.4 mV | -52.9, +16.2 mV | -89.2, +39.8 mV |
| Common kick at VR, lowest and highest | -73.0, +21.4 mV | -53.9, +13.9 mV | -89.8, +38.1 mV |
| Differential kick, lowest and highest | -1.33, +1.25 mV | -1.22, +1.28 mV | -1.48, +1.57 mV |
| Differential kick 2.4 ns after tracking resumes | below 0.1 uV | below 0.1 uV | below 0.1 uV |
| HX while tracking, lowest HX while deciding | 1.43, 0.89 V | 1.21, 0.83 V | 1.67, 0.94 V |
| Mean supply current, one hold in 5.5 ns | 561 uA | 445 uA | 700 uA |

The kick is the same on both sides to within the differential figure, which comes from the decision itself and has settled long before the next hold. The load on TRACK is 12.2 fF against the 8 fF of the interface, because each 6 um switch draws about 5.3 fF, mostly overlap and the channel charge of the top 0.4 V of the swing. The supply current exceeds the 500 uA that the mon_fe notes (section 2.5) give the followers and the StrongARM, because the sinks run at 229 uA for the hold pole (section 3.2).

### 2.4 Threshold sigma

The split below is from `signoff sim CONFIG latch_split --corner tt --samples 30 -j 2`, 30 samples at tt with the sign-off's seeds, in mV at VX. `signoff sim CONFIG latch_trip --corner tt --samples 30 -j 2 --schematic` gave the same total from the same draws, and printed the drawn threshold differences of the followers and of the input pair.

| Group | Devices | Sigma at VX | Budget at VX |
|---|---|---|---|
| Followers | XFX, XFR | 4.98 mV | 3.9 mV |
| Follower sinks | XKX, XKR | 0.16 mV | 0.30 mV |
| Track switches | XSX, XSR | 0.40 mV | 1.19 mV |
| Input pair | XM1, XM2 | 3.20 mV | 2.86 mV |
| NMOS cross-coupled pair | XM3, XM4 | 1.03 mV | |
| PMOS cross-coupled pair | XM5, XM6 | 0.70 mV | |
| Resets | XR1 to XR4 | 0.28 mV | |
| Cross-coupled pairs and resets, root sum | | 1.28 mV | 1.79 mV |
| Tail, hold capacitors, clock and output, all groups off | | 0.72 mV | |
| Total | | 5.97 mV | 5.3 mV |

The total misses its line by 0.67 mV. The followers and the pair carry it, and both for the same reason: this set of seeds draws them wide. Their drawn differences have a sigma of 4.53 mV (followers) and 2.88 mV (pair), against 3.82 mV and 2.40 mV from the kit's coefficients, and the trip point moves 1.10 mV at VX per mV of follower difference and 1.11 mV per mV of pair difference. Scaled to the coefficients, the followers and the pair would give 4.20 mV and 2.67 mV, and the total about 5.0 mV. The 1.11 is the inverse of the held gain from VX to the pair, which is larger than the follower's 0.83 because the switch pedestal falls as FX rises. The held pair sees 5.97 / 1.11 = 5.4 mV, against the 4.4 mV of the line. The cross-coupled pairs and resets refer 1.15 mV to the held pair against their 1.5 mV.

The spread row was run once with this latch, the front end under redesign (its working copy of this pass) and the committed strobe_gen: `signoff sim CONFIG thr --corner tt --samples 30 -j 2`, run build/latch/wsthr30, gave sigma/mean 0.0172 (sigma 2.08 uA, thresholds 117.4 to 124.2 uA) against the specification's 0.02667. That front end will still change, so the figure stands for this pair of cells only.

## 3. Design failures met

### 3.1 Followers too low for an NMOS pair

The first cut used the native followers at 10/0.9, as budgeted. Their outputs sat 0.52 V below VX (1.03 V at tt, 0.89 V at ss_cold), not the 0.1 to 0.3 V assumed, because the native device's threshold rises from about -0.1 V at L = 0.5 um to 0.19 V at L = 0.9 um. After the pedestal and the tail's kick the held inputs were near 0.7 V at ss_cold, and the latch bench found no decision there (run build/latch/l1_ss_cold). The followers are now 18/0.5, the same area, which puts FX at 1.21 V at ss_cold.

### 3.2 Hold node slower than counted

The first cut gave a hold pole of 83 ps at tt and 90 ps at ss_cold (`signoff sim CONFIG latch_ac`, runs build/latch/ac1_CORNER). The budget took the follower and switch together at about 1.25 kohm and left out the follower output node. The 10/0.9 follower gave 1/(gm + gmb) of 1.14 kohm at 172 uA, the switch about 0.63 kohm, and with neither the hold capacitor nor the input pair the node still took 30 ps, from the sink's overlap, the junctions and the switch channel at FX. The hold pole was then cut in three recorded steps at tt: the 18/0.5 follower (2.0 mS) with its source in the middle stripe gave 61.6 ps, a 6 um switch instead of 4 um gave 47.7 ps with a 4/1 input pair, and with the 8/0.5 pair, which the resolution needs (a 4/1 pair took 1.47 ns at ss_cold), 51.1 ps. The sinks were then raised from 205 uA to 229 uA, for 49.6 ps at tt and 53.8 ps at ss_cold. The runs are build/latch/ac1_CORNER, build/latch/x and build/latch/final_ac_CORNER.

### 3.3 NMOS cross-coupled pair

With the NMOS cross-coupled pair at 2/0.3 its share was 2.56 mV at VX (`signoff sim CONFIG latch_split --corner tt --samples 30 -j 2`, run build/latch/split2), against 1.79 mV for all the cross-coupled devices. At 4/0.6 the latch took 1.45 ns at ss_cold, because the outputs hang near 0.8 V at 1.62 V, where neither pair conducts well. The PMOS pair was made lvt (1.24 ns), the NMOS pair became 6/0.4 (1.16 ns), and the clock chain was skewed for its evaluating edge (from 157 ps to 109 ps at ss_cold), giving 1.11 ns. The NMOS pair's share is now 1.03 mV.

### 3.4 Output inverters late at ss_cold

The inverters on OP and ON, at 1/0.5, switched only when the falling output reached about 0.43 V at ss_cold, and the NOR latch drove the 15 fF of DEC through two PMOS in series. A DEC driver after the NOR latch, inverters at 2/0.42 and wider NOR pull-downs gave 1.06 ns against 1.11 ns at ss_cold. The sink current of section 3.2 then left 1.07 ns.

### 3.5 Capacitance at VX and load on TRACK

The capacitance at VX is 8.7 fF at tt against 5.5 fF. Most of it is the overlap and fringe of the follower's gate to its drain (about 6 fF at W = 18 um by the kit's coefficients), which no bootstrap reaches, plus the gate-source capacitance times one minus the follower's gain of 0.83. Three followers were measured: 10/0.9 gave 7.0 fF but no decision at ss_cold (section 3.1), 18/0.5 gives 8.7 fF, and 20/0.9 gave 13.3 fF. A smaller follower of the same matching does not exist at the kit's shortest and longest native lengths, so the line stays unmet, and the VX pole of mon_fe carries about 3 fF more than its budget. The load on TRACK is 12.2 fF against 8 fF, set by the 6 um switches that the hold pole needs. With 4 um switches the same decks gave 8.9 fF on TRACK and a hold pole of 60.1 ps at tt.

## 4. Open items

- The capacitance at VX (8.7 fF at tt, 9.9 fF at ff_hot) is above the 5.5 fF of the interface, and the load on TRACK (12.2 fF) above its 8 fF.
- The threshold sigma behind VX is 5.97 mV at VX with the sign-off's seeds, against 5.3 mV (about 5.0 mV at the kit's coefficients).
- The supply current is 561 uA at tt against 500 uA.
- The StrongARM's noise estimate in the noise bench still describes the lvt PMOS pair of the earlier latch.

## 5. Earlier latch

The sections below record the latch that came before, with its lvt PMOS StrongARM and resistor-loaded followers, and the design failures met with it.

### 5.1 Design

VX and VR are buffered by matched native source followers (XFX, XFR, nfet_03v3_nvt with res_high_po loads of about 5.5 kohm), then tracked onto 20 fF MIM hold capacitors through native switches (XSX, XSR). STB opens the switches through one inverter, and the StrongARM clock follows through three more inverters, so the latch evaluates held inputs. The StrongARM has a pfet_01v8_lvt input pair, because the follower outputs sit near 0.8 V, and its outputs set a NAND SR latch through two inverters. DEC is 1 when VX is above VR.

The latch bench gave the resolution times below (`signoff sim signoff/rodapc.toml latch --corner CORNER`), with the real strobe_gen driving STB from its strobe flop and, since this pass, the top level's 10 fF of wire on STB and 15 fF on DEC. With the latch alone on STB and 5 fF on DEC they were 0.614, 1.160 and 0.448 ns.

| Corner | latch.resolve_ns |
|---|---|
| tt | 0.661 |
| ss_cold | 1.241 |
| ff_hot | 0.484 |

### 5.2 Design failures met

#### 5.2.1 Kit transmission gates do not conduct at ss_cold

At ss_cold with VDD at 1.62 V and VX near 1.0 V, an nfet_01v8 switch has 0.62 V of drive against a threshold near 0.74 V, and the PMOS has 1.0 V against about 1.1 V. The track switches are therefore native nfet_03v3_nvt devices, which conduct with that drive and turn off with their gate at VSS.

#### 5.2.2 VX cannot carry the hold capacitor

VX may carry about 31 fF at ss_cold (2.27 kohm for 70 ps). The hold capacitor, the latch input and the common-gate drain already exceed that, so the followers isolate the hold capacitors and the StrongARM from VX and VR. VX then sees only the follower gate, about 3 fF of overlap plus a bootstrapped gate-source share.

#### 5.2.3 Hold node slower than counted

The hold node was counted at about 40 ps, but an AC check of mon_fe with the latch tracking (a current into the hold node, capacitance and conductance read at 100 MHz) gave 82 ps at tt and 90 ps at ss_cold, with about 35 fF against 2.5 kohm of follower output and switch resistance. The follower loads were halved to about 120 uA and the native switches widened from 2 um to 4 um. The same check now gives 52 ps at tt, 57 ps at ss_cold and 50 ps at ff_hot.

#### 5.2.4 StrongARM with an NMOS input pair

An NMOS input pair was not used, because the follower outputs near 0.6 to 0.9 V leave it below threshold at ss_cold. The first PMOS pair was pfet_01v8, whose threshold near 0.8 to 1.0 V left no overdrive either, so the pair is pfet_01v8_lvt.

### 5.3 Redesign attempts for the spread row

The first cut held native followers of 9 um2 (nfet_03v3_nvt, 8.2 mV um) and an lvt pair of 4 um2 (10.9 mV um). The mon_fe notes (section 4.3) give the split of the threshold sigma by device group. The followers, the input pair and the PMOS cross-coupled pair XM3 and XM4 carried most of it.

The attempts replaced the followers with nfet_01v8 devices (3.4 mV um), whose output lies lower than the native devices' (0.46 to 0.68 V against 0.88 V at tt). The lvt pair then runs at a larger overdrive, which lowers the gain of its integration phase and raises the weight of the cross-coupled pair's offset. The last variants put the followers in deep n-well with the body on the source, at about 36 uA so that they stay in moderate inversion.

The variants below were tried in order. Each spread figure is sigma/mean of thr.threshold_ua over 30 mismatch samples at tt, from `signoff sim CONFIG thr --corner tt --samples 30`, where CONFIG is a scratch configuration that points [library] at a copy of the cells with the change. The first cut gave 0.0384 (4.54 uA) with `signoff sim signoff/rodapc.toml thr --corner tt --samples 30`.

| Variant | Change against the first cut | latch.resolve_ns at ss_cold | Spread |
|---|---|---|---|
| 1 | nfet_01v8 followers 12/0.5 with the body at VSS, lvt pair 24/0.5, cross-coupled pairs 4/0.3 and 2/0.3, tail 12 um, hold capacitors 8 fF, bleed of mon_fe at nearly five times the area | no decision in time | not run |
| 2 | as 1, with the lvt pair 16/0.5, cross-coupled pairs 8/0.15 and 4/0.15, resets 2 um | 1.19 | 0.0426 (5.06 uA) |
| 3 | as 2, with a pfet_01v8 input pair 16/0.5 | no decision in time | not run |
| 4 | followers as 1, lvt pair 24/0.35, first-cut cross-coupled pairs, tail and resets | 1.26 | 0.0891 (10.6 uA) |
| 5 | followers 12/0.5 with the body on the source at 124 uA, lvt pair 12/0.7, cross-coupled pairs 4/0.3 and 2/0.3, with the first-cut tail and with a 2 um tail | no decision in time | not run |
| 6 | as 5, with followers 24/0.5 at 36 uA | no decision in time | not run |
| 7 | as 6, with the first-cut cross-coupled pairs | 1.23 | 0.0293 (3.47 uA) |
| 8 | as 7, with the PMOS cross-coupled pair 8/0.15 | 1.44 | 0.0250 (2.96 uA) |

In variants 2 and 4 the cross-coupled PMOS pair carried 3.2 uA and 9.3 uA of threshold sigma, because the low follower output (0.46 V at tt) left the lvt pair at a large overdrive. A first version of variant 7 modelled the followers' p-well junction with the kit's pw2dn diode, and every mismatch sample stopped with "timestep too small" at the start of the transient. A MIM capacitor of the junction's value (about 24 fF) stands in for it.

Variant 8 meets the spread row, but the mon bench (`signoff sim signoff/rodapc.toml mon --corner CORNER` with variant 8 in spice/) showed that it breaks the monitor's settling, so it was not kept and the cells are those of the first cut. Its followers at 36 uA, with the 24 fF of their p-wells, made the hold node slower, and the larger follower gate loads VX. At ss_cold its latch also decided about 1.4 mV below zero, which moved the run-of-seven threshold to 127 uA.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mon.density_pct | 1.04 | 0.15 | 0.60 |
| mon.follow_pct | 2.02 | 7.02 | 0.82 |
| mon.isolated_240_codes | 1.30 | 0.82 | 1.23 |
| Run of seven, 120 uA | 120.3 uA | 127.1 uA | 119.5 uA |

At the crossing with slow transistors and fast passives (`signoff sim benches/crossings.toml mon --corner slow_fast_passives`) the isolated one at 120 uA fell outside the bench's bracket of 6% below its reference, and the bench failed.

A design that meets the spread row must therefore keep the hold node and VX as fast as the first cut's. The next attempt keeps the native followers and the hold path and takes the shares from the latch core and the bleed, which do not touch the settling (the PMOS cross-coupled pair at 8/0.15 and the bleed at 656 um2 would take about 0.8 uA and 0.9 uA off their shares by the regression of the mon_fe notes, for a spread near 0.034), with a current-limited tail for the input pair as the step after.
