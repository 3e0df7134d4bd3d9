.. ------------------------------------------------------------------
.. design_review.rst  findings against the plan and their coverage
.. ------------------------------------------------------------------

====================================
rodapc design review of the plan
====================================

1. Findings before design
=========================

The plan was read by reviewers who had no part in it, working concrete
cases by hand calculation. Every finding below was fixed in the plan before
the circuits were drawn, and no requirement was eased. The table gives the
failing case, its severity, the fix and the test or run of this project
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A strobe on the gated high phase of CLK left the StrongARM 0.40 ns
       before its reset, and a following zero moved Vx by 43 mV within
       250 ps of the strobe, so decisions near the set-point went stale or
       followed the data.
     - Blocks apc_settle and apc_setpoint
     - Track-and-hold on Vx and VR opened by the strobe, and a strobe two
       bits long, so the latch regenerates on held inputs for 1.6 ns.
     - latch bench through the real strobe_gen at every corner (row latch);
       apc bench at every corner (row apc_setpoint).
   * - R2
     - A 1.8 V follower on a 1.62 V supply cannot make the predriver rail
       VH of about 1.05 V at ss_cold, so the tail node falls, the DAC units
       leave saturation and the code runs to 127.
     - Blocks rise, fall, jitter and apc_setpoint at ss_cold
     - VH from a native nfet_03v3_nvt follower.
     - eye bench prints vh_v, tail_v and cascode_v at every corner and
       iref (rows rise, fall and jitter at iref 240 and ss_cold).
   * - R3
     - Monitor settling left out the laser pole and took Vx at 30 fF
       against 4 kohm, so an isolated one read 5 to 8% low and over two
       codes at 240 uA.
     - Blocks density, model_settle and apc_settle
     - Settling budgeted in codes with the laser pole included, the hold one
       bit after the laser edge, cascoded sinks and R of 2 kohm.
     - mon bench at every corner (row density) and the project row
       isolated_240 (half a code at 240 uA).
   * - R4
     - Bias cancellation sized for the MON pole was budgeted at 0.4% and
       is really 2.6%, which fails the spread row at 8.3%.
     - Blocks spread or density
     - Bias of about 150 uA matched to 0.5% behind cascodes, rebudgeted at
       0.9%, spread 6.2% at three sigma.
     - thr bench with 30 mismatch samples (row spread).
   * - R5
     - During zeros and gaps Vx falls up to 0.96 V below VR, so the
       reference sink leaves saturation and the next one starts from a
       saturated state.
     - Margin at 240 uA
     - Clamp of Vx within 0.3 V of VR, VR near 1.0 V, R of 2 kohm.
     - mon bench prints vx_zeros_v and vx_gap_v at 240 uA.
   * - R6
     - At a burst start 142 unit gates draw up to 2.5 pC from VBD and VBP,
       which a weak mirror restores in over 12 ns.
     - Blocks burst_on
     - Diode branches of at least 1.6 mA and 0.8 mA for VBD and VBP.
     - burst bench at ff_hot (rows burst_on, burst_off, off_current) and the
       project rows burst_on_cold and burst_off_cold at ss_cold.
   * - R7
     - CODE_LD or APC_EN inside a burst changes the DAC with its gates on,
       and an unsynchronised load can split the code flops.
     - Corrupts a burst
     - Both synchronised and applied only while the synchronised BEN is
       low; a load clears the votes.
     - Icarus test of apc_ctrl with loads in mid-burst and at the
       end-of-burst edge (tests/test_apc_ctrl.py).
   * - R8
     - The CI aim of 30 minutes did not close with the flow on the
       critical path.
     - Misses the aim
     - CI co-simulates apc_ctrl from its RTL; the routed netlist runs as a
       recorded make target.
     - Wall time of the whole CI run in the README.
   * - L1
     - With MON open every decision reads below and the code climbs to 127,
       shown only by SAT_HI.
     - Lesser
     - SAT_HI at 127; the end-of-life alarm must cover the case later.
     - Saturation in the Icarus tests, and the closed-loop run with MON
       open (make apc-mon-open), which reached code 127 with SAT_HI at tt
       (doc/notes/apc_loop.md section 6).
   * - L2
     - The predriver edge at the switch gates was 94 to 110 ps at ss_cold
       against a 90 ps budget.
     - Lesser
     - Stage 2 at about 130 ohm and 4.5 mA.
     - eye bench prints gate_edge_ps.
   * - L3
     - StrongARM kickback becomes a systematic offset unless VR has the
       impedance of Vx.
     - Lesser
     - Kickback taken on both sides alike by the hold stage, VR's replica
       matched to Vx.
     - thr bench at typical without mismatch prints the threshold.

2. Findings of a second reading
===============================

A second reading of the plan, also by hand, found four more cases. Each
held for the plan as written and is fixed as follows.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The hold came after the strobe-gate delay plus a replica of the
       driver delay, about 80 ps after the laser edge at ss_cold, so a
       following zero pulled an isolated one about 8% low while a following
       one did not. The density row compares two ones that are both
       followed by a zero and cannot see it.
     - Set-point follows mark density
     - The strobe flop drives STB directly, so the whole delay from CLK to
       the hold, strobe gate included, is matched against the real
       driver's delay to the laser. The hold still moves by about 80 ps
       across corners, which signoff/pending lists.
     - mon bench prints follow_pct (a one followed by a one against a run of
       seven), held to 4% at every corner by the project row follow; the
       model's density row is listed as not built.
   * - S2
     - Kit transmission gates with Vx near 1.0 V and VDD at 1.62 V are both
       below threshold, so the hold capacitor follows Vx with a time
       constant of nanoseconds at ss_cold.
     - Blocks density at ss_cold
     - Track through native nfet_03v3_nvt switches, counted as a fourth
       settling pole.
     - mon and latch benches at ss_cold.
   * - S3
     - A vote counter saturating at 1023 can step the code against the
       majority of a long burst whose decisions change sign.
     - Set-point follows the end of a burst
     - A 16-bit signed vote counter, wide enough for a frame of ones.
     - Icarus test with 6,000 decisions above followed by 3,700 below.
   * - S4
     - The hold capacitor, the latch input and a wide common gate load Vx
       with about 75 fF against the 31 fF that the 70 ps pole allows, so an
       isolated one reads over three codes low at 240 uA.
     - Blocks isolated_240 and model_settle
     - Matched source followers isolate the hold stage and latch from Vx
       and VR, and the budgets are recounted with them. The common gate
       was also cascoded, which brought the MON pole from 154 ps to about
       95 ps.
     - mon bench, project row isolated_240 (met at tt and ss_cold, open at
       ff_hot and listed).

3. Changes to the plan made during design
=========================================

The circuits depart from the plan where simulation showed the plan could
not meet its rows. The changes below alter the architecture, and section 4
gives the findings of their own review.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Block
     - Change
     - Reason and record
   * - mon_fe
     - NMOS common gate at MON, with the bias sunk at MON and the
       reference copied at VX, in place of the PMOS common gate.
     - The PMOS common gate could not reach the MON pole at a bias that
       keeps the cancellation error within the spread budget
       (doc/notes/mon_fe.md).
   * - mon_latch
     - Matched native source followers and native track switches ahead of
       the hold capacitors, and an lvt PMOS input pair.
     - Cases S2 and S4, and no overdrive for an NMOS pair at the
       followers' level (doc/notes/mon_latch.md).
   * - strobe_gen
     - The strobe flop drives STB without a buffer chain, so the hold
       follows the laser edge more closely over corners.
     - Case S1 (doc/notes/strobe_gen.md).
   * - ld_core
     - Pre-bias units on the laser cascode's source, and lvt switches
       between VBD or VBP and the unit gates.
     - Run-length jitter and a slow burst start at ss_cold
       (doc/notes/ld_core.md).
   * - apc_ctrl
     - A 16-bit signed vote counter, and loads and APC_EN applied only
       while both BEN synchroniser stages read low.
     - Cases S3 and R7 (doc/notes/apc_ctrl.md).
   * - ld_core
     - Drawn by layout/ld_core.py. The DAC unit is two 3 um fingers of the
       same W and L, the wire estimates on T, A and B are gone, and the
       benches simulate the extraction with parallel fingers merged.
     - Layout, extraction and edges in doc/notes/ld_core_layout.md. The
       units stay repeated instances, and a merged device draws one
       mismatch value per bit at the sigma of its total area.
   * - ld_bias
     - A 5 V cascode over the VCAS sink, and the VBD diode built from
       copies of the two-finger DAC unit.
     - Finding D2 and the unit change of ld_core (doc/notes/ld_bias.md).

4. Review of the changes made during design
===========================================

The changes of section 3 were read by a reviewer who had no part in them,
working concrete cases by hand with the kit's model parameters. Where the
reviewer's count needed a measurement, the project's benches made it (the
burst bench for D2, the thr bench split by group for D1, the block benches
at the crossings for D11). No requirement was eased. The table gives each
finding with the fix made in the circuits and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The spread budget counted a few mV of offset for the followers and
       the latch together. With the kit's own coefficients the native
       followers carry about 3.1 uA of threshold sigma and the lvt input
       pair about 2.9 uA, each near the 3.15 uA allowed for all.
     - Blocks the spread row
     - Not fixed. Eight variants of the comparator input and the bias
       were judged with 30 samples each (doc/notes/mon_latch.md section
       3). The best, nfet_01v8 followers in deep n-well with a larger lvt
       pair, reached 0.0250 but left isolated_240 at 1.3 codes and follow
       at 7% and was not kept. The row stays open.
     - thr bench, 30 samples at tt (locked row spread), and the split by
       group recorded in doc/notes/mon_fe.md.
   * - D2
     - VCAS, the drain of the 1.8 V sink XNF, sat at 1.92 V in bursts at
       ss_cold and reached 2.02 V just after BEN fell.
     - Device rating
     - A 5 V cascode XKF over XNF, and a 25 uA bleed that holds the first
       predriver stage below VDD. What still passes 1.98 V at ff_hot is a
       40 ps kick of the bit-gate logic of ld_core at the BEN edges, so
       the row stays open.
     - burst bench prints burst.rating_v, the highest voltage across any
       two terminals of every 1.8 V device of ld_core, ld_bias and
       ld_predrv, held to 1.98 V at every corner by the project row
       rating.
   * - D3
     - CI took 35 minutes, with the three closed-loop runs starting about
       10 minutes in and a DAC search of 15 transients.
     - Misses the CI aim
     - The lock starts with the longest rows, the DAC search uses
       operating points and the 20 ps step ceiling is kept to the bursts.
     - Wall and CPU time of the whole CI run in the README.
   * - D4
     - The mon bench loaded STB with the latch alone, while the top level
       adds 10 fF of wire, so the hold came about 14 ps later in the
       transmitter than in the bench.
     - Hides part of the hold error
     - Every bench with STB loads it as the top level does.
     - mon, thr and latch benches.
   * - D5
     - A code load could land inside the preamble, and an end-of-burst step
       after a gap of under three words landed in the next burst with the
       DAC gates on.
     - Corrupts a burst start
     - The code reaching the DAC is frozen while the synchronised BEN is
       high, and a step or load waits for the gap.
     - Icarus test apc_ctrl_frozen_tb (gaps of one, two and three words,
       a load at each of the first four words of a burst).
   * - D6
     - The spread is fixed in uA, so at a 60 uA reference it is about twice
       the percentage at 120 uA.
     - Lesser
     - Recorded for the datasheet.
     - make spread-record (30 samples at 60 and 240 uA at tt).
   * - D7
     - The Vx clamp does not act at tt and ff_hot, and the lvt cascode
       XNCC is near triode in zeros at the fast, hot, low-supply crossing.
     - Lesser
     - None needed. At the fast, hot, low-supply crossing XNCC stays
       82 mV above its saturation voltage at 240 uA, and the lowest VX in
       zeros is 0.852 V against VR at 1.210 V.
     - mon bench at the fast, hot, low-supply crossing (doc/crossings.md).
   * - D8
     - With IBIAS absent the monitor is unbiased and decisions follow the
       latch's offset, so the code can drift to 127.
     - Lesser
     - Recorded. The end-of-life alarm must cover it.
     - make apc-ibias-absent, which reached code 127 with SAT_HI at tt
       (doc/notes/apc_loop.md section 6).
   * - D9
     - The strobe_gen flops are dynamic, so a stopped bit clock can leave
       STB stuck.
     - Lesser
     - CLK must run while RST_N is high, as the datasheet states.
     - make stopped-clock, recorded in doc/notes/strobe_gen.md.
   * - D10
     - Kit devices with m= get one mismatch draw at the sigma of a single
       copy, so matching judged through them reads too good.
     - Lesser
     - Devices whose matching is judged use nf or repeated instances.
     - burst, eye, power and apc benches with the mirrors of ld_bias
       as nf devices or repeated instances (doc/notes/ld_bias.md section
       3), and the DAC units repeated in ld_core.
   * - D11
     - At the passive crossing the hold came late (follow 3.54%) and the
       tail node fell to 0.13 V at 240 uA, and at the slow, cold,
       high-supply crossing isolated_240 read 0.684 codes.
     - Lesser
     - Not fixed. No hold path that tracks the driver is built
       (doc/notes/strobe_gen.md section 4), and a VH replica foot gated
       from VBN raised the tail only to 0.199 V with more jitter
       (doc/notes/ld_bias.md section 4). Both stay open.
     - Crossing runs in doc/crossings.md, and the rows of
       benches/crossings.toml run by make crossings.

5. Review of the landed IP
==========================

With every block, the drawn core, the model and the flow landed, a reviewer
who had no part in them read the specification, the plan, the netlists, the
benches and the notes, and worked the cases by hand with the kit's
coefficients. The resistor mismatch of E1 was checked with the kit's
combined models under the sign-off's mismatch settings. No requirement was
eased. E6 to E8 concern the output stage and the controller, and are taken
up with the end-of-life alarm.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The kit draws resistor mismatch (body and head of res_high_po) in
       every sample, and the spread split assumed threshold mismatch only.
       The VX and VR loads put 260 uA times 0.73% on the threshold, and
       the follower loads about 1.75 uA more.
     - Blocks the spread row
     - The front end was rebuilt with 100 uA of standing current in its
       loads and no bleed, the follower loads became matched long-L NMOS
       sinks, and resistors are counted in the budget.
     - Budget with resistor lines in doc/notes/mon_fe.md section 2.1; the
       front end's own split by group with the resistors; thr bench, 30
       samples at tt (locked row spread).
   * - E2
     - The hold was timed from CLK through about 155 ps of gates that
       follow the process, while the laser edge that ends the one is flat,
       so the hold moved about 80 ps across corners: follow 7.97% at
       ss_cold, isolated_240 0.615 codes at ff_hot.
     - Blocks follow and isolated_240
     - The hold is timed from the rising TXD_N of a following zero, or
       half a bit later (LATE) when a one follows.
     - mon bench at every corner (rows density, follow, isolated_240) and
       at the four crossings.
   * - E3
     - mon_fe "rang" at ff_hot with no photocurrent in the model bench's
       threshold deck. That deck fed IBM from a bare NMOS mirror of an
       ideal 20 uA, and its operating point put the IREF node at 7,837 V;
       the transient collapsed from that false state. No stability was
       shown for any loop.
     - Every run that starts at zero photocurrent could begin from a false
       state
     - Benches feed IBM from ld_bias as the product does and check their
       operating points before the transient; the booster adds its own
       stability rows.
     - stability bench at every corner with the photocurrent at zero, at
       the zero level and at 300 uA; the model bench's threshold runs from
       zero photocurrent with the operating point checked.
   * - E4
     - model_agreement was half circular, because the model's offset was
       fitted to the transistors' run-of-seven threshold that the row
       compares.
     - A wrong model offset could not fail the locked row
     - offset_ua comes from a separate block run with a DC photocurrent,
       strobed on steady inputs.
     - model bench printing the static offset beside both thresholds (row
       model_agreement).
   * - E5
     - With resistors counted, the devices at MON and Y carried about
       2.8 uA of the 3.15 uA allowed, because 600 uA of I0, 340 uA of bleed
       and 260 uA of load current sat against a 120 uA signal.
     - Blocks the spread row
     - A common gate boosted by a one-transistor amplifier at 100 uA with
       no bleed, and a budget written before simulation.
     - Budget in doc/notes/mon_fe.md section 2; thr bench, 30 samples.
   * - E6
     - The rating row is open at 2.03 V on the bit gates of ld_core,
       kicked above their rail by the BEN edges.
     - Device rating
     - Taken up with the bit gates of the output stage.
     - burst bench (project row rating).
   * - E7
     - With code 113 and PRE 10 the extinction ratio is about 9.9 dB at
       ff_hot, below the 10 dB of a GPON ONU transmitter.
     - Lesser
     - Taken up with the eye bench and the datasheet's application
       section.
     - eye bench.
   * - E8
     - burst_on at ss_cold is 4.195 ns with the extracted core.
     - Lesser
     - Taken up with the burst start.
     - burst bench (project row burst_on_cold).
   * - E9
     - At the crossing of slow transistors and fast passives the mon bench
       failed, because the hold came late there.
     - Lesser
     - Covered by the hold from the data edge (E2).
     - mon bench at the four crossings (make crossings, doc/crossings.md).

6. Review of the rebuilt monitor path
=====================================

The budget of the rebuilt front end and the new hold were read, before any
block was simulated, by a reviewer who had no part in them. The reviewer
worked the commonest cases and the worst corner by hand with operating
points of single devices of the kit, and reported the four faults below.
The budget (doc/notes/mon_fe.md section 2) was corrected for each of them
before the blocks were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The budget left out the output conductance of the native common
       gate (0.14 to 0.21 mS against the load). It raises the boosted input
       resistance from 160 to 272 ohm and puts VX inside the booster loop,
       and the slowest mode becomes a real pole of 95 ps at tt and 118 ps
       at ss_cold. An isolated one at 240 uA then reads 0.67 to 1.57 codes
       low. The follower's Cgd and the latch pair's capacitance on the hold
       node were also undercounted.
     - Blocks isolated_240
     - A native cascode between the common gate and VX; the follower's
       Cgd and the latch input counted in the VX and hold poles; an
       nfet_01v8 latch pair of 4 um2 instead of an lvt pair of 10 um2.
     - mon bench at every corner (row isolated_240); AC poles recorded in
       doc/notes/mon_fe.md section 3.
   * - F2
     - At ss_cold in zeros at 240 uA the common gate carries 366 uA and the
       clamp must supply 171 uA with VX within 0.15 V of VR. A clamp from
       VDD with its gate at VDD supplies it only at VX = 0.73 V, below MON,
       and any single clamp needs about 0.22 V to go from its allowed
       leakage to full current. The common gate then leaves saturation and
       the loop starts each isolated one from a saturated state.
     - Blocks density and isolated_240 at ss_cold and at the 1.62 V
       crossings
     - I0 cut to 100 uA and the load to 2.5 kohm, an lvt booster that
       lowers MON, and a native clamp whose gate comes from a replica of
       VR; the headroom budget gives the clamp 0.22 V at ss_cold.
     - Operating points in zeros and gaps at ss_cold and at the crossing
       of slow transistors and fast passives (doc/notes/mon_fe.md section
       3); mon bench at the crossings.
   * - F3
     - EN is set at a falling CLK edge from a rising-edge counter through
       an inverter and a NAND4, which leaves 402 ps; a path of that depth
       missed the half bit at ss_cold before (doc/notes/strobe_gen.md
       section 4.3).
     - Would strobe the wrong bit at ss_cold
     - The phase is decoded one bit early and registered on the rising
       edge, so EN's input is a single NAND3 of that phase, TXD_P and ARM;
       the clear is made the same way.
     - strobe_gen timing at every corner and crossing (doc/notes/strobe_gen.md);
       mon bench at every corner.
   * - F4
     - The PMOS that holds MON above full scale, a pfet_01v8 of about
       2 um, passes under 0.3 uA at MON = 0.9 V at ss_cold, so MON would
       rise 0.35 to 0.55 V before it conducts, and the planned 300 uA
       stability case would test a loop that never closes.
     - Lesser, no decision flips
     - A pfet_01v8_lvt of about 10/0.35; the recovery from a 300 uA one
       is added to the stability bench.
     - stability bench at 300 uA at every corner.

After the rebuild, the CI run recorded in the README gave a spread of
0.0173 (sigma/mean of 30 samples at tt) against 0.02667, isolated_240 of
0.205 codes and follow of 0.218% at the worst corner, and every stability
row inside its limit. The mon bench held density, follow and isolated_240
at the four crossings (doc/crossings.md section 5), though isolated_240
read 0.479 codes at three of them, one step of its bisection below the
limit of 0.5 codes. The measured threshold sigma of the front end and of
the latch is compared with the budget in doc/notes/mon_fe.md section 3.

7. End-of-life alarm, fast start and the output stage
=====================================================

The controller gained the end-of-life alarm that the specification
announces and a fast-start mode, and the output stage took up E6 to E8 of
section 5. Fast start departs from rule D5 of the plan: with FAST high,
and only in the first burst after a reset or a load, the code steps while
the synchronised BEN is high. With FAST low the controller behaves as
before, which the checks of the controller testbench and a slip of their
own show (doc/notes/apc_ctrl.md and doc/notes/ctrl.md). The findings of
section 5 that this pass closes are listed below with their fixes and the
runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E6
     - The BEN edges kick ON and OFF of the bit gates of ld_core up to
       0.15 V above VDD, past the 1.98 V rating of the 1.8 V devices
       there.
     - Device rating
     - The NAND, the inverter and the bus switch to VSS are 5 V devices,
       and the switch to VBD or VBP is a 5 V native gated from VDD, so
       no 1.8 V device touches a kicked node. ld_core was redrawn
       (doc/notes/ld_core.md section 5).
     - burst bench at every corner (project row rating) and at the four
       crossings; ld_core's own configuration for DRC, LVS and the edge
       row.
   * - E7
     - With code 113 and PRE 10 the extinction ratio is 9.87 dB at
       ff_hot.
     - Lesser
     - The eye bench prints eye.er_db, and the datasheet's application
       section chooses PRE = 5 + IREF / 60 uA, which gives at least
       10.66 dB over the reference span at every corner.
     - eye bench with code and PRE moved, sixteen runs
       (doc/notes/ld_bias.md section 7); tests of the extinction-ratio
       measurement.
   * - E8
     - burst_on at ss_cold was 4.42 ns with the extracted core.
     - Lesser
     - The bus switch to VBD was the limit at ss_cold, and the native
       switch of E6 removed it: burst_on is now 2.53, 3.07 and 2.27 ns
       at tt, ss_cold and ff_hot. A stiffer VBD and VCAS reached 1.57 ns
       at ss_cold, and a milder pair 2.03, 2.64 and 1.69 ns, but each
       moved isolated_240 past or to the edge of its limit at ss_cold or
       at the fast, hot, low-supply crossing, because the soft bias had
       cancelled part of the monitor path's own error. The bias stays as
       it was, and the stretch goal of 2 ns stays open.
     - burst bench at every corner (rows burst_on, burst_on_cold and the
       stretch row burst_on_stretch) and at the four crossings
       (doc/notes/ld_bias.md section 6), and mon240 at the four
       crossings.

8. Reach of full scale
======================

One case found against the landed output stage is listed below with its
fix (doc/notes/ld_bias.md section 8).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - Code 127 at PRE 9 fell short of 240 uA at two crossings and in 10
       of 30 ss_cold samples.
     - Blocks 240 uA
     - VBD diode's drain follows T through a switch copy on VH; longer
       IBIAS units.
     - reach bench (reach_240, reach_240_mismatch).
