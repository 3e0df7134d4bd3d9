# apc_ctrl design notes

## 1. Votes counted backwards

In the first RTL every decision moved the vote counter the wrong way, and the code stepped up on a burst of "above" decisions. The stepping testbench showed it. The increment was written as the literal 1'sd1, which is a one-bit signed value and reads as -1 when it is extended to 16 bits. The counter now adds and subtracts plain 1.

## 2. Load landing inside the first words of a burst

A load that waits for the synchronised BEN to be low can still be applied up to two words after BEN rises, because the synchroniser has not seen the rise yet. The DAC gates would then be on while the code changes. The load and the APC_EN change are now applied only while both synchroniser stages read BEN low. This leaves less than one word after the rise of BEN, which the R7 testbench allows and checks by sweeping the load across the burst start.

## 3. Vote counter width

With a counter that saturates at plus and minus 1023, a burst of 6000 "above" decisions followed by 3700 "below" decisions ends at -1023 and steps the code up against the burst's majority. The counter is 16 bits wide and saturates at its ends, which holds a full 125 us frame of strobed words (19,440). The long-burst testbench fails with an 11-bit counter and passes with 16 bits.

## 4. Step landing inside the next burst after a short gap

The end-of-burst step was taken at the first word clock after the synchronised BEN fell, whatever the first synchroniser stage held. After a gap of one word that edge was the one at which the synchronised BEN rose again, so the next burst started with its DAC gates on while the code changed. The frozen testbench (gaps of one, two and three words, and a load raised in each of the first four words of a burst) shows it. Compiled in Icarus against the RTL of the last commit it failed 3 of its 18 checks, every failure a step after a one-word gap that changed the code as the synchronised BEN rose. Loads were already held off by the change of section 2.

Every change of the code, a step or a load, now waits for an edge at which both synchroniser stages read BEN low, so the synchronised BEN is low on either side of the change. A burst leaves a step due, and the step is taken at the first such edge. A gap of one word never shows two low samples, so the step of the burst before it waits for the next gap and the votes of both bursts add up into one step. A load pending at that edge takes precedence and clears the votes. In gaps of two words or more the step comes three word clocks after BEN falls, as before. The results are listed below.

| Case (frozen testbench) | RTL of the last commit | Present RTL |
|---|---|---|
| Two bursts below, gap of 1 word | two steps, the second as the synchronised BEN rises | one step, in the gap after the second burst |
| Two bursts below, gap of 2 or 3 words | two steps, both in gaps | two steps, both in gaps |
| Load in word 0 to 3 of a burst | applied in the next gap | applied in the next gap |
| Checks failed | 3 of 18 | 0 of 18 (`make test-rtl`) |
