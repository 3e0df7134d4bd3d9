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

## 5. Ports

The ports of apc_ctrl are listed below in the order of the module, which the d_cosim vectors of spice/apc_ctrl_cosim.sp and flow/routed_wrapper.v follow. FAST, EOL_TH and EOL are the ports of the end-of-life alarm and fast start.

| Port | Direction | Function |
|---|---|---|
| wclk | input | Word clock from strobe_gen, one eighth of the bit clock |
| rst_n | input | Reset, asserted low, asynchronous assert, released through two flops |
| ben | input | Burst enable, through two synchroniser flops |
| fired, dec | input | Strobe of the word and the latch decision (1 above), sampled once a word |
| code_ld, code_in[6:0] | input | Load request and the code to load, taken between bursts |
| apc_en | input | Loop enable, taken between bursts |
| fast | input | Fast start, through two synchroniser flops, taken between bursts |
| eol_th[6:0] | input | End-of-life threshold, static while the loop runs |
| arm | output | Strobe enable, one word after the synchronised BEN |
| code[6:0] | output | Modulation code |
| sat_hi, sat_lo | output | Code at 127 or at 0 |
| eol | output | End-of-life alarm |

## 6. End-of-life alarm

A laser that ages needs more modulation current for the same light, so the loop's code climbs. The alarm judges the code that each burst ran at. It counts consecutive bursts at or above EOL_TH, and asserts EOL on the fourth. A burst counts only once the loop has stepped down since the last reset, load, search start or rise of APC_EN, so that a climb toward the set-point after any of those raises no alarm. A burst at code 127 counts at once, so an open MON pin, which drives the code to 127 with no step down, raises EOL on the fourth burst at 127. EOL is released on the fourth consecutive burst at or below EOL_TH - 2, and cleared by reset.

The alarm is updated at the edge of the end-of-burst step, three word clocks after BEN falls, from the code register before the step. Only bursts that leave a step due are counted, and only while the loop is enabled. A load or a search start restarts both counts and the settled state, and leaves EOL as it was. A burst that is deferred by a one-word gap adds to the next, as its votes do. The registers are listed below.

| Register | Width | Function |
|---|---|---|
| settled | 1 | The loop has stepped down since the last restart |
| high_bursts | 2 | Consecutive counted bursts at or above EOL_TH, up to 3 |
| low_bursts | 2 | Consecutive bursts at or below EOL_TH - 2, up to 3 |
| eol | 1 | The alarm |

Two codes of hysteresis keep a loop that dithers between EOL_TH - 1 and EOL_TH from toggling the alarm either way. With EOL_TH at 0 or 1 no code lies at or below EOL_TH - 2, so EOL is released only by reset. A load far above the set-point and above EOL_TH steps down in its first burst and counts from the next, so four bursts of the descent can raise EOL before the code falls below EOL_TH. Loads should therefore be made below the expected set-point, as for normal start-up.

## 7. Fast start

With FAST high, the first burst after reset or a load in which the loop is enabled runs a successive approximation. The code is set to mid-scale (64) in the gap before it, when the load is applied or at the first gap after reset release, so it is at 64 when BEN rises. CODE_IN is not used while FAST is high. Inside the burst, after each group of eight decisions the code steps by 32, 16, 8, 4, 2 and 1 in the direction of the group's majority, one down for a majority above. Any code is then within one step of the result, which is odd. A tie of four against four holds the code, because a tie puts the code at the threshold already and the smaller steps that follow still reach either side. The search burst takes no end-of-burst step, and from the next burst the loop steps once a burst as before.

The search reads its decisions two words after they are sampled (pipeline stage 1), and not four as the vote counter does. That still discards every strobe taken after BEN falls, because such a strobe is sampled at least 2.4 ns after BEN fell and the synchronised BEN is then low two edges later. After each step three samples are ignored. Two of them were strobed on the old code (the one in stage 0 and the one sampled at the step edge), and the third was strobed 3.2 ns after the change, while the DAC gates of ld_core recharge from VBD (burst_on is 2.4 ns at ff_hot and 4.4 ns at ss_cold) and the monitor settles. The next strobe comes 9.6 ns after the change. With every word strobed, a group therefore takes eleven words after the first, and with PRBS7, where half the words end in a one, the six groups take about 118 words (944 bits) from BEN rising. In the closed-loop run of the transistors at tt (doc/notes/model.md section 15.4) the steps showed at bits 150, 278, 421, 549, 669 and 781 of the burst. A first burst shorter than that leaves the search where it stopped, and the loop continues from there one step a burst. The registers are listed below.

| Register | Width | Function |
|---|---|---|
| fast_mode | 1 | FAST, taken between bursts like APC_EN |
| fresh | 1 | No enabled burst since the last reset or load |
| primed | 1 | Code set to 64, waiting for the burst |
| searching, search_burst | 1, 1 | Search running, and the burst in which it runs |
| search_step | 3 | Steps taken, 0 to 6 |
| group_count, group_above | 3, 4 | Decisions of the group and how many read above |
| settle | 2 | Samples still ignored after a step |

This is the one case where the code changes while the synchronised BEN is high. With FAST low, none of these registers acts and the controller behaves exactly as before, which the unchanged checks of the controller testbench and of the RTL testbenches show.

## 8. Setup of the alarm

The first alarm judged the code after the step. Its path ran from the vote counter through the sign test and the step's increment into the comparator with EOL_TH, and the flow missed setup by 0.395 ns at the slow corner (build/ctrl13/flowtry). Judging the same code one word later from the code register met setup with +0.178 ns, but put the update four word clocks after BEN falls, at the very end of a 32-bit gap, where a testbench that reads EOL after the gap could miss it. The alarm now judges the code each burst ran at, at the step edge, which keeps the adder out of the path and the update inside the gap. The flow then met setup with +0.054 ns, on the path from the BEN synchroniser into the code register (section 5 of the flow notes).
