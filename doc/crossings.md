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

The eye bench at both operating points gave the figures below (`signoff sim benches/crossings.toml eye burst --corner CROSSINGS -j 4`). Every edge and jitter figure holds its row. The tail node at iref 240 falls below the DAC units' knee of about 0.22 V at slow_cold_high and slow_fast_passives, and the latter is kept as the row tail_passive of benches/crossings.toml, which is open.

| Crossing | iref | rise_ps | fall_ps | dj_ps | tail_v | vh_v | gate_edge_ps |
|---|---|---|---|---|---|---|---|
| slow_cold_high | 120 | 26.8 | 85.1 | 11.8 | 0.268 | 1.427 | 63.7 |
| slow_cold_high | 240 | 30.8 | 70.1 | 6.4 | 0.177 | 1.427 | 66.4 |
| fast_hot_low | 120 | 37.2 | 92.6 | 5.8 | 0.295 | 1.300 | 60.4 |
| fast_hot_low | 240 | 47.5 | 79.4 | 12.0 | 0.222 | 1.300 | 62.1 |
| slow_fast_passives | 120 | 33.1 | 83.2 | 2.6 | 0.192 | 1.256 | 62.6 |
| slow_fast_passives | 240 | 41.5 | 69.8 | 3.4 | 0.136 | 1.256 | 63.8 |
| fast_slow_passives | 120 | 29.8 | 94.6 | 7.7 | 0.388 | 1.491 | 64.7 |
| fast_slow_passives | 240 | 33.9 | 78.5 | 0.6 | 0.284 | 1.491 | 68.0 |

The burst bench in the same run gave the figures below. Burst timing and the off current hold their rows at every crossing. The device rating passes 1.98 V wherever VDD is 1.98 V, for the reason given in doc/notes/ld_bias.md section 2.3, and that row is open.

| Crossing | on_ns | off_ns | off_ua | rating_v |
|---|---|---|---|---|
| slow_cold_high | 2.244 | 0.294 | 5.589 | 2.045 |
| fast_hot_low | 2.635 | 0.316 | 6.297 | 1.701 |
| slow_fast_passives | 4.112 | 0.455 | 5.889 | 1.706 |
| fast_slow_passives | 2.298 | 0.232 | 6.126 | 2.030 |

The core bench of the drawn core (`signoff sim benches/core_crossings.toml core --corner NAME`) gave core.edge_ps of 65.5, 78.3, 65.7 and 73.5 ps in the order of the table of section 1, against 200 ps.

## 3. Latch and threshold

The latch bench resolved within its row at every crossing, as listed below (`signoff sim benches/crossings.toml latch thr --corner CROSSINGS --samples 2 -j 2`). The run also drew two mismatch samples of each bench, because the thr bench runs only with samples. The latch samples decided wrongly at 2 mV, as an untrimmed latch must where its offset exceeds 2 mV, and the nominal runs stand for the latch. The two thr samples are the same two draws at every crossing, both above the mean of the 30 samples at tt, so they show how the threshold moves between crossings and not its spread.

| Crossing | latch.resolve_ns | thr.threshold_ua, two samples |
|---|---|---|
| slow_cold_high | 0.659 | 127.7, 133.1 |
| fast_hot_low | 0.678 | 132.6, 137.6 |
| slow_fast_passives | 1.250 | 129.7, 138.5 |
| fast_slow_passives | 0.486 | 129.8, 132.0 |

## 4. Monitor path

The mon bench gave the figures below (`signoff sim benches/crossings.toml mon --corner CROSSINGS -j 4`), with STB loaded as the top level loads it. At slow_fast_passives the bench failed, because the threshold of the isolated one lay above its bracket of 8% over the reference: the hold comes late there, as it does at ss_cold (follow 7.97%), and a following zero pulls the held level down. isolated_240 misses at slow_cold_high, as at ff_hot, because the strobe path is fast at high VDD. Both cases stay open under hold_tracking in signoff/pending.

| Crossing | density_pct | follow_pct | isolated_240_codes | iso_ua | run7_ua | vx_zeros_v |
|---|---|---|---|---|---|---|
| slow_cold_high | 0.27 | 0.98 | 0.684 | 119.66 | 119.99 | 1.009 |
| fast_hot_low | 0.32 | 1.62 | 0.479 | 121.69 | 121.30 | 0.836 |
| slow_fast_passives | no figure | no figure | no figure | | | |
| fast_slow_passives | 0.05 | 0.16 | 0.273 | 119.46 | 119.53 | 1.000 |

At fast_hot_low the lvt cascode XNCC of mon_fe stays in saturation in zeros, 82 mV above its saturation voltage at 240 uA, and the lowest VX in zeros at 240 uA is 0.852 V against VR at 1.210 V (a copy of the mon deck's first run with those voltages saved, recorded in doc/notes/mon_fe.md). The clamp therefore has nothing to correct there.
