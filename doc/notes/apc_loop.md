# Closed-loop runs of the whole transmitter

## 1. The code never stepped down

The first apc run at tt (`signoff sim signoff/rodapc.toml apc --corner tt`) loaded the counter with 51, four below the lowest code that reaches I_ref (55). The code then climbed one step a burst to 58 and held there on a tie, and never stepped down, so the bench failed. The first-cut mon_fe read an isolated one about 7.5% low, because the MON, VX and hold poles were of similar size (about 150, 130 and 100 ps) and left several percent of the step after one bit. Decisions near the set-point therefore read below until the code was three codes above it. The monitor path was reworked (doc/notes/mon_fe.md).

## 2. The set-point sat 6% low

The second run at tt, with the NMOS common gate, loaded 53 against a lowest code of 57 and stepped down after the first burst, then dithered between 52 and 53. The figure apc.settle_bursts was 1 and apc.setpoint_pct was -5.98%. Both rows were met, but for the wrong reason: the reference copy in mon_fe ran at the edge of saturation and carried about 115 uA for 120 uA, so the threshold sat about 8% low and the loop settled four codes below the set-point. The sinks were given saturation margin (doc/notes/mon_fe.md).

## 3. DAC code search in the bench

The bench first took the lowest code from a straight line through the currents at codes 0 and 127. The DAC's unit step is larger at low codes than its mean (85 uA against 79.7 uA at tt), so the line put the code three too high and the bench refused its own bracket. The bench now simulates the six codes on either side of that estimate and takes the lowest that reaches the reference.

## 4. Preset at the slow cold corner

In the closed-loop runs of the last commit the loop at ss_cold dithered between codes 59 and 60 with apc.setpoint_pct at +0.91%, while the DAC search named 61 as the lowest code that reaches I_ref, so the code sat fewer than four codes above the preset. The search itself was right. A transient of 30 ns after each code change and an operating point give the same laser current (5.9757 mA at code 60 and ss_cold, both), which is the settled one level. The bursts read high because of where the bench took their one level. It sampled the photocurrent at the data edge that ends a run of ones, and by then the turn-off has begun: as the switch gates start to move, node A is pulled down through the switch's gate-drain capacitance and the laser cascode briefly draws more from OUT. The laser current at that instant was 1.2% above its settled level. The run below, with the output stage alone driven by the bursts of the apc bench at code 60 (ss_cold), shows it for the last bit of runs of four and five ones.

| Time against the data edge that ends the run | -400 ps | -200 ps | -50 ps | 0 | +50 ps | +100 ps |
|---|---|---|---|---|---|---|
| Laser current | 5.981 mA | 5.980 mA | 5.980 mA | 6.052 mA | 5.567 mA | 3.476 mA |

The one level is now taken a quarter bit before that edge. The closed-loop runs below (`signoff sim signoff/rodapc.toml apc --corner CORNER`) compare the mean one level over the second half of each burst with the operating point of the same code from the search. They agree within 0.2% at every corner, so the search and the bursts name the same lowest code. The loop itself settles one code lower at ss_cold and ff_hot, because its latch threshold sits just below I_ref there (it decided above at 119.6 uA and 119.9 uA). That is the set-point error which apc.setpoint_pct reports, and not an error of the preset.

| Corner | Lowest code | Codes before each burst and at the end | One level at the code below the lowest, bursts against operating point | apc.settle_bursts | apc.setpoint_pct |
|---|---|---|---|---|---|
| tt | 57 | 53 54 55 56 57 56 57 56 57 | 118.47 uA, 118.45 uA | 5 | -0.748% |
| ss_cold | 61 | 57 58 59 60 59 60 59 60 61 | 119.61 uA, 119.42 uA | 4 | -1.120% |
| ff_hot | 54 | 50 51 52 53 52 53 52 53 52 | 119.90 uA, 119.88 uA | 4 | -0.936% |

The tt run was made with device bypass (section 5) and the other two without it. A tt run without bypass gave the same codes. It printed +0.401% with the sample still at the data edge, and its waveform gives -0.742% with the present sampling.

## 5. CPU time of the apc bench

The DAC search now runs one operating point per code instead of a transient of 30 ns each, and takes about 10 s at tt with the kit's models loaded. The closed loop takes the rest, 1518 s of the 1528 s of the whole bench at tt (`signoff sim signoff/rodapc.toml apc --corner tt`, on a machine shared with other runs). Its 86,649 time points have a median step of 12.9 ps in the bursts and 16.8 ps before the first burst and in the gaps, where the bit clock keeps running, and only 31% and 42% of the steps sit at the 20 ps ceiling.

Lifting the ceiling was tried on the first 310 ns of the tt loop (lead-in and two bursts, ngspice alone on the loop deck). With the 20 ps ceiling the run took 494 s for 24,558 points, and with a 200 ps ceiling everywhere 452 s for 20,005 points, so the ceiling costs about 8% of the loop even when it is lifted in the bursts too. ngspice 45 has no ceiling that changes with time. A bench-only triangle source whose corners act as temporary breakpoints gave a 20 ps ceiling inside a window and 200 ps outside it in a small test deck, but its corners added steps inside the window (481 points against 353 with a plain ceiling), so it would cost more in the bursts than it saves in the gaps, and it is not used. Gear integration (method=gear) ran slower than the default on the same 310 ns. The ceiling therefore stays at 20 ps throughout.

Device bypass (`.options bypass=1`), which skips the evaluation of devices whose terminal voltages have not moved, took the same 310 ns from 494 s to 357 s with 24,753 points. It is kept in the loop deck. The whole bench then took 1310 s at tt against 1528 s without it, with the same codes and a set-point of -0.748% against -0.742%. The runs without bypass took 1608 s at ss_cold and 1723 s at ff_hot. Every CPU time here was taken while other simulations shared the machine's 8 cores. The loop stays above 20 CPU minutes a corner, against the aim of about 12.

## 6. Runs with an input fault

The apc bench runs the closed loop with an input fault when APC_INPUT_FAULT is set to mon_open (the MON pin left open, with the photodiode shorted across VDDL) or ibias_absent (no current into IBIAS). The variable is read by the bench command only, and no circuit block has a switch for it. These runs skip the DAC search, preset the counter to 123, four codes below full scale, and print the codes, the final code and the SAT_HI and SAT_LO levels at the end of the run. They are recorded outside CI, at tt, and the results are listed below. Both runs were made with eight bursts, before the bench went to seven (section 7), so their last entry is the code after the eighth burst.

| Fault | Command | Codes before each burst and at the end | final_code | sat_hi | sat_lo |
|---|---|---|---|---|---|
| MON open | `APC_INPUT_FAULT=mon_open signoff sim signoff/rodapc.toml apc --corner tt` | 123 124 125 126 127 127 127 127 127 | 127 | 1 | 0 |
| IBIAS absent | `APC_INPUT_FAULT=ibias_absent signoff sim signoff/rodapc.toml apc --corner tt` | 123 124 125 124 125 125 126 127 127 | 127 | 1 | 0 |

With MON open every decision reads below, and the code climbs one step a burst to 127 and holds there with SAT_HI raised. With IBIAS absent the DAC and the pre-bias carry no current and the monitor is unbiased, so the decisions follow the latch's offset: the code stepped down once and held once on the way, and still reached 127. signoff sim ends with status 1 on both runs, because the rows of the apc bench get no figure from them.

## 7. Seven bursts

The loop runs seven bursts in place of eight. A loop that meets apc_settle steps down by the end of the sixth burst, and the seventh then gives the set-point, so seven are the fewest that judge both rows. The cut saves an eighth of the closed-loop time at each of the three corners, which CI needs to stay within its CPU budget.
