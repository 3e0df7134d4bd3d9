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

## 3. Open checks

The self-correcting feedback (D2 = Q1 and (Q0 or Q2)) was checked on the logic alone, with every one of the 16 states returning to the eight-state cycle. No SPICE run has started the counter from an illegal state yet.
