# rodapc at the crossings of its ranges

## 1. Conditions

Each block's shortest bench was run once, outside CI, at the four crossings of process, supply, temperature and passives that the ranges allow. benches/crossings.toml adds them as corners to the sign-off configuration, and `make crossings` runs them. The crossings are listed below.

| Crossing | Process | VDD | VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.98 V | 3.6 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| slow_fast_passives | ss | 1.62 V | 3.0 V | -20 C | low |
| fast_slow_passives | ff | 1.98 V | 3.6 V | 85 C | high |

The output stage was run with ld_core extracted, and every other block as a schematic with its wire estimates. The benches are eye (ld_predrv, ld_bias and ld_core), burst (the same three at the burst edges), core (the drawn core alone), latch (mon_latch and strobe_gen), thr (mon_fe with the latch), and mon and mon240 (the whole monitor path behind the output stage at 120 uA and at 240 uA).

## 2. Output stage

The eye and burst benches gave the figures below (`signoff sim benches/crossings.toml eye burst mon mon240 --corner CROSSINGS -j 6`, with the bit gates of ld_core built from 5 V devices and the core drawn again). Every edge and jitter figure holds its row. The tail node at iref 240 falls below the DAC units' knee of about 0.22 V at slow_cold_high, fast_hot_low and slow_fast_passives, and the last is kept as the row tail_passive of benches/crossings.toml, which is open. The extinction ratio er_db is taken at the specification's operating points (PRE 7 at 120 uA and PRE 10 at 240 uA), and at 240 uA it falls to 9.99 dB at fast_hot_low, which the choice of PRE in the datasheet's application section avoids.

| Crossing | iref | rise_ps | fall_ps | dj_ps | tail_v | vh_v | gate_edge_ps | er_db |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 120 | 28.1 | 78.0 | 13.0 | 0.250 | 1.427 | 64.3 | 11.61 |
| slow_cold_high | 240 | 32.5 | 64.6 | 6.1 | 0.166 | 1.427 | 67.0 | 10.29 |
| fast_hot_low | 120 | 43.0 | 87.1 | 4.1 | 0.270 | 1.300 | 61.4 | 11.98 |
| fast_hot_low | 240 | 51.7 | 76.0 | 9.8 | 0.199 | 1.300 | 62.9 | 9.99 |
| slow_fast_passives | 120 | 36.4 | 80.5 | 1.3 | 0.178 | 1.256 | 63.0 | 12.53 |
| slow_fast_passives | 240 | 45.3 | 68.8 | 4.5 | 0.125 | 1.256 | 64.1 | 10.34 |
| fast_slow_passives | 120 | 32.1 | 85.2 | 9.6 | 0.361 | 1.491 | 65.8 | 11.24 |
| fast_slow_passives | 240 | 37.0 | 70.9 | 0.9 | 0.264 | 1.491 | 69.3 | 10.15 |

The burst bench in the same run gave the figures below. Burst timing, the off current and the device rating hold their rows at every crossing. Where VDD is 1.98 V the rating figure is VDD itself, on the gate of the predriver's input device.

| Crossing | on_ns | off_ns | off_ua | rating_v |
|---|---|---|---|---|
| slow_cold_high | 2.216 | 0.661 | 5.944 | 1.980 |
| fast_hot_low | 3.088 | 0.825 | 6.898 | 1.620 |
| slow_fast_passives | 3.260 | 1.248 | 6.512 | 1.620 |
| fast_slow_passives | 2.086 | 0.530 | 6.633 | 1.980 |

Before the bit gates were built from 5 V devices, rating_v was 2.045 and 2.030 V at slow_cold_high and fast_slow_passives, and on_ns was 4.458 ns at slow_fast_passives. A stiffer bias of the output stage that brought the burst start near 2 ns moved isolated_240 to 0.685 codes at fast_hot_low and was not kept (doc/notes/ld_bias.md section 6.6).

The core bench of the drawn core (`signoff sim benches/core_crossings.toml core --corner NAME`) gave core.edge_ps of 65.5, 78.3, 65.7 and 73.5 ps in the order of the table of section 1, against 200 ps.

## 3. Latch and threshold

The latch bench resolved within its row at every crossing, as listed below (`make crossings`, which runs `signoff sim benches/crossings.toml eye burst mon latch thr stability --corner CROSSINGS --samples 2`). The run also drew two mismatch samples of each bench, because the thr bench runs only with samples. The latch samples decided wrongly at 2 mV, as an untrimmed latch must where its offset exceeds 2 mV, and the nominal runs stand for the latch. The two thr samples are the same two draws at every crossing, so they show how the threshold moves between crossings and not its spread.

| Crossing | latch.resolve_ns | thr.threshold_ua, two samples |
|---|---|---|
| slow_cold_high | 0.594 | 119.63, 122.67 |
| fast_hot_low | 0.735 | 120.00, 124.74 |
| slow_fast_passives | 1.213 | 119.63, 123.61 |
| fast_slow_passives | 0.539 | 119.72, 122.95 |

## 4. Stability of the front end

The stability bench of the same run gave the figures below, the worst over the photocurrents of 0, 10 uA and 300 uA. A margin of 180 degrees is a loop whose gain stays below 1 at every frequency. Every figure holds the rows of the three corners.

| Crossing | booster_pm_deg | hold_pm_deg | clamp_bias_pm_deg | kick_vx_ns | kick_vr_ns | recovery_ns |
|---|---|---|---|---|---|---|
| slow_cold_high | 81.5 | 180 | 95.4 | 0.663 | 0.588 | 0.775 |
| fast_hot_low | 87.5 | 135.4 | 102.7 | 0.793 | 0.622 | 0.614 |
| slow_fast_passives | 86.1 | 180 | 98.7 | 0.563 | 0.606 | 0.829 |
| fast_slow_passives | 84.9 | 149.6 | 97.6 | 0.894 | 0.629 | 0.639 |

## 5. Monitor path

The mon and mon240 benches of the same run gave the figures below, with TRACK and DEC loaded as the top level loads them. Every row holds at every crossing. The bisection closes to 0.068 codes at 240 uA, so isolated_240 reads in steps of that size.

| Crossing | density_pct | follow_pct | isolated_240_codes | iso_ua | run7_ua | vx_zeros_v |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.44 | 0.11 | 0.410 | 119.39 | 119.92 | 1.473 |
| fast_hot_low | 0.16 | 0.11 | 0.412 | 121.03 | 120.84 | 1.140 |
| slow_fast_passives | 0.16 | 0.22 | 0.206 | 119.72 | 119.92 | 1.197 |
| fast_slow_passives | 0.27 | 0.16 | 0.068 | 119.92 | 120.25 | 1.396 |

Before the hold was timed from the data edge, the bench failed at slow_fast_passives because the hold came late there, and isolated_240 read 0.684 codes at slow_cold_high (design review, E9).
