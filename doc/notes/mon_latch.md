# mon_latch design notes

## 1. Design

VX and VR are buffered by matched native source followers (XFX, XFR, nfet_03v3_nvt with res_high_po loads of about 5.5 kohm), then tracked onto 20 fF MIM hold capacitors through native switches (XSX, XSR). STB opens the switches through one inverter, and the StrongARM clock follows through three more inverters, so the latch evaluates held inputs. The StrongARM has a pfet_01v8_lvt input pair, because the follower outputs sit near 0.8 V, and its outputs set a NAND SR latch through two inverters. DEC is 1 when VX is above VR.

The latch bench gave the resolution times below, with the real strobe_gen driving STB from its strobe flop.

| Corner | latch.resolve_ns |
|---|---|
| tt | 0.614 |
| ss_cold | 1.160 |
| ff_hot | 0.448 |

## 2. Design failures met

### 2.1 Kit transmission gates do not conduct at ss_cold

At ss_cold with VDD at 1.62 V and VX near 1.0 V, an nfet_01v8 switch has 0.62 V of drive against a threshold near 0.74 V, and the PMOS has 1.0 V against about 1.1 V. The track switches are therefore native nfet_03v3_nvt devices, which conduct with that drive and turn off with their gate at VSS.

### 2.2 VX cannot carry the hold capacitor

VX may carry about 31 fF at ss_cold (2.27 kohm for 70 ps). The hold capacitor, the latch input and the common-gate drain already exceed that, so the followers isolate the hold capacitors and the StrongARM from VX and VR. VX then sees only the follower gate, about 3 fF of overlap plus a bootstrapped gate-source share.

### 2.3 Hold node slower than counted

The hold node was counted at about 40 ps, but an AC check of mon_fe with the latch tracking (a current into the hold node, capacitance and conductance read at 100 MHz) gave 82 ps at tt and 90 ps at ss_cold, with about 35 fF against 2.5 kohm of follower output and switch resistance. The follower loads were halved to about 120 uA and the native switches widened from 2 um to 4 um. The same check now gives 52 ps at tt, 57 ps at ss_cold and 50 ps at ff_hot.

### 2.4 StrongARM with an NMOS input pair

An NMOS input pair was not used, because the follower outputs near 0.6 to 0.9 V leave it below threshold at ss_cold. The first PMOS pair was pfet_01v8, whose threshold near 0.8 to 1.0 V left no overdrive either, so the pair is pfet_01v8_lvt.
