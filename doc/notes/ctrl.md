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
| mon_open | monitor open from a preset of 118 at I_ref 120 uA, twelve bursts | one step up a burst to 127, held, with SAT_HI asserted |

A reset clears APC_EN in the controller, and APC_EN is taken again only while the synchronised BEN is low. The burst during which the reset is released therefore takes no step, and reset_mid_burst expects none.

Icarus's $isunknown reads a concatenation as unknown even when every bit is known, which failed all eight settle and hold checks in one run. The testbench tests the outputs for X and Z with a reduction XOR instead.

A check that prints no result counts as failed. If the simulation does not print its closing line (a time-out after 60 us, a $fatal of the model, or a crash), or if a check line is unlisted, repeated or unreadable, the script exits non-zero and prints no `failures` figure.

## 2. Results

`signoff sim signoff/rodapc.toml ctrl --corner tt --out build/ctrlwork/4` gave `failures = 0` and `unknowns = 0`. The whole bench, reset test included, took 1.3 CPU minutes.

Settling is at the limit with the present model parameters. The model's latch offset (offset_ua, 1 uA) puts the decision threshold above the set-point, so at 120, 180 and 240 uA the code climbs one code past the set-point and first steps down after the sixth burst. At 60 uA it steps down after the fifth.

## 3. Slips

Each check was run once against a copy of the RTL carrying the slip it guards against (`make ctrl-slips`, patches in tests/cases/ctrl_slips/). The table lists the checks that failed on each copy. Every check failed on its own slip, and the unpatched RTL passes all of them.

| Slip | Checks failed |
|---|---|
| settle_polarity (DEC read inverted) | all four settle checks, every other check except ben_glitch and load_between_bursts |
| hold_double_step (step of two codes) | all four hold checks, sat_hi, sat_lo, enable_between_bursts, both long-burst checks, reset_mid_burst, mon_open |
| sat_hi_wrap (no ceiling) | sat_hi, mon_open |
| sat_lo_wrap (no floor) | sat_lo |
| load_at_once (load not held off by BEN) | load_between_bursts |
| enable_at_once (APC_EN taken at every word) | enable_between_bursts, reset_mid_burst |
| votes_8_bits (vote counter of 8 bits) | long_burst_above_first, long_burst_below_first |
| arm_without_reset (ARM not cleared by reset) | reset_mid_burst |
| arm_on_first_word (ARM without the second BEN sample) | ben_glitch (ARM rose for seven of the eight glitches) |
| ceiling_126 (counter stops at 126) | sat_hi, mon_open |

The ten runs took 12.7 CPU minutes in all.

The planted fault tests/faults/code_without_reset.patch, run the same way on a copy, gave `unknowns = 432` and `failures = 1` (reset_mid_burst), so it still fails ctrl_reset.
