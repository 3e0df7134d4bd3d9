# mon_latch design notes

## 1. Design

VX and VR are buffered by matched native source followers (XFX, XFR, nfet_03v3_nvt with res_high_po loads of about 5.5 kohm), then tracked onto 20 fF MIM hold capacitors through native switches (XSX, XSR). STB opens the switches through one inverter, and the StrongARM clock follows through three more inverters, so the latch evaluates held inputs. The StrongARM has a pfet_01v8_lvt input pair, because the follower outputs sit near 0.8 V, and its outputs set a NAND SR latch through two inverters. DEC is 1 when VX is above VR.

The latch bench gave the resolution times below (`signoff sim signoff/rodapc.toml latch --corner CORNER`), with the real strobe_gen driving STB from its strobe flop and, since this pass, the top level's 10 fF of wire on STB and 15 fF on DEC. With the latch alone on STB and 5 fF on DEC they were 0.614, 1.160 and 0.448 ns.

| Corner | latch.resolve_ns |
|---|---|
| tt | 0.661 |
| ss_cold | 1.241 |
| ff_hot | 0.484 |

## 2. Design failures met

### 2.1 Kit transmission gates do not conduct at ss_cold

At ss_cold with VDD at 1.62 V and VX near 1.0 V, an nfet_01v8 switch has 0.62 V of drive against a threshold near 0.74 V, and the PMOS has 1.0 V against about 1.1 V. The track switches are therefore native nfet_03v3_nvt devices, which conduct with that drive and turn off with their gate at VSS.

### 2.2 VX cannot carry the hold capacitor

VX may carry about 31 fF at ss_cold (2.27 kohm for 70 ps). The hold capacitor, the latch input and the common-gate drain already exceed that, so the followers isolate the hold capacitors and the StrongARM from VX and VR. VX then sees only the follower gate, about 3 fF of overlap plus a bootstrapped gate-source share.

### 2.3 Hold node slower than counted

The hold node was counted at about 40 ps, but an AC check of mon_fe with the latch tracking (a current into the hold node, capacitance and conductance read at 100 MHz) gave 82 ps at tt and 90 ps at ss_cold, with about 35 fF against 2.5 kohm of follower output and switch resistance. The follower loads were halved to about 120 uA and the native switches widened from 2 um to 4 um. The same check now gives 52 ps at tt, 57 ps at ss_cold and 50 ps at ff_hot.

### 2.4 StrongARM with an NMOS input pair

An NMOS input pair was not used, because the follower outputs near 0.6 to 0.9 V leave it below threshold at ss_cold. The first PMOS pair was pfet_01v8, whose threshold near 0.8 to 1.0 V left no overdrive either, so the pair is pfet_01v8_lvt.

## 3. Redesign attempts for the spread row

The first cut held native followers of 9 um2 (nfet_03v3_nvt, 8.2 mV um) and an lvt pair of 4 um2 (10.9 mV um). The mon_fe notes (section 3) give the split of the threshold sigma by device group. The followers, the input pair and the PMOS cross-coupled pair XM3 and XM4 carried most of it.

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
