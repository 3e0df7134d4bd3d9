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
