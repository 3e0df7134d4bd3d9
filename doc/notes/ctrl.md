# Controller testbench notes

## 1. Testbench

benches/ctrl_tb.sv drives the real-number model (model/rodapc_model.sv with model/typical.params) and through it the controller RTL. The bit clock runs at 1.244 GHz, and BEN and TXD change 100 ps after its rising edge, as the data launch of the transmitter does. The reference current and the monitor fault are set in the model by hierarchical assignment. Every set-point is the lowest code whose one-level monitor current reaches I_ref, found by loading codes between bursts and reading the model's one-level current.

The checks are listed below. Each prints its name with pass or fail, and benches/ctrl.sh counts the failures.

| Check | Stimulus | Passes when |
|---|---|---|
| settle_60, settle_120, settle_180, settle_240 | preset four codes below the set-point, bursts of 128 PRBS7 bits with 32-bit gaps | the code first steps down within six bursts, from the set-point or above |
| hold_60, hold_120, hold_180, hold_240 | six more such bursts | the code stays within one code of the set-point after every burst |
| sat_hi | I_ref 300 uA, preset 125, four bursts of 96 ones | codes 126, 127, 127, 127 with SAT_HI asserted and SAT_LO not |
| sat_lo | I_ref 2 uA, preset 2, four bursts | codes 1, 0, 0, 0 with SAT_LO asserted and SAT_HI not |
| load_between_bursts | CODE_LD raised with code 100 in the fifth word of a burst | no code change inside the burst after its first word, and code 100 after the gap |
| enable_between_bursts | APC_EN lowered in one burst and raised in a later one, every decision below | codes 61, 61, 61, 62 from a preset of 60, and no change inside a burst |
| long_burst_above_first | 240 strobed words above, then 160 below, in one burst | one step down |
| long_burst_below_first | 240 strobed words below, then 160 above | one step up |
| reset_mid_burst | decisions above, RST_N low for two words inside the burst, then decisions below | CODE 0, SAT_LO asserted and ARM low during the reset, no step after that burst, one step up after the next |
| ben_glitch | BEN high for seven bits, starting at each bit of the word in turn | ARM never rises and the code stays at 64 |
| mon_open | monitor open from a preset of 118 at I_ref 120 uA, thirteen bursts | one step up a burst to 127, held, with SAT_HI asserted |
| fast_from_0 | FAST high, load of 0 at 240 uA, a first burst of 1,024 PRBS7 bits and two bursts of 128 | the code within one of the set-point after each of the three bursts |
| fast_from_127 | the same with a load of 127 at 60 uA | the same |
| fast_six_steps | the search burst of fast_from_0 | six code changes inside the burst, of 32, 16, 8, 4, 2 and 1 |
| fast_low_frozen | FAST low, load of 10 at 240 uA, a burst of 256 PRBS7 bits | no code change inside the burst, and code 11 after it |
| eol_after_load | EOL_TH 100, a step down from 100, then a load of 98 and six bursts that step up | EOL stays low up to code 104 |
| eol_fourth | from 104, bursts that step down, up, down, up, down | EOL low after the third counted burst and high after the fourth |
| eol_release | five bursts down to 98, then four bursts with no decision | EOL high after the third burst at 98 and low after the fourth |
| eol_dither | from 98, one step up, then four pairs of bursts up and down between 99 and 100 | EOL stays low |
| eol_mon_open | the bursts of mon_open, with EOL_TH 127 | EOL low after the twelfth burst and high after the thirteenth, the fourth at 127 |
| eol_reset | RST_N low for two words after mon_open | EOL high before the reset, low during it and after it |

A reset clears APC_EN in the controller, and APC_EN is taken again only while the synchronised BEN is low. The burst during which the reset is released therefore takes no step, and reset_mid_burst expects none.

The alarm checks step the code with bursts of 96 ones at 300 uA (every decision below, one step up) or at 2 uA (one step down), and hold it with bursts of 32 zeros, which take no decision. Each burst counts by the code it ran at, so eol_fourth counts from the burst after the step down that settles the loop. The fast-start checks reuse the set-points that the settle checks found. The model's DAC follows the code whenever BEN is high, as the bit gates of ld_core do, so the search's steps reach the light inside the burst.

The model holds WCLK low while RST_N is low, so the controller sees no clock edge in reset and is reset only by the falling edge of RST_N. The testbench held RST_N low from time zero, where Icarus gives no edge, and the controller had never been reset: every output became known through the loads of the first check, except EOL, which stayed unknown until the alarm's first count and failed settle_60 and hold_60. The testbench (and model/model_tb.sv) now start with RST_N high and pull it low after 10 ps.

Icarus's $isunknown reads a concatenation as unknown even when every bit is known, which failed all eight settle and hold checks in one run. The testbench tests the outputs for X and Z with a reduction XOR instead.

A check that prints no result counts as failed. If the simulation does not print its closing line (a time-out after 60 us, a $fatal of the model, or a crash), or if a check line is unlisted, repeated or unreadable, the script exits non-zero and prints no `failures` figure.

## 2. Results

`signoff sim signoff/rodapc.toml ctrl --corner tt --out build/ctrl13/ctrl1` gave `failures = 0` and `unknowns = 0`, with all 27 checks passing. The same bench outside signoff took 1 min 41 s of CPU (build/ctrl13/t3), against 1 min 25 s for the 17 checks before the alarm and fast start. Every check that was there before printed the same line as before.

Settling is at the limit with the present model parameters. The model's latch offset (offset_ua, 1 uA) puts the decision threshold above the set-point, so at 120, 180 and 240 uA the code climbs one code past the set-point and first steps down after the sixth burst. At 60 uA it steps down after the fifth.

## 3. Slips

Each check was run once against a copy of the RTL carrying the slip it guards against (`make ctrl-slips`, patches in tests/cases/ctrl_slips/). The table lists the checks that failed on each copy, from a run of the target on a scratch copy of the tree (build/ctrl13/sliptree). Every check failed on its own slip, and the unpatched RTL passes all of them. The slips of the code counter were mended for the RTL of this pass, which computes the step once for the counter and the alarm, and they plant the same slips as before.

| Slip | Checks failed |
|---|---|
| settle_polarity (DEC read inverted) | all four settle checks, every other check except ben_glitch, load_between_bursts and fast_six_steps |
| hold_double_step (step of two codes) | all four hold checks, sat_hi, sat_lo, fast_from_127, fast_low_frozen, enable_between_bursts, both long-burst checks, reset_mid_burst, mon_open, and every alarm check except eol_release |
| sat_hi_wrap (no ceiling) | sat_hi, mon_open, eol_mon_open, eol_reset |
| sat_lo_wrap (no floor) | sat_lo |
| load_at_once (load not held off by BEN) | load_between_bursts |
| enable_at_once (APC_EN taken at every word) | enable_between_bursts, reset_mid_burst |
| votes_8_bits (vote counter of 8 bits) | long_burst_above_first, long_burst_below_first |
| arm_without_reset (ARM not cleared by reset) | reset_mid_burst |
| arm_on_first_word (ARM without the second BEN sample) | ben_glitch (ARM rose for seven of the eight glitches) |
| ceiling_126 (counter stops at 126) | sat_hi, mon_open, eol_mon_open, eol_reset |
| search_half_range (first search step of 16) | fast_from_0, fast_from_127, fast_six_steps |
| search_five_steps (search ends after five steps) | fast_from_0, fast_six_steps |
| search_without_fast (a load starts the search with FAST low) | fast_low_frozen and every check that loads a code, 25 in all |
| eol_on_third (alarm on the third burst) | eol_fourth, eol_mon_open |
| eol_count_kept (a burst below EOL_TH does not restart the count) | eol_dither |
| eol_release_early (released at EOL_TH - 1) | eol_release |
| eol_without_saturation (code 127 counts only once settled) | eol_mon_open, eol_reset |
| eol_without_reset (EOL given a starting value in place of its reset) | eol_reset |
| eol_load_settled (a load keeps the settled state) | eol_after_load, eol_fourth |

The nineteen runs took 1842 s in all on two cores.

The planted fault tests/faults/code_without_reset.patch, mended for the new RTL and run the same way on a copy (build/ctrl13/faultchk), gave `unknowns = 432` and `failures = 1` (reset_mid_burst), so it still fails ctrl_reset.
