# rodapc at the crossings of its ranges

## 1. Conditions

Each block's shortest bench was run once, outside CI, at the four crossings of process, supply, temperature and passives that the ranges allow. benches/crossings.toml adds them as corners to the sign-off configuration, and `make crossings` runs them. The crossings are listed below.

| Crossing | Process | VDD | VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.98 V | 3.6 V | -20 C | high |
| fast_hot_low | ff | 1.62 V | 3.0 V | 85 C | low |
| slow_fast_passives | ss | 1.62 V | 3.0 V | -20 C | low |
| fast_slow_passives | ff | 1.98 V | 3.6 V | 85 C | high |

The output stage was run with ld_core extracted, and every other block as a schematic with its wire estimates. The benches are eye (ld_predrv, ld_bias and ld_core), burst (the same three at the burst edges), core (the drawn core alone), latch (mon_latch and strobe_gen), thr (mon_fe with the latch), mon and mon240 (the whole monitor path behind the output stage at 120 uA and at 240 uA), and reach (the output stage at code 127 and PRE 9 against the monitor path's threshold at 240 uA). The figures below are from `make crossings` with the VBD diode's drain held by a copy of the switch (doc/notes/ld_bias.md section 8).

## 2. Output stage

The eye and burst benches gave the figures below. Every edge and jitter figure holds its row. The tail node at iref 240 falls below the DAC units' knee of about 0.22 V at slow_cold_high, fast_hot_low and slow_fast_passives, and the last is kept as the row tail_passive of benches/crossings.toml, which is open. The DAC current no longer depends on it, because the drain of the VBD diode follows the tail node. The extinction ratio er_db is taken at the specification's operating points (PRE 7 at 120 uA and PRE 10 at 240 uA).

| Crossing | iref | rise_ps | fall_ps | dj_ps | tail_v | vh_v | gate_edge_ps | er_db |
|---|---|---|---|---|---|---|---|---|
| slow_cold_high | 120 | 27.8 | 78.0 | 13.5 | 0.248 | 1.429 | 64.2 | 11.62 |
| slow_cold_high | 240 | 32.5 | 64.7 | 6.6 | 0.165 | 1.429 | 66.9 | 10.34 |
| fast_hot_low | 120 | 40.6 | 87.5 | 2.8 | 0.271 | 1.303 | 61.2 | 11.92 |
| fast_hot_low | 240 | 50.4 | 76.1 | 8.6 | 0.200 | 1.303 | 63.0 | 10.12 |
| slow_fast_passives | 120 | 36.3 | 78.1 | 0.9 | 0.166 | 1.262 | 63.1 | 12.81 |
| slow_fast_passives | 240 | 46.5 | 68.0 | 3.0 | 0.116 | 1.262 | 64.0 | 10.74 |
| fast_slow_passives | 120 | 32.0 | 85.8 | 10.1 | 0.362 | 1.490 | 65.7 | 11.24 |
| fast_slow_passives | 240 | 36.8 | 71.5 | 0.6 | 0.264 | 1.489 | 69.2 | 10.14 |

The burst bench in the same run gave the figures below. on_ns runs from BEN rising until the laser current enters the band within 10% of its one level, and off_ns from BEN falling until the current leaves that band. Burst timing, the off current and the device rating hold their rows at every crossing. Where VDD is 1.98 V the rating figure is VDD itself, on the gate of the predriver's input device.

| Crossing | on_ns | off_ns | off_ua | rating_v |
|---|---|---|---|---|
| slow_cold_high | 2.285 | 0.661 | 5.944 | 1.980 |
| fast_hot_low | 3.157 | 0.823 | 6.875 | 1.620 |
| slow_fast_passives | 3.744 | 1.265 | 6.483 | 1.620 |
| fast_slow_passives | 2.099 | 0.530 | 6.634 | 1.980 |

The reach bench gave the figures below, the nominal run and the two mismatch samples that the run draws at each crossing. Every figure holds the row reach_240 of at least 1.6%. The least is at fast_hot_low, where full scale is lowest (10.02 mA).

| Crossing | reach.margin_pct | Two samples |
|---|---|---|
| slow_cold_high | 10.35 | 10.62, 11.70 |
| fast_hot_low | 4.79 | 5.27, 6.62 |
| slow_fast_passives | 7.12 | 8.65, 11.16 |
| fast_slow_passives | 10.62 | 10.49, 11.57 |

The core bench of the drawn core (`signoff sim benches/core_crossings.toml core --corner NAME`) gave core.edge_ps of 60.5, 72.8, 64.6 and 66.5 ps in the order of the table of section 1, against 200 ps.

## 3. Latch and threshold

The latch bench resolved within its row at every crossing, as listed below (`make crossings`, which runs `signoff sim benches/crossings.toml eye burst mon mon240 latch thr stability reach --corner CROSSINGS --samples 2`). The run also drew two mismatch samples of each bench, because the thr bench runs only with samples. The latch samples decided wrongly at 2 mV, as an untrimmed latch must where its offset exceeds 2 mV, and the nominal runs stand for the latch. The two thr samples are the same two draws at every crossing, so they show how the threshold moves between crossings and not its spread.

| Crossing | latch.resolve_ns | thr.threshold_ua, two samples |
|---|---|---|
| slow_cold_high | 0.594 | 115.78, 121.08 |
| fast_hot_low | 0.735 | 115.22, 123.23 |
| slow_fast_passives | 1.213 | 114.94, 121.36 |
| fast_slow_passives | 0.539 | 115.78, 121.97 |

## 4. Stability of the front end

The stability bench of the same run gave the figures below, the worst over the photocurrents of 0, 10 uA and 300 uA. A margin of 180 degrees is a loop whose gain stays below 1 at every frequency. Every figure holds the rows of the three corners.

| Crossing | booster_pm_deg | hold_pm_deg | clamp_bias_pm_deg | kick_vx_ns | kick_vr_ns | recovery_ns |
|---|---|---|---|---|---|---|
| slow_cold_high | 81.4 | 180 | 95.4 | 0.664 | 0.588 | 0.771 |
| fast_hot_low | 87.5 | 134.1 | 102.5 | 0.796 | 0.622 | 0.608 |
| slow_fast_passives | 85.6 | 180 | 98.4 | 0.563 | 0.594 | 0.813 |
| fast_slow_passives | 84.9 | 149.8 | 97.6 | 0.893 | 0.629 | 0.640 |

## 5. Monitor path

The mon and mon240 benches of the same run gave the figures below, with TRACK and DEC loaded as the top level loads them. Every row holds at every crossing. The bisection closes to 0.068 codes at 240 uA, so isolated_240 reads in steps of that size.

| Crossing | density_pct | follow_pct | isolated_240_codes | iso_ua | run7_ua | vx_zeros_v |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.38 | 0.11 | 0.342 | 119.46 | 119.92 | 1.471 |
| fast_hot_low | 0.11 | 0.11 | 0.410 | 120.97 | 120.84 | 1.137 |
| slow_fast_passives | 0.16 | 0.49 | 0.342 | 120.12 | 119.92 | 1.193 |
| fast_slow_passives | 0.33 | 0.11 | 0.068 | 119.86 | 120.25 | 1.397 |

Before the hold was timed from the data edge, the bench failed at slow_fast_passives because the hold came late there, and isolated_240 read 0.684 codes at slow_cold_high (design review, E9). A VCAS follower that put node A at 0.67 V at tt took isolated_240 to 0.684 codes again at slow_cold_high and fast_slow_passives, and was not kept (doc/notes/ld_bias.md section 8.4).
