# rodapc at the crossings of its ranges

## 1. Conditions

Each block's shortest bench was run once, outside CI, at the four crossings of process, supply, temperature and passives that the ranges allow. benches/crossings.toml adds them as corners to the sign-off configuration, and `make crossings` runs them. The crossings are listed below.

| Crossing | Process | VDD | VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.98 V | 3.6 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| slow_fast_passives | ss | 1.62 V | 3.0 V | -20 C | low |
| fast_slow_passives | ff | 1.98 V | 3.6 V | 85 C | high |

The output stage was run with ld_core extracted, and every other block as a schematic with its wire estimates. The benches are eye (ld_predrv, ld_bias and ld_core), burst (the same three at the burst edges), core (the drawn core alone), latch (mon_latch and strobe_gen), thr (mon_fe with the latch) and mon (the whole monitor path behind two output stages).

## 2. Output stage

The eye and burst benches gave the figures below (`signoff sim benches/crossings.toml eye burst mon --corner CROSSINGS -j 4`, with VCAS of ld_bias held by 7.2 pF and a 1 mA follower). Every edge and jitter figure holds its row. The tail node at iref 240 falls below the DAC units' knee of about 0.22 V at slow_cold_high, fast_hot_low and slow_fast_passives, and the last is kept as the row tail_passive of benches/crossings.toml, which is open.

| Crossing | iref | rise_ps | fall_ps | dj_ps | tail_v | vh_v | gate_edge_ps |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 120 | 27.7 | 78.2 | 12.8 | 0.250 | 1.427 | 64.3 |
| slow_cold_high | 240 | 32.4 | 64.6 | 6.0 | 0.166 | 1.427 | 67.1 |
| fast_hot_low | 120 | 43.0 | 86.7 | 4.3 | 0.268 | 1.300 | 61.6 |
| fast_hot_low | 240 | 51.7 | 76.0 | 9.9 | 0.198 | 1.300 | 62.9 |
| slow_fast_passives | 120 | 36.8 | 80.3 | 1.8 | 0.178 | 1.256 | 63.1 |
| slow_fast_passives | 240 | 45.8 | 68.7 | 5.3 | 0.125 | 1.256 | 64.1 |
| fast_slow_passives | 120 | 31.6 | 84.6 | 9.1 | 0.357 | 1.492 | 65.9 |
| fast_slow_passives | 240 | 36.7 | 70.7 | 1.2 | 0.263 | 1.491 | 69.3 |

The burst bench in the same run gave the figures below. Burst timing and the off current hold their rows at every crossing. The device rating passes 1.98 V wherever VDD is 1.98 V, for the reason given in doc/notes/ld_bias.md section 2.3, and that row is open.

| Crossing | on_ns | off_ns | off_ua | rating_v |
|---|---|---|---|---|
| slow_cold_high | 2.297 | 0.298 | 5.752 | 2.045 |
| fast_hot_low | 2.850 | 0.329 | 6.551 | 1.674 |
| slow_fast_passives | 4.458 | 0.472 | 6.010 | 1.706 |
| fast_slow_passives | 2.343 | 0.235 | 6.432 | 2.030 |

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

The mon bench of the same run gave the figures below, with TRACK and DEC loaded as the top level loads them. Every row holds at every crossing. The bisection closes to 0.068 codes at 240 uA, so isolated_240 reads in steps of that size, and at three crossings it sits one step below its limit of 0.5 codes.

| Crossing | density_pct | follow_pct | isolated_240_codes | iso_ua | run7_ua | vx_zeros_v |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.44 | 0.11 | 0.479 | 119.39 | 119.92 | 1.473 |
| fast_hot_low | 0.16 | 0.11 | 0.479 | 121.04 | 120.84 | 1.140 |
| slow_fast_passives | 0.27 | 0.27 | 0.478 | 119.92 | 119.59 | 1.197 |
| fast_slow_passives | 0.27 | 0.16 | 0.068 | 119.92 | 120.25 | 1.397 |

Before the hold was timed from the data edge, the bench failed at slow_fast_passives because the hold came late there, and isolated_240 read 0.684 codes at slow_cold_high (design review, E9).
