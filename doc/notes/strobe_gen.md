# strobe_gen design notes

## 1. Counter held in reset

The first netlist never counted. The strobe_gen block bench (PRBS7 clock and data, 30 fF on STB) at tt showed all four counter flops at zero long after RST_N was released. The reset buffer was two inverters, so the flops' active-high clear followed RST_N itself and was asserted for the whole run. A single inverter now makes the clear from RST_N.

## 2. Hold delay too long at the slow corner

With a four-inverter buffer after the strobe flop, STB reached the 30 fF load 283 ps after CLK at tt and 421 ps at ss_cold. The strobe flop alone takes 87 ps (tt) to 122 ps (ss_cold), and every inverter added about 50 ps at tt, all of it scaling by about 1.5 at ss_cold. A hold that late lets the following zero pull the monitor signal of an isolated one down. The buffer was cut to two wider inverters behind a short res_high_po section, and the strobe flop got a wider output inverter. The delay is now 203 ps at tt, 280 ps at ss_cold and 163 ps at ff_hot.

This is still a CMOS chain with a fixed 100 ps launch offset to match, so it cannot follow the predriver at every corner. The target (100 ps plus the driver delay) is about 220 ps at tt if the driver takes 120 ps. The chain is set early at tt on purpose, because an early hold only shortens the settling time a little, while a late hold reads the next bit. It must be checked against ld_predrv and ld_core once they exist, and a replica of the predriver stage is the next step if ss_cold comes out late.

## 3. Open checks

The self-correcting feedback (D2 = Q1 and (Q0 or Q2)) was checked on the logic alone, with every one of the 16 states returning to the eight-state cycle. No SPICE run has started the counter from an illegal state yet.
