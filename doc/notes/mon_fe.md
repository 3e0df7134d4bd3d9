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

## 3. Spread

### 3.1 Split of the first cut by device group

The threshold moves linearly with the threshold-voltage mismatch of each matched pair, so the spread splits into one share a pair. The kit draws only vth0 per device (the combined models' sw_mm_vth0 terms over sqrt(l w mult)), and ngspice reports each draw as the instance parameter delvto. Two measurements of the first cut, both at tt, are listed below.

- Regression. The thresholds of the 30 samples of `signoff sim signoff/rodapc.toml thr --corner tt --samples 30` (sigma 4.54 uA, mean 118.1 uA) were fitted against the drawn difference of each pair, read with an operating point of the same cells under the same seeds. A run that keeps the instance count draws the same values, which was checked on the followers. The fit leaves 2.0 uA unexplained, which holds the resistors, the capacitors and the fitting noise of 14 groups in 30 samples.
- Injection. A 5 mV source in series with one gate of a pair moved the threshold of a thr run without mismatch, with 9 bisection steps of 0.09 uA. The share is that sensitivity times the sigma of the pair's drawn difference.

The area scaling of the design review (D1), one group at a time over 30 samples, was not repeated, because each group costs a whole mismatch run while the regression gives every group from one.

| Group | Devices | Sigma of the pair difference | Regression, uA per mV | Injection, uA per mV | Share by regression |
|---|---|---|---|---|---|
| Followers | XFX, XFR | 4.58 mV | 0.51 | 0.54 | 2.3 uA |
| StrongARM input pair | XM1, XM2 | 8.00 mV | 0.42 | 0.73 | 3.3 uA |
| PMOS cross-coupled pair | XM3, XM4 | 13.1 mV | 0.12 | 0.23 | 1.5 uA |
| NMOS cross-coupled pair | XM5, XM6 | 27.4 mV | 0.06 | 0.05 | 1.6 uA |
| Bleed | XPB, XPBR | 0.71 mV | 2.6 | 2.4 | 1.8 uA |
| I0 sinks | XNB, XNB2 | 0.13 mV | 6.5 | above 6 | 0.8 uA |
| IREF copy | XNR, XNRD | 0.19 mV | 3.0 | 1.5 | 0.6 uA |
| Track switches | XSX, XSR | 9.3 mV | 0.02 | 0.05 | 0.2 uA |
| Sink cascodes, cascodes, common gates, clamps | | | 0.08 to 0.15 | 0.01 to 0.05 | 0.2 to 0.6 uA each |

The two methods agree for the followers and the bleed, where the device moves a current or a voltage directly. For the latch pairs the injected source gives about 1.8 times the regression's sensitivity, and the injected shares add up to more than the measured sigma, so the regression is taken as the split. The followers, the input pair and the cross-coupled pairs carry about 4.6 uA together, and the bleed 1.8 uA, against 3.15 uA allowed for everything (sigma/mean 0.02667 of 118 uA). Cutting the followers and the input pair to about 1.3 uA each, as the design review proposed, is therefore not enough alone, and the cross-coupled pairs and the bleed must come down too.

### 3.2 Redesign attempts

Eight variants of the followers and the latch were tried (mon_latch notes, section 3), all with each bleed device at 656 um2 (w=328 l=2, nearly five times its first area at the same current). The last one, variant 8, met the spread row, and the regression on it (30 samples at tt, with the draws of the PMOS cross-coupled pair scaled to its new area) gives the shares below.

| Group | Sigma of the pair difference | Regression, uA per mV | Share |
|---|---|---|---|
| Followers | 1.16 mV | 0.66 | 0.77 uA |
| StrongARM input pair | 5.92 mV | 0.31 | 1.85 uA |
| PMOS cross-coupled pair | 6.90 mV | 0.27 | 1.84 uA |
| NMOS cross-coupled pair | 29.0 mV | 0.04 | 1.14 uA |
| Bleed | 0.33 mV | 3.4 | 1.12 uA |
| Track switches | 9.77 mV | 0.04 | 0.36 uA |
| IREF copy, I0 sinks, cascodes, resets of OP and ON | | | 0.14 to 0.24 uA each |
| Left unexplained by the fit | | | 1.03 uA |

That run gave a sigma of 2.96 uA on a mean of 118.6 uA, so sigma/mean 0.0250 against the specification's 0.02667, but variant 8 broke isolated_240 at every corner and follow at ss_cold (mon_latch notes, section 3). The cells therefore stay those of the first cut, and the spread row stays open. On the committed cells, with the bench of this pass, `signoff sim signoff/rodapc.toml thr --corner tt --samples 30` gives sigma/mean 0.0513 (sigma 6.21 uA, thresholds 108.8 to 134.3 uA). That run and variant 8's drew the same values for every device, whose counts match, while the first cut's figure of 0.0384 came before ld_bias gained repeated instances, which shifted every later draw, and before STB and DEC carried the top level's loads.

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

### 4.6 Bench time

The mon bench takes nine transients of 20 ns a corner (a coarse run and eight bisection steps), and each transient costs 90 to 120 s of one thread, because the two output stages and five copies of mon_fe, mon_latch and strobe_gen switch at every clock edge. Two ways to cut that were tried, and neither is kept.

- A step ceiling of 200 ps instead of 50 ps gave 1254 time points against 1317, because the clock and data edges set the step.
- A search that also read the held difference at each latch input, as the latch clock falls, and used it to place the trials. The copies' latches are the same circuit, so their decisions bracket a common deciding difference, and each copy's held differences map it onto its gain. On stand-in blocks it closed every bracket in 5 to 7 transients. On the real cells the copies decided up to about 0.2 mV of held difference apart (the 240 uA copies about 0.5 mV below the 120 uA ones at ss_cold), so end checks placed from the common level seldom straddled a copy's own threshold, and the search still had open brackets after 9 transients at tt, ss_cold and ff_hot. A first form of it that took each threshold at the common level without end checks of its own finished in 5 transients at tt, but read the isolated one 0.07% and isolated_240 0.055 codes away from the bisection.

The bench therefore keeps its bisection. tests/test_mon_search.py runs it around stand-in blocks with known thresholds, in both orders of isolated one against run of seven, with a latch offset, with copies that decide 0.5 mV apart, and in broken cases (a decision of the wrong sign, a threshold outside the bracket, an output that ignores the photocurrent, no strobe), each of which must fail.

## 5. Results

The mon bench drives the two lasers through ld_bias, ld_predrv and ld_core at the operating points of 120 uA and 240 uA, and each monitor copy has its own strobe_gen. The pattern is 22 bits long, each group of copies leaves reset in the bit that it reads, and each threshold takes a coarse run and eight bisection steps. STB carries the top level's 10 fF of wire and DEC its 15 fF. The figures below are from `signoff sim signoff/rodapc.toml mon --corner CORNER` on the committed cells, each about 14.4 minutes of one thread on a loaded machine.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Isolated one, 120 uA | 120.58 uA | no figure | 119.26 uA |
| Run of seven, 120 uA | 120.77 uA | no figure | 119.92 uA |
| One followed by a one, 120 uA | 118.87 uA | no figure | 118.74 uA |
| mon.density_pct | 0.163 | no figure | 0.547 |
| mon.follow_pct | 1.576 | no figure | 0.985 |
| mon.isolated_240_codes | 0.478 | no figure | 0.684 |
| mon.vx_zeros_v | 0.934 V | | 1.202 V |
| mon.vx_gap_v | 0.916 V | | 1.173 V |

With the latch alone on STB the same cells gave follow 0.33% at tt and ff_hot. At ss_cold the bench failed with "copy a never crossed its threshold": the copies at the isolated one and the run of seven, at both references, read below their threshold at every step up to 8% above the reference. The deck of the previous pass, without the two loads and on the same cells, decided above for every copy at its first step (1% above the reference) at ss_cold, so the loads bring on the failure. The latch bench with the same loads still resolves in 1.24 ns at ss_cold, and the cause in the mon bench is not yet found.

At the fast, hot, low-supply crossing the first run of the bench (`signoff sim CONFIG d7 --corner fast_hot_low`, a copy of the mon deck that saves the drain-source and saturation voltages of XNCC in the 240 uA copy) gave a lowest VX in zeros of 0.852 V against VR at 1.210 V, and XNCC kept at least 82 mV above its saturation voltage at 240 uA and 231 mV at 120 uA.

## 6. Attempts on density and isolated_240

Three designs have been run in the mon bench against the density row and the project's isolated_240 row.

| Attempt | Change | density_pct (tt, ss_cold) | isolated_240_codes (tt, ss_cold) |
|---|---|---|---|
| 1 | PMOS common gate at about 270 uA, laser driven by a bench stand-in for the driver | 7.48, 5.83 (9.54 at ff_hot) | 9.60, 10.8 (11.6 at ff_hot) |
| 2 | NMOS common gate at 300 uA, bias and reference sunk at MON | 3.57, 4.32 | 4.18, 5.50 |
| 3 | Common gate at 600 uA behind an lvt cascode with a bleed, sinks with saturation margin, VR as a full replica, faster hold node | 0.28, 0.00 (0.33 at ff_hot) | 0.48, 0.32 (0.68 at ff_hot) |

## 7. Open items

- The spread row misses on the committed cells (section 3). Variant 8 of the mon_latch notes met it at 0.0250 but broke the monitor's settling.
- The hold instant still moves by about 80 ps across the corners against the laser's edge, and no hold path that tracks the driver has been built (strobe_gen notes, section 4).
- isolated_240 misses at ff_hot, and the figures of section 5 show what the top level's STB load did to follow.
- The clamp holds VX about 0.4 V below VR in zeros, not the 0.3 V of the plan, and the lvt cascode leaves saturation there at ss_cold. At the fast, hot, low-supply crossing it keeps saturation (section 5).
- The mon bench still takes nine transients a corner (section 4.6).
