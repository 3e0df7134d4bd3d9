# mon_fe design notes

## 1. Design

The monitor photocurrent enters the source of an NMOS common gate (XNCG) at MON. A cascoded sink (XNB and XNR behind XNBC) pulls I0 + I_ref out of MON, where I0 is 600 uA mirrored from IBM and I_ref is a 1:1 copy of the IREF diode. The common gate therefore carries I0 + I_ref - I_mon, which is I0 at the threshold for every reference. An lvt cascode (XNCC) sits between the common gate and VX, and a PMOS bleed (XPB) puts 340 uA into the node Y between them, so that the 2 kohm res_high_po load to VDD carries only 260 uA at the threshold. VR is a full replica of this stack without the reference copy (XNCCR, XPBR, XNCGR, XNBR and XNB2), so VX - VR = R (I_mon - I_ref) and every sink and bleed sees the drain voltage of its copy. A clamp (XCL, with its copy XCR on VR) starts to conduct when VX falls about 0.2 V below VR, and holds it about 0.4 V below VR during zeros and gaps.

The I0 diode and the IREF diode each sit behind a cascode of their own, so that they see the same drain voltage as the sinks they set. The sink cascode gate VCN puts the sinks about 0.15 V above their saturation voltage at every corner, and the gate replicas VG and VGC hold MON near 0.6 V and Y about 0.15 V above it.

The operating points at I_mon = I_ref = 120 uA, from the DC check, are listed below.

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| MON | 0.65 V | 0.57 V | 0.60 V |
| Y | 0.79 V | 0.66 V | 0.78 V |
| VR | 1.33 V | 1.12 V | 1.55 V |
| BC (sink drains) | 0.38 V | 0.32 V | 0.43 V |
| BC above the sinks' saturation voltage | 0.18 V | 0.15 V | 0.19 V |
| VX - VR at 120 uA | +1.5 mV | +2.0 mV | +1.3 mV |
| VX - VR at 240 uA | +1.9 mV | +2.7 mV | +1.9 mV |

The remaining offset of about 1 uA comes from the sink cascodes, which carry I0 + I_ref on the MON side and I0 on the VR side.

## 2. Settling budget

The isolated one must settle within one bit from its own edge at the laser. The poles below were measured by an AC check of mon_fe with the latch tracking. A test current was injected at each node in turn, and the node's capacitance and conductance were read at 100 MHz.

| Pole | tt | ss_cold | ff_hot |
|---|---|---|---|
| MON, capacitance | 0.54 pF | 0.57 pF | 0.56 pF |
| MON, conductance | 6.4 mS | 6.3 mS | 5.8 mS |
| MON | 85 ps | 94 ps | 96 ps |
| VX (about 33 fF) | 60 ps | 68 ps | 57 ps |
| Hold node in mon_latch | 52 ps | 57 ps | 50 ps |

The photodiode gives 0.30 pF of the MON capacitance, and the common gate, the sink cascode and the wiring of the stack the rest. A wider common gate adds more capacitance than transconductance at 600 uA, because the kit's 0.15 um device is near velocity saturation (gm/Id of about 10 per volt), so the MON pole stays near 95 ps at ss_cold and ff_hot. The earlier count of 80 ps for MON left out the common gate's own output resistance, and the count of 40 ps for the hold node left out the switch resistance.

## 3. Spread budget

The budget below is the sigma of the threshold in uA at 120 uA, counted from device areas.

| Source | Sigma |
|---|---|
| I0 sink against its copy at VR, 600 uA, 1600 um2 each | 1.1 uA |
| Bleed against its copy, 340 uA, 136 um2 each | 1.5 uA |
| IREF copy, 640 um2 each | 0.2 uA |
| Load against its copy, 43 um2 each | 0.6 uA |
| Followers and StrongARM pair, about 3 mV at VX | 1.6 uA |
| Root sum | 2.5 uA, 2.1% |

The thr bench with 30 mismatch samples at tt gave thresholds from 110.0 uA to 126.3 uA, a mean of 118.2 uA and a sigma of 4.54 uA, which is 3.84% of the mean against the specification's 2.67% (8% at three sigma). The measured sigma is nearly twice the count above, so at least one source is larger than its count. The bleed pair, the native followers and the StrongARM pair are the first suspects, and no run has yet split the spread by source. The design of the second pass was never run with mismatch, so it is not known whether this pass made the spread worse.

## 4. Design failures met

### 4.1 PMOS common gate too slow

The first cut used a PMOS common gate at about 270 uA. With the photodiode, its own capacitance and the bias source, MON was near 150 ps, and with VX at about 130 ps and the hold node at 100 ps an isolated one read 7.5% below a run of seven in the mon bench at tt. The kit's PMOS cannot reach a 100 ps MON pole at a current that MON can carry. The common gate is now NMOS with the bias taken out at MON, and the reference is added to that sink so that the common gate runs at I0 at the threshold.

### 4.2 Cascode gate left the sinks in triode

In the first NMOS version the cascode gate diode was 1 um by 4 um, which put VCN at 1.45 V at tt. The cascode ran in triode, MON saw the 0.2 pF of the sink drains, and the AC check gave a MON pole of 164 ps. A 1 um by 1 um diode then put the sinks at 0.17 V, in triode, and the common gate carried 208 uA instead of 300 uA.

### 4.3 Sinks at the edge of saturation

With the sinks at 0.30 V against a saturation voltage of 0.27 V, the IREF copy carried 115 uA instead of 120 uA, and the I0 sink and its copy at VR differed by 4.5 uA. A run of seven read 111 uA against 120 uA in the mon bench at tt. The sinks are now twice as wide for the same current, the I0 and IREF diodes sit behind cascodes, and VR is a full replica of the MON side, which leaves about 1 uA (section 1).

### 4.4 Common gate loaded by its own output resistance

At L = 0.15 um the common gate's output resistance of about 4.3 kohm against the 2 kohm load raised its input resistance to about 320 ohm, and the MON pole measured 154 ps against 80 ps counted. The lvt cascode above it brings the input resistance to within about 10% of 1/(gm + gmb). The current was raised from 300 uA to 600 uA for transconductance, and the bleed keeps the load current at 260 uA so that VX keeps its headroom at ss_cold.

### 4.5 Bench bracket fixed in gain

The faster mon bench first searched photodiode gains from 0.94 to 1.08 for every copy. At ff_hot the output stage gives a one level of 131 uA of photocurrent at unit gain, so the threshold of 120 uA lies near a gain of 0.92, and the bench failed with "copy a never crossed its threshold". A coarse run at unit gain now reads the one levels, and each bracket is set from 6% below to 8% above the copy's reference in photocurrent.

## 5. Results

The mon bench drives the two lasers through ld_bias, ld_predrv and ld_core at the operating points of 120 uA and 240 uA, and each monitor copy has its own strobe_gen. The pattern is 22 bits long, each group of copies leaves reset in the bit that it reads, and each threshold takes a coarse run and eight bisection steps, about 14 minutes of one thread a corner on a shared machine. Its figures are listed below. The ss_cold column was taken with the fixed bracket of section 4.5, which held its thresholds.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Isolated one, 120 uA | 118.94 uA | 120.45 uA | 119.07 uA |
| Run of seven, 120 uA | 119.26 uA | 120.45 uA | 119.46 uA |
| One followed by a one, 120 uA | 118.87 uA | 118.88 uA | 119.07 uA |
| mon.density_pct | 0.275 | 0.000 | 0.330 |
| mon.follow_pct | 0.330 | 1.311 | 0.330 |
| mon.isolated_240_codes | 0.478 | 0.322 | 0.684 |
| mon.vx_zeros_v | 0.933 V | 0.688 V | 1.202 V |
| mon.vx_gap_v | 0.916 V | 0.688 V | 1.173 V |
| VR - VX in zeros and in a gap | 0.395 V, 0.412 V | 0.429 V, 0.429 V | 0.353 V, 0.381 V |

The bench resolves each threshold to 0.03% of its reference, so a density of 0 at ss_cold means that both thresholds fell in the same final bracket. isolated_240 misses at ff_hot, where the hold comes about 60 ps before the laser's edge (strobe_gen notes, section 2) and the MON pole is slowest, and it is within 5% of its limit at tt.

## 6. Attempts on density and isolated_240

Three designs have been run in the mon bench against the density row and the project's isolated_240 row.

| Attempt | Change | density_pct (tt, ss_cold) | isolated_240_codes (tt, ss_cold) |
|---|---|---|---|
| 1 | PMOS common gate at about 270 uA, laser driven by a bench stand-in for the driver | 7.48, 5.83 (9.54 at ff_hot) | 9.60, 10.8 (11.6 at ff_hot) |
| 2 | NMOS common gate at 300 uA, bias and reference sunk at MON | 3.57, 4.32 | 4.18, 5.50 |
| 3 | Common gate at 600 uA behind an lvt cascode with a bleed, sinks with saturation margin, VR as a full replica, faster hold node | 0.28, 0.00 (0.33 at ff_hot) | 0.48, 0.32 (0.68 at ff_hot) |

## 7. Open items

- The spread row misses (section 3), and its sources must be split by mismatch runs with one group of devices at a time.
- The hold instant still moves by about 80 ps across the corners against the laser's edge (strobe_gen notes, section 2).
- isolated_240 misses at ff_hot (0.68 codes) and has little margin at tt. A hold that tracks the laser's edge and a faster MON pole (about 95 ps at ss_cold and ff_hot) are the two terms left.
- The clamp holds VX about 0.4 V below VR in zeros, not the 0.3 V of the plan, and the lvt cascode leaves saturation there at ss_cold. The run-of-seven and isolated thresholds are not affected in the bench, but a longer clamp device would restore the margin.
