# Closed-loop runs of the whole transmitter

## 1. The code never stepped down

The first apc run at tt (`signoff sim signoff/rodapc.toml apc --corner tt`) loaded the counter with 51, four below the lowest code that reaches I_ref (55). The code then climbed one step a burst to 58 and held there on a tie, and never stepped down, so the bench failed. The first-cut mon_fe read an isolated one about 7.5% low, because the MON, VX and hold poles were of similar size (about 150, 130 and 100 ps) and left several percent of the step after one bit. Decisions near the set-point therefore read below until the code was three codes above it. The monitor path was reworked (doc/notes/mon_fe.md).

## 2. The set-point sat 6% low

The second run at tt, with the NMOS common gate, loaded 53 against a lowest code of 57 and stepped down after the first burst, then dithered between 52 and 53. The figure apc.settle_bursts was 1 and apc.setpoint_pct was -5.98%. Both rows were met, but for the wrong reason: the reference copy in mon_fe ran at the edge of saturation and carried about 115 uA for 120 uA, so the threshold sat about 8% low and the loop settled four codes below the set-point. The sinks were given saturation margin (doc/notes/mon_fe.md).

## 3. DAC code search in the bench

The bench first took the lowest code from a straight line through the currents at codes 0 and 127. The DAC's unit step is larger at low codes than its mean (85 uA against 79.7 uA at tt), so the line put the code three too high and the bench refused its own bracket. The bench now simulates the six codes on either side of that estimate and takes the lowest that reaches the reference.
