# mon_fe design notes

## 1. Boosted common gate

The monitor photocurrent enters MON, the source of a native common gate (nfet_03v3_nvt). A one-transistor booster (an nfet_01v8 common source whose gate is MON and whose drain drives the common gate's gate VG) holds MON still, so the input resistance is 1/((gm + gmb)(1 + A)) with A the booster's gain. A cascoded sink pulls I0 + I_ref out of MON, where I0 is 150 uA mirrored from IBM and I_ref is a 1:1 copy of the IREF diode. The common gate therefore carries I0 + I_ref - I_mon, which is I0 at the threshold for every reference, into a 3.0 kohm res_high_po load from VDD at VX. VR is a load of the same kind carrying a cascoded copy of I0, so VX - VR = R (I_mon - I_ref). No bleed is used, and no current other than I0 and I_ref reaches the matched loads.

The booster's load is a native device whose gate sits at a replica level VB, so that the booster's current (about 200 uA) is set by the replica and its gain by the ratio of the two transconductances, about 3. A clamp on VX (with its copy on VR) keeps VX near VR through zeros and gaps, and a PMOS from MON to VSS with its gate on VG holds MON when the photocurrent exceeds I0 + I_ref and the common gate turns off.

The sizes in the tables of section 2 are the budget's. The netlist (spice/mon_fe.sp) gives the sizes built, and section 3 gives the measured figures against the budget.

## 2. Budgets

The budgets below were written before the new front end was simulated. Device figures (transconductance, gate capacitance, gate-source voltage) come from operating points of single devices of the kit at each corner, and matching figures from the coefficients of the kit's combined models: threshold mismatch A_VT over sqrt(W L) for each device (nfet_01v8 3.4 mV um, nfet_01v8_lvt 5.5, nfet_03v3_nvt 6.0 scaled by 1.37 to 8.2, pfet_01v8 5.9, pfet_01v8_lvt 10.9), 2.06% um for the body of res_high_po over sqrt(W L) with 6.3% over sqrt(W) on its head, and 0.47% um for cap_mim_m3_1. Each sigma below is that of the difference of a matched pair.

### 2.1 Threshold sigma at 120 uA

The target is a threshold sigma of at most 2.4 uA at a 120 uA reference (sigma/mean 0.020, a quarter inside the specification's 0.02667). A current error adds to the threshold directly. A voltage error at VX or VR counts as that voltage over the load, so 1 uA is 3.0 mV at VX. Behind VX the budget is given in mV and converted.

| Group | Devices | Coefficient | Size (um) | Pair sigma | Weight | Share |
|---|---|---|---|---|---|---|
| VX and VR loads | res_high_po | 2.06% um body, 6.3% um^0.5 head | 2.85 by 25 | 0.39% | I0 = 150 uA | 0.58 uA |
| I0 sinks, MON side and VR side | nfet_01v8 | 3.4 mV um | 80/4 | 0.27 mV | gm/Id about 7, so 0.19% of 150 uA | 0.28 uA |
| IREF diode and its copy | nfet_01v8 | 3.4 mV um | 48/6 | 0.28 mV | gm/Id about 5.2, so 0.15% of 120 uA | 0.18 uA |
| Sink cascodes, common gate, booster, VB replica | nfet_01v8, nfet_03v3_nvt | | | | carry no current to VX or VR; they move MON by a few mV | below 0.05 uA |
| Clamps on VX and VR | nfet_01v8 | | | | off at the threshold, leakage matched by the copy on VR | below 0.05 uA |
| Followers | nfet_03v3_nvt | 8.2 mV um | 16 um2 | 2.9 mV | 1/3.0 kohm | 0.97 uA |
| Follower sinks | nfet_01v8, long L | 3.4 mV um | 20/4 | 0.54 mV, 0.27% of the follower current | over the follower's gm, about 0.25 mV | 0.08 uA |
| Track switches | nfet_03v3_nvt | 8.2 mV um | 4/0.5 | 8.2 mV on about 5 fF of channel | half the charge onto 20 fF, about 1.0 mV | 0.33 uA |
| Hold capacitors | cap_mim_m3_1 | 0.47% um | 3.2 by 3.2 | 0.21% | times a common step of about 10 mV | below 0.01 uA |
| StrongARM input pair | nfet_01v8_lvt or nfet_01v8 | 5.5 or 3.4 mV um | 10 um2 or 4 um2 | at most 2.5 mV | 1/3.0 kohm | 0.83 uA |
| Cross-coupled pairs, referred to the input | | | | at most 1.5 mV | 1/3.0 kohm | 0.50 uA |
| Front end, root sum | | | | | | 0.67 uA |
| Behind VX, root sum | | | | 4.3 mV | | 1.43 uA |
| Whole path | | | | | | 1.58 uA |

The whole path comes to 1.58 uA, or sigma/mean 0.0131, against the target of 2.4 uA. The loads carry the largest current share. A wider resistor would match better but adds its own capacitance at VX (16 fF at 5.73 um against 4.1 fF at 2.85 um, half of the distributed capacitance counted at each end), and the VX pole of section 2.2 has no room for it. Behind VX the followers and the StrongARM pair are the largest items, and their sizes are fixed by the capacitance that VX and the hold node can carry. The row is untrimmed, so no trim, calibration or stored code serves it.

### 2.2 Settling

The isolated one at 240 uA must read within half a code (0.96 uA of a 216 uA step, 0.44%) of a run of seven. The chain has four poles: the laser current, MON, VX and the hold node. The capacitances and resistances counted are listed below.

| Pole | What is counted | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Laser current | from the model bench's earlier runs | 43 ps | 43 ps | 44 ps |
| MON, without the booster | 0.34 pF (photodiode 0.30 pF, common-gate source 4 fF, booster gate with its Miller share 12 fF, sink cascode drain 10 fF, MON clamp 2 fF, wiring 10 fF) against gm + gmb of the common gate, 1.55, 1.68 and 1.48 mS | 220 ps | 205 ps | 230 ps |
| VG, the booster output | 21 fF (common-gate gate 7 fF, booster drain 8 fF, load source 4 fF, wiring 2 fF) against about 0.8 mS | 26 ps | 28 ps | 24 ps |
| Booster gain A | booster gm 2.5 mS against 0.8 mS at VG | 3.1 | 3.3 | 2.8 |
| MON, boosted | envelope of the closed loop's complex pair; input resistance 160 ohm at low frequency | 47 ps | 49 ps | 43 ps |
| VX | 20 fF (load end 4.1 fF, common-gate drain 5 fF, clamp 3 fF, follower gate with its bootstrap 5 fF, wiring 3 fF) against the load, 3.0, 3.33 and 2.63 kohm | 60 ps | 70 ps | 50 ps |
| Hold node | 31 fF (hold capacitor 20 fF, latch input 8 fF, switch 3 fF) against the follower's 1/gm and the switch, about 1.4 kohm | 44 ps | 50 ps | 40 ps |

A linear chain of these poles, driven by the isolated one and by the run of seven of the mon bench and held at the same instant, gives a difference of 0.011% at tt and 0.038% at ss_cold of the step for a hold 50 ps before the laser's falling 50% crossing, and 0.075% at ss_cold for a hold 100 ps before it (a single pole stands for the boosted MON). The budget allows 0.22%, half of the row, so that the other half covers what the linear chain leaves out: VX leaving its clamp after the zeros before the isolated one, and the booster's overshoot.

### 2.3 Hold instant

The hold is timed from the data edge of a following zero. Both readings of the density and isolated_240 rows end in a zero, so they see the falling edge alike, and the window is set by two rows. A hold earlier than about 100 ps before the laser's falling 50% crossing leaves the isolated one too little time (section 2.2). A hold later than about 30 ps after it lets the falling edge pull the run of seven down by 2% or more, against a one followed by a one, which holds a bit later (LATE) at its settled level, and the follow row allows 4%. The laser's falling 50% crossing comes 80 to 83 ps after the 50% crossing of TXD at every corner (strobe_gen notes, section 2), so the track switches must open between 20 ps before and 110 ps after TXD_N crosses 50% on its way up. The target is 40 ps at tt, with gates whose spread over the corners stays within 50 ps.

### 2.4 Headroom

The levels below are at the threshold, from the device figures of the budget. R is the load at the corner, 3.0 kohm at tt, 3.33 kohm at ss_cold (high corner, cold) and 2.63 kohm at ff_hot (low corner, hot).

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VX and VR, VDD - R I0 | 1.35 V | 1.12 V | 1.59 V |
| MON, the booster's gate-source voltage at 200 uA | 0.76 V | 0.82 V | 0.69 V |
| VG, MON plus the native's gate-source voltage | 0.81 V | 0.94 V | 0.69 V |
| Common gate, VX - MON | 0.59 V | 0.30 V | 0.90 V |
| Sink stack under MON, saturation voltages of the sink and its cascode | 0.41 V | 0.38 V | 0.46 V |

In zeros at 240 uA the common gate carries up to 366 uA, and VX would fall 0.73 V at ss_cold. The clamp must therefore hold VX within about 0.15 V of VR at ss_cold, so that the common gate keeps some drain-source voltage and MON keeps the sink stack in saturation.

### 2.5 Power

The monitor path draws about 1.3 mA from VDD at tt with a 120 uA reference, 2.3 mW, against about 1 mA before.

| Stage | Current |
|---|---|
| Common gate and the I0 copy at VR, 2 x 150 uA | 300 uA |
| Reference, IREF diode and copy, 2 x I_ref | 240 uA |
| Booster and its replica | 250 uA |
| Bias diodes and clamp biases | 100 uA |
| Followers, 2 x 150 uA | 300 uA |
| StrongARM and clock buffers, average | 100 uA |

### 2.6 Stability

The booster closes a loop through MON and VG. With the poles of section 2.2 its loop gain A / ((1 + s tau_MON) (1 + s tau_VG)) crosses unity near 2 GHz with a phase margin near 90 degrees at every corner. The budget requires 60 degrees, so that parasitic poles left out here may take up to 30 degrees. The PMOS that holds MON when the common gate turns off closes a second loop through the booster above about 250 uA of photocurrent, and the stability rows include 300 uA so that it is shown.

## 3. Measurements

Section 3 is written from the runs of the new front end.

## 4. Earlier topology

The sections below record the front end that came before the boosted common gate, and the design failures met with it.

### 4.1 Design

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

### 4.2 Settling budget

The isolated one must settle within one bit from its own edge at the laser. The poles below were measured by an AC check of mon_fe with the latch tracking. A test current was injected at each node in turn, and the node's capacitance and conductance were read at 100 MHz.

| Pole | tt | ss_cold | ff_hot |
|---|---|---|---|
| MON, capacitance | 0.54 pF | 0.57 pF | 0.56 pF |
| MON, conductance | 6.4 mS | 6.3 mS | 5.8 mS |
| MON | 85 ps | 94 ps | 96 ps |
| VX (about 33 fF) | 60 ps | 68 ps | 57 ps |
| Hold node in mon_latch | 52 ps | 57 ps | 50 ps |

The photodiode gives 0.30 pF of the MON capacitance, and the common gate, the sink cascode and the wiring of the stack the rest. A wider common gate adds more capacitance than transconductance at 600 uA, because the kit's 0.15 um device is near velocity saturation (gm/Id of about 10 per volt), so the MON pole stays near 95 ps at ss_cold and ff_hot. The earlier count of 80 ps for MON left out the common gate's own output resistance, and the count of 40 ps for the hold node left out the switch resistance.

### 4.3 Spread

#### 4.3.1 Split of the first cut by device group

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

#### 4.3.2 Redesign attempts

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

### 4.4 Design failures met

#### 4.4.1 PMOS common gate too slow

The first cut used a PMOS common gate at about 270 uA. With the photodiode, its own capacitance and the bias source, MON was near 150 ps, and with VX at about 130 ps and the hold node at 100 ps an isolated one read 7.5% below a run of seven in the mon bench at tt. The kit's PMOS cannot reach a 100 ps MON pole at a current that MON can carry. The common gate is now NMOS with the bias taken out at MON, and the reference is added to that sink so that the common gate runs at I0 at the threshold.

#### 4.4.2 Cascode gate left the sinks in triode

In the first NMOS version the cascode gate diode was 1 um by 4 um, which put VCN at 1.45 V at tt. The cascode ran in triode, MON saw the 0.2 pF of the sink drains, and the AC check gave a MON pole of 164 ps. A 1 um by 1 um diode then put the sinks at 0.17 V, in triode, and the common gate carried 208 uA instead of 300 uA.

#### 4.4.3 Sinks at the edge of saturation

With the sinks at 0.30 V against a saturation voltage of 0.27 V, the IREF copy carried 115 uA instead of 120 uA, and the I0 sink and its copy at VR differed by 4.5 uA. A run of seven read 111 uA against 120 uA in the mon bench at tt. The sinks are now twice as wide for the same current, the I0 and IREF diodes sit behind cascodes, and VR is a full replica of the MON side, which leaves about 1 uA (section 1).

#### 4.4.4 Common gate loaded by its own output resistance

At L = 0.15 um the common gate's output resistance of about 4.3 kohm against the 2 kohm load raised its input resistance to about 320 ohm, and the MON pole measured 154 ps against 80 ps counted. The lvt cascode above it brings the input resistance to within about 10% of 1/(gm + gmb). The current was raised from 300 uA to 600 uA for transconductance, and the bleed keeps the load current at 260 uA so that VX keeps its headroom at ss_cold.

#### 4.4.5 Bench bracket fixed in gain

The faster mon bench first searched photodiode gains from 0.94 to 1.08 for every copy. At ff_hot the output stage gives a one level of 131 uA of photocurrent at unit gain, so the threshold of 120 uA lies near a gain of 0.92, and the bench failed with "copy a never crossed its threshold". A coarse run at unit gain now reads the one levels, and each bracket is set from 6% below to 8% above the copy's reference in photocurrent.

#### 4.4.6 Bench time

The mon bench takes nine transients of 20 ns a corner (a coarse run and eight bisection steps), and each transient costs 90 to 120 s of one thread, because the two output stages and five copies of mon_fe, mon_latch and strobe_gen switch at every clock edge. Two ways to cut that were tried, and neither is kept.

- A step ceiling of 200 ps instead of 50 ps gave 1254 time points against 1317, because the clock and data edges set the step.
- A search that also read the held difference at each latch input, as the latch clock falls, and used it to place the trials. The copies' latches are the same circuit, so their decisions bracket a common deciding difference, and each copy's held differences map it onto its gain. On stand-in blocks it closed every bracket in 5 to 7 transients. On the real cells the copies decided up to about 0.2 mV of held difference apart (the 240 uA copies about 0.5 mV below the 120 uA ones at ss_cold), so end checks placed from the common level seldom straddled a copy's own threshold, and the search still had open brackets after 9 transients at tt, ss_cold and ff_hot. A first form of it that took each threshold at the common level without end checks of its own finished in 5 transients at tt, but read the isolated one 0.07% and isolated_240 0.055 codes away from the bisection.

The bench therefore keeps its bisection. tests/test_mon_search.py runs it around stand-in blocks with known thresholds, in both orders of isolated one against run of seven, with a latch offset, with copies that decide 0.5 mV apart, and in broken cases (a decision of the wrong sign, a threshold outside the bracket, an output that ignores the photocurrent, no strobe), each of which must fail.

### 4.5 Results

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

### 4.6 Attempts on density and isolated_240

Three designs have been run in the mon bench against the density row and the project's isolated_240 row.

| Attempt | Change | density_pct (tt, ss_cold) | isolated_240_codes (tt, ss_cold) |
|---|---|---|---|
| 1 | PMOS common gate at about 270 uA, laser driven by a bench stand-in for the driver | 7.48, 5.83 (9.54 at ff_hot) | 9.60, 10.8 (11.6 at ff_hot) |
| 2 | NMOS common gate at 300 uA, bias and reference sunk at MON | 3.57, 4.32 | 4.18, 5.50 |
| 3 | Common gate at 600 uA behind an lvt cascode with a bleed, sinks with saturation margin, VR as a full replica, faster hold node | 0.28, 0.00 (0.33 at ff_hot) | 0.48, 0.32 (0.68 at ff_hot) |

### 4.7 Open items

- The spread row misses on the committed cells (section 3). Variant 8 of the mon_latch notes met it at 0.0250 but broke the monitor's settling.
- The hold instant still moves by about 80 ps across the corners against the laser's edge, and no hold path that tracks the driver has been built (strobe_gen notes, section 4).
- isolated_240 misses at ff_hot, and the figures of section 5 show what the top level's STB load did to follow.
- The clamp holds VX about 0.4 V below VR in zeros, not the 0.3 V of the plan, and the lvt cascode leaves saturation there at ss_cold. At the fast, hot, low-supply crossing it keeps saturation (section 5).
- The mon bench still takes nine transients a corner (section 4.6).
