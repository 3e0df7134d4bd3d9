# mon_fe design notes

## 1. Boosted common gate

The monitor photocurrent enters MON, the source of a native common gate (XCG, nfet_03v3_nvt 40/0.5). A booster of four lvt devices (XB1 to XB4, 5/0.15 each) takes MON at its gate and drives the common gate's gate VG, so the input resistance at MON is 1/((gm + gmb)(1 + T)) with T the booster loop gain. Its load is four native devices (XL1 to XL4, 1.2/0.5) from VDD with their gate at VB. VB comes from a replica stack, one load device on one booster device fed 50 uA, so the booster current follows the replica and not VDD. A native cascode (XCC, 12/0.5) sits between the common gate and VX, and its gate VGC is one nfet_01v8 diode above VSS, which puts the common gate about 0.2 V above saturation at ss_cold and 0.45 V at ff_hot.

A cascoded sink pulls I0 + I_ref out of MON. I0 (XNB, 80/4) is five fingers of the I0 diode, which carries 20 uA from IBM, and I_ref is a 1:1 copy (XNR, 48/6) of the IREF diode (XNRD). The common gate therefore carries I0 + I_ref - I_mon, which is I0 at the threshold for every reference, into a 2.5 kohm res_high_po load (2.85 by 20.7 um) from VDD at VX. VR is the same load with a cascoded copy of I0 (XNB2), so VX - VR = R (I_mon - I_ref). No bleed is used, and only I0 and I_ref reach the matched loads. Each sink and each diode has a cascode of its own, at the same density as its copy, so the IREF diode and its copy, and the two I0 devices, see equal drain voltages at every reference.

A native clamp (XCL, 20/0.5) holds VX about 0.22 V below VR in zeros and gaps at ss_cold, and its copy XCR on VR matches its leakage at the threshold. Its gate VCL comes from a replica of VR. A native's threshold lies below 0 V at tt and ff_hot, so a diode-connected copy cannot hold the clamp's leakage level in saturation. The replica therefore uses ten copies of the clamp (XM0 to XM9) with 0.3 uA each, their drain at VCL, their gate 0.63 V lower across Xrb, and their source at VRT, 0.6 V below a resistor replica of VR. VCL then sits at VR plus the clamp's gate-source voltage at 0.3 uA at every corner. A pfet_01v8_lvt (XH, 10/0.35) from MON to VSS with its gate on VG holds MON when the photocurrent exceeds I0 + I_ref and the common gate turns off.

The cell holds three 0 V sources, one at each loop break used by the stability testbench (section 3.4): Vbst between MON and the booster gates, Vhold between VG and the gate of XH, and Vshift in the clamp replica. Each is a wire in layout. The ports are those of the agreed interface, listed below.

| Port | Function |
|---|---|
| MON | photodiode anode, common-gate source |
| IREF | reference current in, diode node |
| IBM | PMOS bias diode, 20 uA sunk by ld_bias |
| VX, VR | signal and reference outputs, about 2.5 kohm each |
| VDD, VSS | supplies |

The nodes that the testbenches print after their operating point are MON, VX, VR, IREF, IBM and the internal nodes VG, Y (between the common gate and its cascode), VB, VGC, VCN (sink cascode gate), NB (I0 diode), VCL, GS, VRT and BC0 (I0 sink drain). The sizes of section 2 were the budget's, and the netlist gives the sizes built.

## 2. Budgets

The budgets below were written before the new front end was simulated, and then corrected for the four faults of the review of this topology (design review, section 5). Device figures (transconductance, gate capacitance, gate-source voltage) come from operating points of single devices of the kit at each corner, and matching figures from the coefficients of the kit's combined models: threshold mismatch A_VT over sqrt(W L) for each device (nfet_01v8 3.4 mV um, nfet_01v8_lvt 5.5, nfet_03v3_nvt 6.0 scaled by 1.37 to 8.2, pfet_01v8 5.9, pfet_01v8_lvt 10.9), 2.06% um for the body of res_high_po over sqrt(W L) with 6.3% over sqrt(W) on its head, and 0.47% um for cap_mim_m3_1. Each sigma below is that of the difference of a matched pair.

### 2.1 Threshold sigma at 120 uA

The target is a threshold sigma of at most 2.4 uA at a 120 uA reference (sigma/mean 0.020, a quarter inside the specification's 0.02667). A current error adds to the threshold directly. A voltage error at VX or VR counts as that voltage over the load, so 1 uA is 2.5 mV at VX. Behind the followers, whose gain is about 0.84, a voltage error counts 1/0.84 times at VX. The shares are listed below.

| Group | Devices | Coefficient | Size (um) | Pair sigma | Weight | Share |
|---|---|---|---|---|---|---|
| VX and VR loads | res_high_po | 2.06% um body, 6.3% um^0.5 head | 2.85 by 20.7 | 0.44% | I0 = 100 uA | 0.44 uA |
| I0 sinks, MON side and VR side | nfet_01v8 | 3.4 mV um | 80/4 | 0.27 mV | gm/Id about 8, so 0.21% of 100 uA | 0.21 uA |
| IREF diode and its copy | nfet_01v8 | 3.4 mV um | 48/6 | 0.28 mV | gm/Id about 5.2, so 0.15% of 120 uA | 0.18 uA |
| Sink cascodes, common gate, its cascode, booster, VB replica | nfet_01v8, nfet_03v3_nvt, nfet_01v8_lvt | | | | carry no current to VX or VR; they move MON by a few mV | below 0.05 uA |
| Clamps on VX and VR | nfet_03v3_nvt | | | | below 0.5 uA of leakage at the threshold, matched by the copy on VR | below 0.1 uA |
| Followers | nfet_03v3_nvt | 8.2 mV um | 10/0.9 | 3.9 mV | 1/2.5 kohm | 1.55 uA |
| Follower sinks | nfet_01v8, long L | 3.4 mV um | 20/4 | 0.54 mV, 0.27% of the follower current | over the follower's gm, about 0.25 mV | 0.10 uA |
| Track switches | nfet_03v3_nvt | 8.2 mV um | 4/0.5 | 8.2 mV on about 5 fF of channel | half the charge onto 20 fF, about 1.0 mV | 0.48 uA |
| Hold capacitors | cap_mim_m3_1 | 0.47% um | 3.2 by 3.2 | 0.21% | times a common step of about 10 mV | below 0.01 uA |
| StrongARM input pair | nfet_01v8 | 3.4 mV um | 4 um2 | 2.4 mV | 1/(0.84 x 2.5 kohm) | 1.14 uA |
| Cross-coupled pairs, referred to the input | | | | at most 1.5 mV | 1/(0.84 x 2.5 kohm) | 0.71 uA |
| Front end, root sum | | | | | | 0.52 uA |
| Behind VX, root sum | | | | 5.3 mV | | 2.11 uA |
| Whole path | | | | | | 2.17 uA |

The whole path comes to 2.17 uA, or sigma/mean 0.0181, against the target of 2.4 uA. The followers and the StrongARM pair are the largest items, and their sizes are set by the capacitance that VX and the hold node can carry: a native follower of 18/0.9 would take its share to 1.1 uA but put about 11 fF on VX, and an lvt pair of 10 um2 would put about 31 fF on the hold node. The loads carry the largest current share, and a wider resistor would match better but adds its own capacitance at VX (about 13 fF at 5.73 um against 3.4 fF at 2.85 um, half of the distributed capacitance counted at each end). The row is untrimmed, so no trim, calibration or stored code serves it.

### 2.2 Settling

The isolated one at 240 uA must read within half a code (0.96 uA of a 216 uA step, 0.44%) of a run of seven. The chain has four poles, the laser current, MON, VX and the hold node, and the fast node between the common gate and its cascode. The capacitances and resistances counted are listed below.

| Pole | What is counted | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Laser current | from the model bench's earlier runs | 43 ps | 43 ps | 44 ps |
| MON, without the booster | 0.34 pF (photodiode 0.30 pF, common-gate source 4 fF, booster gate with its Miller share 12 fF, sink cascode drain 10 fF, MON clamp 4 fF, wiring 10 fF) against gm + gmb of the common gate at 100 uA, about 1.2 mS | 283 ps | 265 ps | 300 ps |
| VG, the booster output | 21 fF (common-gate gate 7 fF, booster drain 8 fF, load source 4 fF, wiring 2 fF) against about 0.8 mS | 26 ps | 28 ps | 24 ps |
| Booster gain A | booster gm 4 mS against 0.8 mS at VG | 5 | 5.3 | 4.7 |
| MON, boosted | envelope of the closed loop's complex pair; input resistance 140 ohm at low frequency | 48 ps | 50 ps | 47 ps |
| VX | 20 fF (load end 3.4 fF, cascode drain 5 fF, clamp 3 fF, follower Cgd and bootstrapped Cgs 5.5 fF, wiring 3 fF) against the load, 2.5, 2.78 and 2.2 kohm | 50 ps | 58 ps | 42 ps |
| Hold node | 37 fF (hold capacitor 20 fF, nfet_01v8 latch pair 14 fF while tracking, switch 3 fF) against the follower's 1/gm at 200 uA and the switch, about 1.25 kohm | 46 ps | 55 ps | 42 ps |

A linear chain of these poles, driven by the isolated one and by the run of seven of the mon bench and held at the same instant, gives a difference of 0.005% at tt and 0.020% at ss_cold of the step for a hold 50 ps before the laser's falling 50% crossing, and 0.043% at ss_cold for a hold 100 ps before it (a single pole stands for the boosted MON). The budget allows 0.22%, half of the row, so that the other half covers what the linear chain leaves out: VX leaving its clamp after the zeros before the isolated one, and the booster's overshoot. The common gate's output conductance (0.14 to 0.21 mS) counted against the load without a cascode would have made the slowest mode a real pole near 120 ps at ss_cold, and 1.6 codes at 240 uA (design review, section 5).

### 2.3 Hold instant

The hold is timed from the data edge of a following zero. Both readings of the density and isolated_240 rows end in a zero, so they see the falling edge alike, and the window is set by two rows. A hold earlier than about 100 ps before the laser's falling 50% crossing leaves the isolated one too little time (section 2.2). A hold later than about 30 ps after it lets the falling edge pull the run of seven down by 2% or more, against a one followed by a one, which holds a bit later (LATE) at its settled level, and the follow row allows 4%. The laser's falling 50% crossing comes 80 to 83 ps after the 50% crossing of TXD at every corner (strobe_gen notes, section 2), so the track switches must open between 20 ps before and 110 ps after TXD_N crosses 50% on its way up. The target is 40 ps at tt, with gates whose spread over the corners stays within 50 ps.

### 2.4 Headroom

The levels below are at the threshold, from the device figures of the budget. R is the load at the corner, 2.5 kohm at tt, 2.78 kohm at ss_cold (high corner, cold) and 2.2 kohm at ff_hot (low corner, hot).

| Node | tt | ss_cold | ff_hot |
|---|---|---|---|
| VX and VR, VDD - R I0 | 1.55 V | 1.34 V | 1.76 V |
| MON, the lvt booster's gate-source voltage | 0.72 V | 0.77 V | 0.66 V |
| Lowest VX that keeps the common gate and its cascode saturated, MON + 0.35 V | 1.07 V | 1.12 V | 1.01 V |
| Room for the clamp, VX - lowest VX | 0.48 V | 0.22 V | 0.75 V |
| Sink stack under MON, saturation voltages of the sink and its cascode | 0.38 V | 0.36 V | 0.42 V |

In zeros at 240 uA the common gate carries up to 316 uA and VX would fall 0.60 V at ss_cold. A clamp device takes about 0.22 V of its source voltage to go from the 0.5 uA of leakage allowed at the threshold to the 150 uA it must supply there, which is the room left at ss_cold. A clamp from VDD with its gate at VDD cannot do it, because its gate would need about 1.95 V, so the clamp is a native whose gate comes from a replica of VR.

### 2.5 Power

The monitor path draws about 1.6 mA from VDD at tt with a 120 uA reference, 2.9 mW, against about 1 mA before.

| Stage | Current |
|---|---|
| Common gate and the I0 copy at VR, 2 x 100 uA | 200 uA |
| Reference, IREF diode and copy, 2 x I_ref | 240 uA |
| Booster and its replica | 400 uA |
| Bias diodes, cascode and clamp biases | 150 uA |
| Followers, 2 x 200 uA | 400 uA |
| StrongARM and clock buffers, average | 100 uA |

### 2.6 Stability

The booster closes a loop through MON and VG. With the poles of section 2.2 its loop gain A / ((1 + s tau_MON) (1 + s tau_VG)) crosses unity near 3 GHz with a phase margin near 85 degrees at every corner. The budget requires 60 degrees, so that parasitic poles left out here may take up to 25 degrees. The PMOS that holds MON when the common gate turns off closes a second loop through the booster once the photocurrent exceeds I0 + I_ref (160 uA with a 60 uA reference), so the stability rows include 300 uA and the recovery from a 300 uA one.

## 3. Measurements

The figures below come from the schematic with ld_bias driving IBM (20 uA at IBIAS), mon_latch tracking (TRACK held high through 100 ohm with 10 fF, DEC with 15 fF) and the photodiode as a current source with its 0.3 pF. The scratch decks named here (op, poles, step, sigma) sit in the designer's scratch configuration build/frontend/rodapc.toml, whose cells are the copies under build/frontend/spice/, equal to spice/mon_fe.sp and the committed mon_latch and strobe_gen.

### 3.1 Operating points

The levels at the threshold (I_mon = I_ref = 120 uA) are listed below against section 2.4, from `signoff sim build/frontend/rodapc.toml opd --corner CORNER --schematic`, and at the slow-transistor, fast-passive crossing from `signoff sim build/frontend/crossings.toml opd --corner slow_fast_passives --schematic` (a copy of benches/crossings.toml that includes the scratch configuration).

| Node | tt | ss_cold | ff_hot | slow_fast_passives | Budget (tt, ss_cold, ff_hot) |
|---|---|---|---|---|---|
| VX and VR | 1.555 V | 1.357 V | 1.758 V | 1.423 V | 1.55, 1.34, 1.76 V |
| MON | 0.699 V | 0.728 V | 0.674 V | 0.729 V | 0.72, 0.77, 0.66 V |
| VG | 0.651 V | 0.787 V | 0.495 V | | |
| Y | 1.024 V | 0.947 V | 1.118 V | | MON + 0.35 V less the cascode's saturation voltage |
| Clamp leakage (XCL) | 0.21 uA | 0.18 uA | 0.30 uA | | below 0.5 uA |
| Leakage of XH | below 0.01 uA | below 0.01 uA | 0.46 uA | | |

The levels in zeros at a 240 uA reference (24 uA of photocurrent) and in gaps (no photocurrent) are listed below.

| Case | tt | ss_cold | ff_hot | slow_fast_passives |
|---|---|---|---|---|
| Zeros, VX - VR | -0.243 V | -0.220 V | -0.258 V | -0.216 V |
| Zeros, VX and MON | 1.312 V, 0.676 V | 1.137 V, 0.703 V | 1.500 V, 0.650 V | 1.206 V, 0.704 V |
| Zeros, VX - MON | 0.636 V | 0.434 V | 0.850 V | 0.502 V |
| Gaps, VX - VR | -0.253 V | -0.229 V | -0.271 V | -0.226 V |
| Gaps, VX and MON | 1.302 V, 0.674 V | 1.128 V, 0.699 V | 1.488 V, 0.648 V | 1.197 V, 0.700 V |

The clamp meets the 0.22 V of the budget in zeros at ss_cold and is 9 mV wider in gaps. In gaps at ss_cold Y sits only 0.09 V above MON, so the common gate leaves saturation at 340 uA, and it returns to it as soon as a one brings its current back to I0. XH leaks 0.46 uA out of MON at ff_hot at the threshold, because VG sits 0.17 V below MON there and the lvt PMOS threshold is 0.34 V. This moves the threshold at ff_hot by 0.46 uA and is the same for isolated ones and runs of seven.

### 3.2 Threshold sigma of the front end

`signoff sim build/frontend/rodapc.toml sigma --corner tt --schematic --samples 30 -j 2 --out build/frontend/sigma30` reads (VX - VR) / 2.5 kohm at I_mon = I_ref = 120 uA in 30 mismatch samples at tt (operating points only), and with it the drawn difference of each matched pair (delvto of the transistors, body and head resistance of the loads). The offset has a sigma of 0.479 uA (mean 0.034 uA) against the 0.52 uA of section 2.1. A least-squares fit of the offset on the six pair differences leaves 0.020 uA, and its sensitivities agree with the devices' figures (0.94 uA per mV for the I0 sinks against gm of 0.965 mS, 0.037 uA per ohm for the loads against 100 uA / 2.5 kohm). The split is listed below.

| Group | Sigma of the pair difference | Sensitivity | Share | Budget |
|---|---|---|---|---|
| VX and VR loads | 10.4 ohm | 0.037 uA per ohm | 0.388 uA | 0.44 uA |
| I0 sinks | 0.283 mV | 0.938 uA per mV | 0.266 uA | 0.21 uA |
| IREF diode and copy | 0.253 mV | 0.634 uA per mV | 0.160 uA | 0.18 uA |
| I0 sink cascodes | 1.94 mV | 0.006 uA per mV | 0.011 uA | below 0.05 uA |
| IREF cascodes | 1.81 mV | 0.027 uA per mV | 0.049 uA | below 0.05 uA |
| Clamps | 3.11 mV | 0.006 uA per mV | 0.018 uA | below 0.1 uA |
| Left unexplained by the fit | | | 0.020 uA | |

### 3.3 Poles and settling

The small-signal figures at the threshold are listed below, from `signoff sim build/frontend/rodapc.toml poles --corner CORNER`. The time constants at 300 MHz are taken from the phase of each ratio as a single pole, as the model bench reads them. V(VX)/V(MON) is not a pole of its own in this topology, because the booster's gain rolls off inside it, so only the product V(VX)/I_photo describes the front end.

| Figure | tt | ss_cold | ff_hot | Budget (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| Input resistance at MON, 1 MHz | 161 ohm | 157 ohm | 177 ohm | 140 ohm |
| V(MON)/I_photo, 300 MHz | 25.7 ps | 16.0 ps | 40.5 ps | 48, 50, 47 ps (envelope) |
| V(VX)/V(MON), 300 MHz | 199 ps | 224 ps | 179 ps | |
| V(xlatch.hx)/V(VX), 300 MHz | 61 ps | 67 ps | 55 ps | 46, 55, 42 ps |
| Capacitance at VX | 40.7 fF | 43.1 fF | 38.8 fF | 20 fF |
| VX pole (capacitance against conductance at VX) | 100 ps | 118 ps | 84 ps | 50, 58, 42 ps |
| -3 dB bandwidth of V(VX)/I_photo | 1.36 GHz | 1.27 GHz | 1.38 GHz | |

A 240 uA step from the zero level (24 uA, 60 ps edge) in `signoff sim build/frontend/rodapc.toml step --corner CORNER` leaves the errors below against the settled VX - VR and the held difference, 0.7 ns and 0.8 ns after the step's 50% point (100 ps and 0 ps before the end of the bit).

| Error of the 216 uA step | tt | ss_cold | ff_hot |
|---|---|---|---|
| VX - VR at 0.7 ns | -0.06% | -0.30% | +0.05% |
| VX - VR at 0.8 ns | +0.03% | -0.02% | +0.10% |
| Held difference at 0.7 ns | -0.17% | -0.65% | +0.04% |
| Held difference at 0.8 ns | -0.03% | -0.23% | +0.08% |

A negative error is an overshoot. At ss_cold VX overshoots by about 2% 0.55 ns after the step (the complex pair of the booster loop with the VX pole), which is where the 0.3% at 0.7 ns comes from. The held difference misses the 0.22% of section 2.2 at ss_cold for a hold at the end of the bit or earlier. The isolated_240 and density rows of the mon bench were not run with this front end.

### 3.4 Stability

The stability bench (benches/stability.py) copies the netlist, breaks each local loop of mon_fe in the copy with a 0 V source (the product cell has none), and runs benches/stability.sp on it at iph of 0, 10u (the zero level at a 120 uA reference) and 300u, with iref = 120u. The SR latch of mon_latch is given a decided state by .ic, because its symmetric operating point flips at a random time of the run and moves VR by more than the kick does. The deck checks its operating point, then prints the figures below.

| Figure | Definition |
|---|---|
| stability.booster_pm_deg | Phase margin of every loop through the booster, broken at its gate (Vbst). The least margin over every unity crossing of T. |
| stability.booster_unity_ghz, _gain_db, _peak_db | Frequency of that crossing, loop gain at 10 kHz, and peak loop gain |
| stability.hold_pm_deg (and _unity_ghz, _gain_db, _peak_db) | The same for the loop through XH alone, broken at its gate (Vhold) |
| stability.clamp_bias_pm_deg (and the others) | The same for the clamp replica, broken at the gate of its copies (Vshift) |
| stability.kick_vx_ns, stability.kick_vr_ns | Time from a 1 uA, 50 ps kick into MON until the deviation of VX (of VR) stays below a tenth of its peak. The deviation is the difference from a run without the kick, taken from 50 ps before the kick. |
| stability.recovery_ns | From the zero level, a 300 uA one lasting one bit (804 ps, 60 ps edges). The time from the photocurrent's 50% point on its return to the zero level until MON stays within 1 mV and VX within 2.5 mV (1 uA) of their levels before the one. The run is the same at every iph row. |

Each loop gain comes from Tian's double injection at a 0 V break: a voltage run gives v(return) = a and v(forward) = b, a current run into the forward side gives the break current c, and T = (a c - b (1 + c)) / (b (2 + c) - a (1 + c)). A loop whose gain stays below 1 at every frequency of the sweep (10 kHz to 1 THz) has no unity crossing and cannot ring. Its margin is printed as 180 degrees, with its peak gain beside it so that the case shows in the figures. A loop whose gain stays above 1 over the whole sweep, a loop gain that could not be computed, a node outside the rails, a kick that has not decayed within the run and a run whose nodes move before the kick (more than a third of the tenth) each fail the bench. tests/test_stability.py runs the deck on stand-in blocks with a known two-pole loop (1 kohm and 1.3 pF against 1 kohm and 0.1 pF, gains of 10 and 30) and holds its margins to 64.10 and 39.50 degrees worked by hand within 0.5 degrees, and a gain of 0.5 to 180 degrees with a peak of -6.0 dB; the loop breaks are tested on a netlist of their own.

The figures below were made with the first form of the bench, which printed 0 for a loop below unity and ran with the earlier mon_latch (`signoff sim build/frontend/rodapc.toml stability --corner CORNER --at iph=IPH`). The rows of the present bench with the committed cells are in section 3.9.

| Corner, iph | booster_pm_deg | booster_unity_ghz | booster_peak_db | hold_pm_deg | hold_peak_db | clamp_bias_pm_deg | kick_vx_ns | kick_vr_ns | recovery_ns |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 | 81.8 | 2.14 | 8.98 | 0 | -56.0 | 96.1 | 0.280 | 0.537 | 0.752 |
| tt, 10u | 82.2 | 2.11 | 9.03 | 0 | -56.0 | 96.1 | 0.287 | 0.541 | 0.752 |
| tt, 300u | 0 | | -3.37 | 0 | -3.37 | 96.1 | 0.656 | 0.332 | 0.752 |
| ss_cold, 0 | 87.9 | 1.73 | 7.19 | 0 | -57.7 | 95.7 | 0.305 | 0.647 | 0.851 |
| ss_cold, 10u | 87.2 | 1.75 | 7.33 | 0 | -57.6 | 95.7 | 0.307 | 0.635 | 0.851 |
| ss_cold, 300u | 0 | | -7.95 | 0 | -7.95 | 95.7 | 0.683 | 0.362 | 0.851 |
| ff_hot, 0 | 84.8 | 2.13 | 9.57 | 0 | -48.5 | 100.2 | 0.292 | 0.530 | 0.649 |
| ff_hot, 10u | 85.5 | 2.09 | 9.58 | 0 | -48.3 | 100.2 | 0.302 | 0.539 | 0.649 |
| ff_hot, 300u | 150.7 | 0.128 | 1.31 | 149.6 | 1.29 | 100.2 | 0.684 | 0.288 | 0.649 |

At 0 and the zero level the booster loop has 82 to 88 degrees against the 60 of section 2.6. At 300 uA the common gate is off, and the only loop through the booster closes through XH, with the booster near triode (VG at 0.13 V at tt). Its gain stays below 1 at tt (-3.4 dB) and ss_cold (-7.9 dB), so no oscillation is possible there. At ff_hot it reaches 1.3 dB with 151 degrees. XH at 20/0.35 with its body on MON closed that loop at every corner (7 to 10 dB, 108 to 124 degrees) but leaked 17 uA out of MON at the threshold at ff_hot, and 40/0.35 with its body on VDD closed it with 1.7 uA of leakage, so the 10/0.35 of the plan is kept. Every kick decays to a tenth within 0.7 ns, and the recovery from a 300 uA one takes at most 0.85 ns.

### 3.5 Threshold bench

benches/thr.sp now runs an operating point before its bisection and prints IREF, VX, VR, MON, IBM and the internal nodes of section 1, failing when one lies outside 0 to VDD. Its stand-ins in tests/test_thr_search.py carry those nodes, and a new case checks that a node outside the rails fails (`python3 -m pytest -q tests/test_thr_search.py`, 10 passed). `signoff sim build/frontend/rodapc.toml thr --corner tt --samples 30 -j 2 --out build/frontend/thr30` gives a mean of 120.35 uA and a sigma of 4.32 uA (sigma/mean 0.0359, thresholds 108.56 to 128.67 uA) with the committed mon_latch and strobe_gen. The front end's own 0.48 uA is a small part of it, and the committed latch (section 4.3) sets the rest. benches/noise.sp has the same operating-point check, and `signoff sim build/frontend/rodapc.toml noise --corner tt` gives noise_ua = 0.717 (tracking_ua = 0.531, transimpedance 1.73 kohm).

### 3.6 Where the budget was wrong

- The common gate's transconductance (gm + gmb) at 100 uA is 1.7 mS at tt but 1.5 mS at ff_hot, where the native is in strong inversion, and the booster loop gain is 2.3 to 3.0 (7.2 to 9.6 dB) rather than 5, because the lvt booster's output conductance (0.06 to 0.1 mS a device) loads VG. The input resistance is 157 to 177 ohm against 140 ohm.
- VX carries 39 to 43 fF against 20 fF. The clamp that meets 0.22 V at ss_cold puts about 17 fF on VX (its source junction, overlap and gate-source capacitance) against 3 fF in the budget, and the cascode about 6 fF. The VX pole is therefore 84 to 118 ps against 42 to 58 ps.
- The I0 sinks run at a gm/Id of 9.4 per volt, not 8, so their share is 0.27 uA against 0.21 uA. The loads (0.39 uA) and the IREF pair (0.16 uA) are inside their lines, and the front end as a whole is inside 0.52 uA.
- The loop through XH at 300 uA does not close at tt and ss_cold, because the booster sits in triode there (section 3.4).

### 3.7 Design failures

#### 3.7.1 Old ring in the model bench (design review, E3)

The model bench's deck fed IBM from a bare NMOS mirror of an ideal 20 uA. At ff_hot with no photocurrent its .op put the IREF node at 7,837 V without a warning, and the transient collapsed from that false state until the time step failed. No oscillation was found. The benches now feed IBM from ld_bias and check their operating points.

#### 3.7.2 Native diodes as replicas

A diode-connected native cannot be saturated when its threshold is below 0 V, and at ff_hot a copy of the clamp at its leakage level would need a negative gate-source voltage. A first replica with a native diode on a resistor tap gave 0.56 uA of leakage at tt at -0.18 V of gate-source voltage, with the diode in triode. The clamp replica now holds its copies' drain 0.63 V above their gate. A native copy of the common gate in the VB stack was in triode too and ran the booster at 368 uA instead of 240 uA at tt, so the VB stack holds only the load and booster copies.

#### 3.7.3 Slow tail from the sink cascode gate

With 0.2 pF on VCN, a 216 uA step left VX 0.45% from its settled level 0.8 ns later at tt, decaying over several ns. Holding VCN with an ideal source removed it (0.006%), and 4 pF on VCN brings it to 0.03%. Larger capacitors on VB and VGC alone did not help.

#### 3.7.4 Bench numerics

meas rounds its result to seven digits, which is 0.14 uV at VR against a kick response of 1 uV at tt and 0.15 uV at ff_hot, so the kick and recovery figures are read from the vectors. Under the sign-off's ngspice settings (ng_nomodcheck) the runs with and without the kick differ by a few nV before the kick, and by 0.2 uV where VX floats near VDD at 300 uA, so the kick runs use a tight reltol and take the deviation from 50 ps before the kick. At reltol 1e-9 the operating point of the kick runs at ss_cold with 300 uA failed in the CI run, and at 1e-7 it converges and every kick figure of the nine runs of that CI run came out as at 1e-9 where that converged (0.283 to 0.766 ns at VX, 0.288 to 0.653 ns at VR). The runs use 1e-7.

### 3.8 Open items

- XH leaks 0.46 uA out of MON at ff_hot at the threshold. It moves isolated ones and runs of seven alike.
- The VX pole (84 to 118 ps) is about twice its budget, because of the clamp. The rows that depend on it are met (section 3.9).

### 3.9 With the new latch, hold and bias decoupling

The blocks were then run together: mon_fe with the new mon_latch (doc/notes/mon_latch.md) and the strobe_gen that times the hold from the data edge (doc/notes/strobe_gen.md). The thr bench with 30 samples at tt (`signoff sim signoff/rodapc.toml thr --corner tt --samples 30 -j 3`) gave a mean of 120.8 uA and a sigma of 2.09 uA, so sigma/mean 0.0173 against the specification's 0.02667 and the target of 0.020. The budget's 2.17 uA is within 4% of the measured sigma.

The mon bench was run four times on this topology for isolated_240 (`signoff sim CONFIG mon --corner CORNER`, CONFIG signoff/rodapc.toml or a copy that reads the changed ld_bias). The figures are listed below in codes, with the limit of 0.5.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | The blocks as built | 0.889 | 0.889 | 1.162 |
| 2 | VCAS of ld_bias held by 7.2 pF instead of 0.8 pF | 0.479 | 0.137 | 0.615 |
| 3 | VBD and VBP held by 7.2 pF as well | 0.205 | 0 | 0.342 |
| 4 | As 2, with VCAS's follower at 1 mA instead of 0.5 mA, VBD and VBP as before | 0.068 | 0.205 | 0.068 |

Attempt 3 met the row but slowed the burst start at ss_cold from 4.20 ns to 5.14 ns (burst bench), past the 5 ns of burst_on_cold, because the unit gates that connect to VBD at a burst start then recharge a node four times larger. Attempt 4 is kept, with burst.on_ns of 4.42 ns at ss_cold and 2.43 ns at ff_hot.

In attempt 1 the isolated one read high, not low. The pattern record (`make pattern-record`, benches/pattern.sp) runs the output stage at code 113 and PRE 10 with one monitor copy tracking, and reads the photocurrent and VX - VR 50 ps before the data edge that ends the run of seven and the isolated one. Its figures, isolated one less run of seven, are listed below for ld_bias as it was and as it is now.

| Figure | tt, before | ff_hot, before | tt, now | ss_cold, now | ff_hot, now |
|---|---|---|---|---|---|
| Photocurrent | 1.165 uA | 1.707 uA | 0.039 uA | -0.550 uA | 0.276 uA |
| VX - VR | 4.81 mV | 4.94 mV | -0.44 mV | -1.08 mV | -0.29 mV |
| VCAS | 34.4 mV | 35.9 mV | 2.9 mV | 3.9 mV | 6.1 mV |
| VBD | 0.48 mV | 0.75 mV | 0.06 mV | 0.05 mV | -0.03 mV |

Before, the photocurrent itself was 1.2 uA higher at the end of the isolated one at tt, 0.6 codes before any monitor error. The cascode gate VCAS stood 34 mV higher after the last data edges and decayed over nanoseconds, and the pre-bias units, which hang on the laser cascode's source, carried more current with it. The monitor followed the photocurrent, VX - VR at 2.5 kohm being 1.9 uA against 1.2 uA of light at tt and 2.0 uA against 1.7 uA at ff_hot. VCAS now carries 7.2 pF and its follower runs at 1 mA (doc/notes/ld_bias.md section 5), which leaves under 0.6 uA of the laser's own difference. The density and follow rows of attempt 4 are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mon.density_pct | 0.219 | 0.165 | 0.218 |
| mon.follow_pct | 0.110 | 0.110 | 0.218 |
| mon.isolated_240_codes | 0.068 | 0.205 | 0.068 |

The stability rows with the committed cells (`signoff sim signoff/rodapc.toml stability --corner CORNER --at iph=0,10u,300u`) are listed below as the worst of the three photocurrents.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| stability.booster_pm_deg | 81.8 | 87.2 | 84.8 | at least 45 |
| stability.hold_pm_deg | 180 (no crossing) | 180 (no crossing) | 149.6 | at least 45 |
| stability.clamp_bias_pm_deg | 96.1 | 95.7 | 100.2 | at least 45 |
| stability.kick_vx_ns | 0.678 | 0.683 | 0.766 | at most 2 |
| stability.kick_vr_ns | 0.589 | 0.653 | 0.588 | at most 2 |
| stability.recovery_ns | 0.735 | 0.834 | 0.629 | at most 1.6 |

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

The bench therefore keeps its bisection. tests/test_mon_search.py runs both decks around stand-in blocks with known thresholds, in both orders of isolated one against run of seven, with a latch offset, with copies that decide 0.5 mV apart, and in broken cases (a decision of the wrong sign, a threshold outside the bracket, an output that ignores the photocurrent, no strobe), each of which must fail.

The bench was then split in two. benches/mon_deck.py now writes benches/mon.sp, with the output stage at 120 uA and the three copies read there (rows density and follow), and benches/mon240.sp, with the output stage at 240 uA and its two copies (row isolated_240 and the clamp levels). signoff runs the two on separate cores. `signoff sim signoff/rodapc.toml mon mon240 --corner tt -j 2` gave the same figures as the single bench (density_pct 0.219, follow_pct 0.110, isolated_240_codes 0.068) and took 3.9 CPU minutes for mon and 2.1 for mon240, against about 7 for the single bench, within the aim of 4 minutes a bench.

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
