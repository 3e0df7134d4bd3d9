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
