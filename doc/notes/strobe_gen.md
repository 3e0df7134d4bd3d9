# strobe_gen design notes

## 1. Counter held in reset

The first netlist never counted. The strobe_gen block bench (PRBS7 clock and data, 30 fF on STB) at tt showed all four counter flops at zero long after RST_N was released. The reset buffer was two inverters, so the flops' active-high clear followed RST_N itself and was asserted for the whole run. A single inverter now makes the clear from RST_N.

## 2. Hold delay too long at the slow corner

With a four-inverter buffer after the strobe flop, STB reached a 30 fF load 283 ps after CLK at tt and 421 ps at ss_cold. The buffer was then cut to two wider inverters behind a short res_high_po section, which gave 203 ps at tt, 280 ps at ss_cold and 163 ps at ff_hot.

Measured against the real output stage (ld_predrv, ld_core and the laser model, code 58 and PRE 7, one mon_latch on STB), that chain still put the hold late at ss_cold. The laser current crosses mid-swing on a falling edge a nearly constant time after CLK, while the strobe flop and its buffer slow down with the process. The track gate of mon_latch fell at the times below after CLK, against the laser's falling mid-swing.

| Corner | Laser mid-swing, falling | Laser mid-swing, rising after zeros | STB | Track gate low | Hold after the laser |
|---|---|---|---|---|---|
| tt | 180 ps | 252 ps | 174 ps | 204 ps | +24 ps |
| ss_cold | 182 ps | 284 ps | 237 ps | 278 ps | +96 ps |
| ff_hot | 183 ps | 225 ps | 140 ps | 165 ps | -18 ps |

A hold 96 ps after the laser's edge lets a following zero pull the isolated one down while a following one does not, which is the case that the follow row catches. The buffer and the resistor are gone, and the strobe flop drives STB itself with a wider output inverter. With one mon_latch on STB the track gate then falls at the times below.

| Corner | STB | Track gate low | Hold after the laser |
|---|---|---|---|
| tt | 119 ps | about 155 ps | about -25 ps |
| ss_cold | 153 ps | about 198 ps | about +16 ps |
| ff_hot | about 92 ps | about 120 ps | about -63 ps |

The STB times at tt and ss_cold are from the mon bench. The others are from a strobe_gen deck with one mon_latch and are estimates within a few ps.

The strobe flop alone scales as much as the old buffer did, so the hold still moves by about 80 ps across the corners against a laser delay that does not. A transient of the monitor chain showed that the follow error grows steeply when the hold is more than about 50 ps late and only slowly when it is early, so the hold is set early at tt.

A replica of ld_predrv's resistor-loaded stage in the hold path was considered and not built. The laser's delay from CLK is flat because most of it is the bench's fixed 100 ps data launch, while a replica stage slows at ss_cold like every other delay here (res_high_po is at its high corner there). Any delay added after CLK therefore moves the hold later at ss_cold by more than at tt and ff_hot, and cannot narrow the 80 ps spread. Narrowing it needs a delay that falls at the slow corner, for example an RC ramp sensed near VDD by a PMOS-threshold stage, and that has not been tried. The hold instant is unchanged in this pass.

## 3. STB load of the top level

spice/rodapc.sp puts 10 fF of wire (Cw_stb) on STB besides the latch, and the mon, thr and latch benches now load STB the same way. In the mon bench at tt the one followed by a one then read 1.58% below the run of seven, against 0.33% with the latch alone, because the hold came later. The figures at every corner are in the mon_fe notes (section 5).

## 4. Hold instant against the laser edge

No hold path that tracks the driver has been built or simulated in this pass, so the hold instant still moves by about 80 ps across the corners. The reasoning of section 2 still holds for a resistor-loaded stage biased from VBN placed between the strobe flop and the track switches. Such a stage adds a nearly flat delay after the flop, and the flop's own clock-to-output spread (about 60 ps from ff_hot to ss_cold) passes through it unchanged.

A delay that could narrow the spread must take its timing from CLK and not from the flop. One such path is a ramp started by the rising edge of CLK, made by a current mirrored from IBIAS into a MIM capacitor and sensed by an inverter near VDD/2. Its delay is about C VDD / 2I, which stays within a few percent over the corners because the MIM capacitance is high where VDD is low. The strobe flop, clocked half a bit earlier, would then only enable that edge, and two gates would remain between the edge and the track switches. This needs a bias port on strobe_gen and a second flop, and it is the next step.

### 4.1 Stronger strobe driver

With the top level's 10 fF on STB the mon bench at ss_cold read the one followed by a one 7.97% below the run of seven (`signoff sim signoff/rodapc.toml mon --corner ss_cold`, with ld_core extracted), so the hold comes late there. The strobe flop's output inverter was doubled (wq from 2.52 to 5.04 um) on a copy of the cell. At tt that gave follow 1.68% and isolated_240 0.41 codes, and at ff_hot 0.38% and 0.615 codes, but at ss_cold the isolated one at 240 uA never crossed its threshold within the bracket, so the change was not kept. The cause of the ss_cold failure was not traced.

### 4.2 Resistor-loaded stage on VBN

The strobe flop's output inverter was cut to 0.84 um and made to drive one resistor-loaded stage, an nfet_01v8 of 2/0.15 on a tail of 8/0.5 biased from VBN (200 uA, a copy of the VBN diode) with a res_high_po load of 0.69/17 (about 7.9 kohm) to VDD, followed by an inverter of 2.52 um on each side that drives STB. The cells were a copy under build/hold/a2/spice, read by a scratch configuration (build/hold/a2.toml) equal to signoff/rodapc.toml except for its schematic path and a copy of the mon deck that connects each strobe_gen to the VBN of its own output stage. No proxy deck was run. The STB mid-swing times below are from the coarse run of the mon bench, after the clock edge that ends the isolated one's bit.

| Corner | STB after CLK | Change against section 2 |
|---|---|---|
| tt | 266 ps | +147 ps |
| ss_cold | 373 ps | +220 ps |
| ff_hot | 229 ps | +137 ps |

The mon bench (`signoff sim build/hold/a2.toml mon --corner CORNER --out build/hold/a2_mon_CORNER`) failed at all three corners with "copy a never crossed its threshold", so it gave no figures. At every step the isolated one read below its threshold, because the hold came after the laser's falling edge. Each run took about 5 CPU minutes before it stopped. The stage slows at ss_cold, where its resistor is high, and it widened the spread of STB from about 61 ps to 144 ps, as section 2 argued. The change was not kept. A faster stage of this kind (a lower load at a higher current) would move every corner earlier but cannot narrow the spread, and it was not run.

### 4.3 Hold edge from CLK

The hold edge was taken from the rising edge of CLK on a copy of strobe_gen with a VBN port (build/hold/a3/spice, filled from build/hold/a3/strobe_gen.sp.in by build/hold/a3/fill.py). A ramp node is precharged to VDD while CLK is low and discharged after CLK rises by an nfet_01v8 switch on CLK in series with an nfet_01v8 on VBN. A skewed inverter senses the ramp, and a strobe_gen_oai21 (A = ramp edge, B = STB, C = enable) followed by an inverter drives STB. The enable is the strobe flop, now clocked by an inverter on CLK, so it samples the strobe gate at the falling edge of CLK, half a bit before the hold edge. The stay term of the strobe gate uses the enable in place of STB, and FIRED and WCLK are unchanged. STB therefore starts at the ramp's edge and ends at the falling edge of CLK where the enable falls, half a bit shorter than before.

The proxy deck (build/hold/a3/proxy.sp) holds the strobe_gen copy, one mon_latch and 10 fF on STB, with CLK and TXD_P through 100 ohm and VBN from an ld_bias copy fed 20 uA. It reads the second strobe, 11.5 bits after reset. Three sizings were run (`signoff sim build/hold/a3.toml proxy --corner CORNER --out build/hold/a3_proxy_CORNER`), about 1 CPU minute each. They are listed below in um (W/L of the ramp devices, Wn/Wp of the gates).

| Sizing | Switch | Ramp source | Sense inverter | OAI21 | STB inverter |
|---|---|---|---|---|---|
| 1 | 2/0.15 | 4/0.5 | 1.26/0.42 | 1.26/1.68 | 1.68/3.78 |
| 2 | 2/0.15 | 4/0.5 | 2.52/0.84 | 1.26/0.84 | 1.26/3.78 |
| 3 | 6/0.15 | 16/0.5 | 1.26/0.42 | 2.52/0.84 | 1.68/5.04 |

The precharge device is a pfet_01v8 of 1/0.15 in each. The ramp source carries about 100 uA in sizings 1 and 2 and about 400 uA in sizing 3, estimated from the ratio to the VBN diode and not measured. The proxy gave the times below after the mid-swing of CLK. The ramp time is its crossing of VDD/2 and the edge time the sense inverter's output at VDD/2.

| Sizing | Corner | Ramp | Edge | STB | Track gate low |
|---|---|---|---|---|---|
| 1 | tt | 32 ps | not read | 277 ps | 333 ps |
| 1 | ss_cold | 40 ps | not read | 403 ps | 481 ps |
| 1 | ff_hot | 28 ps | not read | 212 ps | 256 ps |
| 2 | tt | 47 ps | 134 ps | 242 ps | 297 ps |
| 2 | ss_cold | 54 ps | 178 ps | 331 ps | 408 ps |
| 2 | ff_hot | 45 ps | 117 ps | 200 ps | 243 ps |
| 3 | tt | 16 ps | 110 ps | 206 ps | 258 ps |
| 3 | ss_cold | 26 ps | 170 ps | 320 ps | 392 ps |
| 3 | ff_hot | 8 ps | 76 ps | 145 ps | 186 ps |

None of the sizings comes near a track gate at 160 ps flat within 25 ps. The best (sizing 3) is about 100 ps later than the committed path at tt, and its spread from ff_hot to ss_cold is about 206 ps, against about 78 ps for the committed path. Two causes show in the table. The three gates after the sense inverter (the OAI21, the STB inverter and mon_latch's track-gate inverter) take about 150 ps at tt and 220 ps at ss_cold by themselves, which already uses the whole budget at tt. The sense inverter's output rises through its weak pull-up, which slows at ss_cold as much as any gate, so the edge moves by about 94 ps across the corners while the ramp itself moves by only about 18 ps. The ramp term C (VDD - Vm) / I is too small a share to cancel anything, and the ramp also starts later at ss_cold, where the CLK switch turns on later and the precharge device fights it longer.

The enable also fell one bit late at ss_cold in every sizing (STB 2.0 to 2.2 ns long, against 1.2 to 1.35 ns at tt). The stay term passes through the counter flop, q1's inverter and two NAND gates, and that path does not settle within the half bit before the falling edge of CLK at ss_cold. A falling-edge enable would need its stay term from a state that is known earlier.

The mon bench was run on the copies with sizing 3 (`signoff sim build/hold/a3.toml mon --corner CORNER --out build/hold/a3_mon_CORNER`, ss_cold, tt and ff_hot side by side), through build/hold/a3/mon.sp, the committed mon deck with each strobe_gen connected to the VBN of its own output stage.

The figures are listed below, with the STB mid-swing time of the coarse run after the clock edge that ends the isolated one's bit. Each run took about 10 to 11 CPU minutes.

| Corner | STB after CLK | density_pct | follow_pct | isolated_240_codes |
|---|---|---|---|---|
| tt | 224 ps | no value | no value | no value |
| ss_cold | 336 ps | no value | no value | no value |
| ff_hot | 162 ps | 0.108 | 2.37 | 0.615 |

At tt and ss_cold the bench stopped with "copy a never crossed its threshold", as in section 4.2, because the hold came after the laser's falling edge. At ff_hot, where STB came about 70 ps later than in section 2, density and follow were met but isolated_240 read 0.615 codes against its limit of 0.5.

The change met no row at tt or ss_cold and missed isolated_240 at ff_hot, so it was not kept. The committed strobe_gen is unchanged.

## 5. Stopped clock

The flops are dynamic, so CLK must keep running while RST_N is high. The stopped_clock bench (`make stopped-clock`, which runs `signoff sim benches/records.toml stopped_clock --corner tt,ss_cold,ff_hot`) stops the bit clock of five strobe_gen copies, each loaded with a mon_latch and the top level's wire estimates, and reads STB 10 ns, 1 us and 20 us after the last clock edge. The clock rests low or high after its last pulse, with the last rising edge inside a strobe (on) or between strobes at two phases of the word (off, mid). The levels are listed below in volts.

| Case | tt, 10 ns | tt, 1 us | tt, 20 us | ss_cold, 20 us | ff_hot, 1 us | ff_hot, 20 us |
|---|---|---|---|---|---|---|
| rests low, on | 1.80 | 1.80 | 1.80 | 1.62 | 0.02 | 0.00 |
| rests low, off | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| rests high, on | 1.80 | 1.80 | 0.00 | 1.62 | 0.00 | 0.00 |
| rests high, off | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| rests high, mid | 0.00 | 0.00 | 0.00 | 0.00 | 1.98 | 1.98 |

A clock that stops inside a strobe leaves STB high, so the track-and-hold stays in hold and the StrongARM stays in evaluation, for at least 20 us at ss_cold and until leakage discharges the flop at the hotter corners. At ff_hot, a clock that rests high in the middle of the word lets leakage set the strobe flop, and STB rises within 1 us with no clock edge and stays high. Either way no decision is counted, because WCLK stops with CLK and apc_ctrl samples DEC only on WCLK. The ff_hot run takes about 35 CPU minutes, because the leakage edge of the last case is slow, and the tt and ss_cold runs about 2 minutes each.

## 6. Open checks

The self-correcting feedback (D2 = Q1 and (Q0 or Q2)) was checked on the logic alone, with every one of the 16 states returning to the eight-state cycle. No SPICE run has started the counter from an illegal state yet.

## 7. Hold from the data edge

The sections above record the hold path that took its timing from the clock. The present strobe_gen times the hold from the data edge of the bit that follows the strobed one, so the gates between that edge and the track switches are the only delay that follows the process.

### 7.1 Operation

The word counter is the Johnson counter of section 1, cleared to 0000 by RST_N. The strobed bit is the one with the counter in state 0001, which is the first bit after the first rising clock edge that follows the release of RST_N. Every phase that acts within half a bit is decoded one bit early and registered on the rising edge of CLK, so that a falling-edge flop sees at most one gate after a flop. The signals are listed below, with bit k the strobed bit and edge k the rising edge of CLK that starts it.

| Signal | Made by | High |
|---|---|---|
| PS | rising-edge flop, D = NOR(Q0, Q3), state 0000 | bit k |
| CLRN | rising-edge flop, D = NAND(Q1, not Q0), state 1110 | every bit but k + 5 |
| EN | falling-edge flop with set, D = not (PS TXD_P ARM + EN CLRN), stored inverted | from the falling edge in bit k to the falling edge in bit k + 5 |
| LATE | falling-edge flop with clear, D = EN CLRN | from the falling edge in bit k + 1 to the falling edge in bit k + 5 |
| TRACK | one AOI21 gate, not (EN TXD_N + LATE) | except during the hold |
| FIRED | rising-edge flop, set by PS TXD_P ARM, reloaded at the end of bit k | from edge k + 1 for a whole word |
| WCLK | three inverters after Q1 | bits k + 5 to k + 8 |

EN's input is the one AOI32 gate, which holds the NAND3 of PS, TXD_P and ARM and the term that keeps EN until CLRN falls. When bit k + 1 is a zero, TXD_N rises 100 ps after edge k + 1 while EN is high, and TRACK falls through the AOI21 alone. When bit k + 1 is a one, TXD_N stays low and LATE pulls TRACK down after the falling edge in the middle of bit k + 1. LATE keeps TRACK low across any later data edge, and EN and LATE clear together on the falling edge in bit k + 5, so TRACK is low for 4.4 bits after a following zero and 4 bits after a following one. TRACK stays high with ARM low, with RST_N low or when bit k is a zero. WCLK rises at edge k + 5, 1.24 ns or more after DEC is valid, and FIRED keeps its timing of section 1.

The falling-edge flops are the single-phase flops of section 1 clocked by an inverter on CLK. EN's flop holds EN inverted, so it needs an asynchronous set, which pulls QB low and opens QB's pull-up while RST_N is low. LATE's flop is plain, so that LATE rises through the fast side of the flop. The cell holds 163 MOSFETs, against 104 before.

The ports are those of section 1 with TXD_N and TRACK, listed below.

| Port | Direction | Meaning |
|---|---|---|
| CLK | in | bit clock, data launched 100 ps after its rising edge |
| TXD_P, TXD_N | in | complementary data |
| ARM | in | strobes allowed, from apc_ctrl |
| RST_N | in | clears the counter, EN and LATE, asynchronous |
| TRACK | out | high while mon_latch tracks, its falling edge is the hold |
| WCLK | out | word clock, rises at the fifth bit of the word |
| FIRED | out | the last word was strobed |

### 7.2 Budget of the track gate

The budget was written before the new cell was simulated. The device figures come from operating points of single devices (`signoff sim build/strobe/rodapc.toml device --corner CORNER --schematic`), listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8 1/0.15, drain current at VGS = VDS = VDD | 476 uA | 343 uA | 616 uA |
| pfet_01v8 1/0.15, the same | 183 uA | 107 uA | 253 uA |
| Gate capacitance of nfet_01v8 1/0.15 | 0.86 fF | 0.86 fF | 0.85 fF |
| Gate capacitance of mon_latch's track switch, nfet_03v3_nvt 4/0.5 | 4.33 fF | 4.30 fF | 4.35 fF |

TRACK carries the two track switches (8.7 fF), the input of mon_latch's latch-clock chain (2.9 fF), 10 fF of wire and about 3 fF of the gate's own drains, about 25 fF in all. Two stacked NMOS of 4 um were counted as one device of 2 um, with the delay taken as C VDD / 2 over its current plus a term for the 60 ps input edge (12 to 18 ps). That gave 39 ps at tt, 47 ps at ss_cold and 32 ps at ff_hot, a spread of 15 ps inside the window of 20 ps before to 110 ps after TXD_N's 50% rise. The setup of EN was budgeted as one flop's clock-to-output time (about 150 ps at ss_cold, section 2) and one gate in the half bit of 402 ps before the falling edge.

### 7.3 Proxy measurements

The proxy deck (build/strobe/proxy.sp, written by build/strobe/proxy_deck.py) holds strobe_gen, one committed mon_latch with VX and VR held 10 mV apart through 2.5 kohm, 10 fF on TRACK and 15 fF on WCLK, FIRED and DEC. CLK, TXD_P, TXD_N, ARM and RST_N are driven through 100 ohm with 60 ps edges. It strobes two ones followed by a zero and two followed by a one, and checks that a zero in the strobed bit, ARM low and reset give no hold and that FIRED is high exactly at the word clocks that follow a strobe. It fails when an edge or a level is not found. The figures below are from `signoff sim build/strobe/rodapc.toml proxy --corner CORNER` and, for the crossings of specification section 2.5, `signoff sim build/strobe/crossings.toml proxy --corner CORNER`, in the runs build/strobe/proxy5_CORNER.

| Corner | TRACK after TXD_N, zero follows | TRACK after the falling CLK edge, one follows | Shortest TRACK low | EN setup | Clear setup | WCLK after DEC valid |
|---|---|---|---|---|---|---|
| tt | 38.8 ps | 210.5 ps | 3.52 ns | 234 ps | 209 ps | 1252 ps |
| ss_cold | 48.1 ps | 297.0 ps | 3.72 ns | 186 ps | 124 ps | 1273 ps |
| ff_hot | 32.2 ps | 168.6 ps | 3.44 ns | 252 ps | 254 ps | 1239 ps |
| slow, cold, high supply | 36.4 ps | 206.8 ps | 3.53 ns | 241 ps | 208 ps | 1255 ps |
| fast, hot, low supply | 42.6 ps | 217.6 ps | 3.52 ns | 225 ps | 207 ps | 1248 ps |
| slow transistors, fast passives | 48.0 ps | 296.9 ps | 3.72 ns | 186 ps | 124 ps | 1273 ps |
| fast transistors, slow passives | 32.2 ps | 168.7 ps | 3.44 ns | 252 ps | 254 ps | 1238 ps |

TRACK falls 32.1 to 48.1 ps after TXD_N over the seven cases, against the window of -20 to 110 ps, with 38.8 ps at tt against the target of 40 ps and a spread of 16.0 ps against 50 ps. The sizing built (6 um) gives about what the budget gave for 4 um, which itself gave 51.9 ps at tt (section 8.1). EN's setup is the time from the 50% crossing of its flop's input to the falling edge of CLK, and the clear's setup the same for the inputs of EN and LATE before the falling edge in bit k + 5. TRACK stays low at least 3.44 ns against 2.3 ns. The last column is the rising edge of WCLK less the hold and the 1.6 ns that mon_latch takes at most.

### 7.4 Hold against the laser edge

The deck build/strobe/hold.sp (from build/strobe/hold_deck.py) drives ld_bias, ld_predrv and ld_core with the laser at code 58 and PRE 7 from the data and strobes the end of a run of seven with strobe_gen and a committed mon_latch, TXD_N feeding both as in the transmitter. The times below are from its 50% crossing at the pins, in the runs build/strobe/hold1_CORNER.

| Corner | Laser's falling 50% crossing after TXD_N | TRACK after TXD_N | Hold against the laser |
|---|---|---|---|
| tt | 94.8 ps | 38.7 ps | -56.1 ps |
| ss_cold | 104.5 ps | 48.2 ps | -56.3 ps |
| ff_hot | 89.3 ps | 32.1 ps | -57.3 ps |
| slow, cold, high supply | 86.7 ps | 36.4 ps | -50.3 ps |
| fast, hot, low supply | 102.3 ps | 42.6 ps | -59.8 ps |
| slow transistors, fast passives | 97.1 ps | 48.1 ps | -49.0 ps |
| fast transistors, slow passives | 93.0 ps | 32.2 ps | -60.8 ps |

The hold comes 49 to 61 ps before the laser's falling 50% crossing at every corner and crossing, a spread of 12 ps against about 80 ps for the hold timed from the clock (section 2). The laser's crossing comes 87 to 105 ps after TXD_N's 50% crossing at the pin, later than the 80 to 83 ps that the window was set from, so the hold sits about 15 ps further ahead of the laser than the target meant. The mon bench and the model bench's laser deck read the same figures (sections 7.5 and the model notes, section 10).

### 7.5 Mon bench

The mon bench (`signoff sim build/strobe/rodapc.toml mon --corner CORNER`, runs build/strobe/mon2_CORNER) ran this strobe_gen with the committed mon_fe and mon_latch, each monitor copy with its own ld_bias on IBM. Its figures are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Isolated one, 120 uA | 118.87 uA | 118.67 uA | 119.07 uA |
| Run of seven, 120 uA | 119.20 uA | 118.61 uA | 119.07 uA |
| One followed by a one, held LATE, 120 uA | 119.13 uA | 118.08 uA | 119.07 uA |
| mon.density_pct | 0.275 | 0.055 | 0 |
| mon.follow_pct | 0.055 | 0.443 | 0 |
| mon.isolated_240_codes | 0.273 | 0.684 | 0.547 |
| mon.vx_zeros_v | 0.915 V | 0.687 V | 1.172 V |
| Laser's falling 50% crossing after TXD_N | 94.4 ps | 104.3 ps | 88.9 ps |
| TRACK after TXD_N | 38.7 ps | 48.2 ps | 32.2 ps |
| Hold against the laser | -55.7 ps | -56.0 ps | -56.7 ps |
| CPU time | 7.2 min | 6.6 min | 6.9 min |

Density and follow are met at all three corners, and follow at ss_cold has come from 7.97% (section 4.1) to 0.44%. isolated_240 is met at tt and missed at ss_cold and ff_hot. The same bench on the first version of the cell (section 8.3), with the same track timing, gave 0.220, 0.110 and 0.273 at tt, 0.110, 0.444 and 0.616 at ss_cold and 0.495, 0.275 and 0.752 at ff_hot (build/strobe/mon1_CORNER), so isolated_240 moves by up to 0.2 codes between two cells whose timing agrees within 1 ps, which is about twice the bisection's step at 240 uA. The operating point of every copy was printed and lay inside the rails at all three corners, with IBM at 0.54 V at tt from each copy's own ld_bias.

### 7.6 Stopped clock

The stopped_clock bench now stops the clock on the falling edge that sets LATE (on), after the one that clears it (off) or on the one that sets EN in the next strobed bit (mid). A short copy of it (build/strobe/stopped_short.sp, 54 ns, levels 10 ns after the stop only) gave TRACK low for both "on" cases (below 0.1 mV) and at VDD for the other three at tt, ss_cold and ff_hot (`signoff sim build/strobe/rodapc.toml stopped_short --corner CORNER`). The levels after 1 us and 20 us were not run.

## 8. Design failures of the data-edge hold

### 8.1 Track gate too slow at the budget's sizing

With two stacked NMOS of 4 um in the AOI21, TRACK fell 51.9 ps after TXD_N at tt, 61.9 ps at ss_cold and 44.0 ps at ff_hot (build/strobe/proxy1_CORNER), 13 ps later than the budget at tt. The budget left out the TXD_N PMOS, which conducts until TXD_N is within a threshold of VDD and fights the pull-down, and counted the stack as one device of half the width. Which of the two accounts for the difference was not separated. A stack of 8 um gave 33.4 ps at tt (proxy2) and 6 um gave 38.8 ps (proxy3), which was kept.

### 8.2 LATE through the flop with set

LATE was first held inverted in a flop with set, like EN, with an inverter after it. Its pull-up then rises through two PMOS in series, and TRACK fell 273 ps after the falling CLK edge at tt and 391 ps at ss_cold (proxy1), about 110 ps before the TXD_N edge of the bit after at ss_cold. LATE now comes from a plain flop whose input is EN CLRN, at 211 ps and 297 ps.

### 8.3 Device count and the model bench

A first version registered CLRN and its complement in two flops. The model bench's threshold deck holds two copies of strobe_gen, and with 176 MOSFETs each it took 4.0 CPU minutes at tt. LATE's input is now made from CLRN by a NAND2 and an inverter, which cut the setup of the clear at ss_cold from 141.5 ps to 124.4 ps (proxy4). The bench's own changes are in the model notes, section 11.

## 9. Open items of the data-edge hold

- isolated_240 misses with the committed mon_fe at ss_cold and ff_hot (section 7.5). The hold is 56 ps ahead of the laser's crossing, where the committed front end has not settled to half a code, and the boosted front end of the mon_fe notes was budgeted for this hold instant.
- The window was set from a laser crossing 80 to 83 ps after TXD, and the measured crossing is 87 to 105 ps after TXD_N at the pin (section 7.4). A track gate about 15 ps slower would put the hold where the target meant, still inside the window at every corner.
- The thr and latch benches release reset before the first clock edge and read the second and fourth strobes. The first strobe now comes one bit later and half a bit later again (LATE), so the committed decks end before their last read: thr.sp needs 11.8 ns instead of 10.6 ns and latch.sp 25 ns instead of 24 ns. Copies of the committed decks with those ends (build/strobe/thr_head.sp and latch_head.sp) gave a threshold of 119.2 uA and a resolution of 0.614 ns at tt.
- No SPICE run has started the counter from an illegal state yet (section 6).
