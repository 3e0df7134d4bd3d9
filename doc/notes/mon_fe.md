# mon_fe design notes

## 1. Design

mon_fe takes the monitor photocurrent into a PMOS common gate (XPC) that carries a bias of about 150 uA from XPB. The bias is cancelled at VX by a cascoded NMOS sink (XNB, XNBC) and the reference by a second one (XNR, XNRC) mirrored 1:1 from the IREF diode. The difference current flows in a 2 kohm res_high_po load (Xrl) to a common node VCM, and VR is taken from VCM through a replica load (Xrr), so VX - VR = R (I_mon - I_ref). All biases are mirrored from the 20 uA that ld_bias sinks out of IBM.

The main operating points at I_mon = I_ref = 120 uA, from the DC check, are listed below.

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| MON | 1.53 V | 1.34 V | 1.73 V |
| VCM, VR | 1.19 V | 0.87 V | 1.51 V |
| VX - VR, no mismatch | -2.7 mV | +6.0 mV | -14.5 mV |
| VX - VR with I_mon = 0 | -0.23 V | -0.22 V | -0.22 V |

## 2. Design failures met

### 2.1 VCM from a standard PMOS diode sat too low at ss_cold

VCM was first made by a pfet_01v8 diode, which gave 0.55 V at ss_cold in the DC check, because the kit's pfet_01v8 threshold is near 1.0 V at L = 1 um. The cascoded sinks then left saturation. The diode is now a pfet_01v8_lvt, which puts VCM at 0.87 V at ss_cold and 1.19 V at tt.

### 2.2 Clamp leakage offset the threshold

The first clamp device (XCL) passed 1.1 uA into VX at the threshold at tt, because its replica diode ran in strong inversion and the 0.3 V offset did not turn it off. A matched clamp (XCR) was added on VR so that the leakage is equal on both sides when VX equals VR, and the replica diode was widened to run near weak inversion.

### 2.3 The common-gate bias nodes settled for nanoseconds

In the mon bench at tt, a run of seven still read 7% low and the isolated one 14% below the run of seven. MON swings about 80 mV at each data edge, and the common gate's 60 fF of gate-source capacitance kicked VG, a node of about 6 kohm that then settled through the replica in about 0.4 ns. The bias source's overlap kicked IBM in the same way. VG now has 1.8 pF to VSS and IBM 1.8 pF to VDD, which brought the density figure from 13.9% to 7.6%.

## 3. Results

The mon bench drives the laser from a bench source through 100 ohm in place of ld_predrv and ld_core, and strobes through the real strobe_gen. Its figures are listed below. The ff_hot run used the first search bracket (gain 0.8 to 1.3), in which every threshold lay.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Isolated one, 120 uA | 148.3 uA | 168.6 uA | 151.6 uA |
| Run of seven, 120 uA | 137.9 uA | 159.3 uA | 138.4 uA |
| mon.density_pct | 7.48 | 5.83 | 9.54 |
| mon.follow_pct | 5.90 | 23.2 | 3.39 |
| mon.isolated_240_codes | 9.60 | 10.8 | 11.6 |
| mon.vx_zeros_v | 0.779 V | 0.522 V | 1.076 V |
| mon.vx_gap_v | 0.759 V | 0.496 V | 1.043 V |

The thr bench gave 122.5 uA at tt without mismatch, and over 30 mismatch samples 115.9 to 130.2 uA with a sigma of 4.21 uA, a sigma/mean of 0.0343.

## 4. Open items

- The spread over 30 mismatch samples is 0.0343 against the specification's 0.02667. The budget of the plan assumed 4 mV of latch offset and no follower offset. The lvt input pair of 4 um2 a device and the native followers both need more area.

- The hold comes about 0.2 ns after the clock edge of the following bit (0.27 ns at ss_cold). The bench's stand-in driver has no delay, so a following zero reaches VX before the hold. At ss_cold a one followed by a one reads 122 uA, while a run of seven followed by a zero reads 159 uA, so the hold instant and not the settling dominates there. The real driver's delay will move this.
- VCM still moves about 50 mV between zeros and ones with a time constant near 1 ns, and VX - VR follows it through the common gate's output resistance and the bias source, which sits close to triode.

- The MON pole is about 140 ps at tt (2.5 mS of common gate against about 0.35 pF), not the 90 ps of the budget, because the kit's PMOS needs far more width than MON can carry for a higher gm at 270 uA.
- The bias source XPB has only 0.25 to 0.3 V of drain headroom, so its output resistance is low and the cancellation carries a systematic error of a few uA that changes with corner (about -7 uA at ff_hot).
- VCM sits at 0.87 V at ss_cold, below the 1.0 V of the plan.
- In zeros VX falls about 0.43 V below VR at tt, not 0.3 V, because the clamp's onset is referred to VCM through Xrc and is soft.
