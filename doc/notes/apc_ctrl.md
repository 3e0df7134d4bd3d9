# apc_ctrl design notes

## 1. Votes counted backwards

In the first RTL every decision moved the vote counter the wrong way, and the code stepped up on a burst of "above" decisions. The stepping testbench showed it. The increment was written as the literal 1'sd1, which is a one-bit signed value and reads as -1 when it is extended to 16 bits. The counter now adds and subtracts plain 1.

## 2. Load landing inside the first words of a burst

A load that waits for the synchronised BEN to be low can still be applied up to two words after BEN rises, because the synchroniser has not seen the rise yet. The DAC gates would then be on while the code changes. The load and the APC_EN change are now applied only while both synchroniser stages read BEN low. This leaves less than one word after the rise of BEN, which the R7 testbench allows and checks by sweeping the load across the burst start.

## 3. Vote counter width

With a counter that saturates at plus and minus 1023, a burst of 6000 "above" decisions followed by 3700 "below" decisions ends at -1023 and steps the code up against the burst's majority. The counter is 16 bits wide and saturates at its ends, which holds a full 125 us frame of strobed words (19,440). The long-burst testbench fails with an 11-bit counter and passes with 16 bits.
