# mon_fe design notes

## 1. Design

The monitor photocurrent enters the source of an NMOS common gate (XNCG) at MON. A cascoded sink (XNB, XNR behind XNBC) pulls I0 + I_ref out of MON, where I0 is 300 uA mirrored from IBM and I_ref is a 1:1 copy of the IREF diode. The common gate therefore carries I0 + I_ref - I_mon, which is I0 at the threshold for every reference, so its transconductance does not fall at 240 uA. Its drain VX has a 2 kohm res_high_po load to VDD. VR has the same load and a cascoded copy of the I0 sink (XNB2, XNBR), so VX - VR = R (I_mon - I_ref). A clamp (XCL, with its copy XCR on VR) holds VX within about 0.3 V of VR during zeros and gaps.

The operating points at I_mon = I_ref = 120 uA, from the DC check, are listed below.

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| MON | 0.59 V | 0.54 V | 0.58 V |
| VR | 1.27 V | 1.06 V | 1.50 V |
| BC (sink drains) | 0.30 V | 0.25 V | not run |
| VX - VR | +17.6 mV | +23 mV | +17 mV |

## 2. Settling budget

The isolated one must settle within one bit from its own edge at the laser. The counted poles of the chain at tt are listed below.

| Pole | Counted | Note |
|---|---|---|
| MON | about 80 ps | 0.34 pF against 1/(gm + gmb) of 230 ohm, 3.9 mS at 285 uA |
| MON with the load | 154 ps (AC, -3 dB) | the common gate's ro of 4.3 kohm raises its input resistance to 320 ohm |
| VX | about 60 ps | 2 kohm against about 30 fF |
| Hold node | about 40 ps | follower output and native switch against 20 fF |

A transient of the chain (bench source through 100 ohm in place of the output stage, latch tracking) gave the error of an isolated one against a run of seven at a hold 0 ps after the laser's falling mid-swing, listed below.

| Corner | 120 uA | 240 uA |
|---|---|---|
| tt | 1.59% | 3.12 codes |
| ss_cold | 2.04% | 3.65 codes |
| ff_hot | 1.63% | 3.45 codes |

The first cut gave 8.8% and 9.0 codes in the same transient at tt.

## 3. Spread budget

The budget below is the sigma of the threshold in uA at 120 uA, counted from device areas, before any mismatch run.

| Source | Sigma |
|---|---|
| I0 sink against its copy at VR, 300 uA, 400 um2 each | 0.7 uA |
| IREF copy, 160 um2 each | 0.4 uA |
| Load against its copy, 43 um2 each | 0.4 uA |
| Followers and StrongARM pair, about 3 mV at VX | 1.5 uA |
| Root sum | 1.8 uA, 1.5% |

## 4. Design failures met

### 4.1 PMOS common gate too slow

The first cut used a PMOS common gate at about 270 uA. With the photodiode, its own capacitance and the bias source, MON was near 150 ps, and with VX at about 130 ps and the hold node at 100 ps an isolated one read 7.5% below a run of seven in the mon bench at tt. The kit's PMOS cannot reach a 100 ps MON pole at a current that MON can carry. The common gate is now NMOS with the bias taken out at MON, and the reference is added to that sink so that the common gate runs at I0 at the threshold.

### 4.2 Cascode gate left the sinks in triode

In the first NMOS version the cascode gate diode was 1 um by 4 um, which put VCN at 1.45 V at tt. The cascode ran in triode, MON saw the 0.2 pF of the sink drains, and the AC check gave a MON pole of 164 ps. A 1 um by 1 um diode then put the sinks at 0.17 V, in triode, and the common gate carried 208 uA instead of 300 uA. The diode is now 1 um by 2 um, with VCN at 1.17 V and the sinks at 0.30 V (tt, AC and DC check of the front end with the latch).

## 5. Results

The mon bench drives the two lasers through ld_bias, ld_predrv and ld_core at the operating points of 120 uA and 240 uA, and each monitor copy has its own strobe_gen. Its figures are listed below. The ff_hot corner has not been run with this design.

| Figure | tt | ss_cold |
|---|---|---|
| Isolated one, 120 uA | 115.06 uA | 115.56 uA |
| Run of seven, 120 uA | 111.09 uA | 110.77 uA |
| One followed by a one, 120 uA | 113.50 uA | 111.47 uA |
| mon.density_pct | 3.57 | 4.32 |
| mon.follow_pct | 2.17 | 0.63 |
| mon.isolated_240_codes | 4.18 | 5.50 |
| mon.vx_zeros_v | 0.927 V | 0.697 V |
| mon.vx_gap_v | 0.904 V | 0.670 V |
| VR - VX in zeros and in a gap | 0.345 V, 0.368 V | 0.362 V, 0.389 V |

The isolated one at the laser is shorter than a bit, because the laser's rising edge after a run of zeros comes 72 ps (tt) to 102 ps (ss_cold) later than its falling edge. This costs the isolated one about a tenth of its settling time. The thr bench has not been run with this design.

## 6. Open items

- A systematic offset of about +18 mV (9.5 uA, about 8% of 120 uA) remains at tt. The sinks sit at 0.30 V against a saturation voltage of 0.27 V, so the IREF copy carries 115 uA instead of 120 uA and the I0 sink and its copy at VR differ by 4.5 uA. A longer cascode diode (VCN near 1.3 V) and a cascode at VR scaled to its own current should remove most of it.
- The common gate's ro at L = 0.15 um slows MON. A longer common gate or a wider one at the same current is the next step.
- isolated_240 needs about ten times less settling error than the chain gives.
