* ------------------------------------------------------------------
* mon_latch.sp  track-and-hold and StrongARM comparator
* ------------------------------------------------------------------

.subckt mon_latch VX VR TRACK DEC VDD VSS

* ------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------

* Native followers keep VX and VR free of the hold capacitors and the
* StrongARM. 9 um2 each for matching, at the shortest L, whose low
* threshold puts the outputs near 1.2 V at ss_cold (at L = 0.9 they
* sit 0.4 V lower). The source is the middle stripe, so the output
* carries the smaller junction.
XFX    VDD    VX     FX     VSS  sky130_fd_pr__nfet_03v3_nvt w=18    l=0.5  nf=2  ad=9      as=4.5    pd=20     ps=10
XFR    VDD    VR     FR     VSS  sky130_fd_pr__nfet_03v3_nvt w=18    l=0.5  nf=2  ad=9      as=4.5    pd=20     ps=10

* ------------------------------------------------------------------
* Follower sinks
* ------------------------------------------------------------------

* The sinks need only match each other, so the bias is a resistor into
* a quarter-size diode. 229 uA at tt holds the hold pole near 50 ps.
Xrb    VDD    KB     VSS    sky130_fd_pr__res_high_po   w=0.69  l=22
XKB    KB     KB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=5     l=4    nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6
Xck    KB     VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

XKX    FX     KB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=20    l=4    nf=4  ad=2.9    as=4.35   pd=12.3   ps=18.5
XKR    FR     KB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=20    l=4    nf=4  ad=2.9    as=4.35   pd=12.3   ps=18.5

* ------------------------------------------------------------------
* Track and hold
* ------------------------------------------------------------------

* Native switches conduct with the little gate drive left above the
* follower outputs, and turn off with their gate at VSS.
XSX    FX     TRACK  HX     VSS  sky130_fd_pr__nfet_03v3_nvt w=6     l=0.5  nf=1  ad=3      as=3      pd=13     ps=13
XSR    FR     TRACK  HR     VSS  sky130_fd_pr__nfet_03v3_nvt w=6     l=0.5  nf=1  ad=3      as=3      pd=13     ps=13

* 20 fF hold capacitors
Xcx    HX     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xcr    HR     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* ------------------------------------------------------------------
* Latch clock
* ------------------------------------------------------------------

* Three inversions after TRACK, so the StrongARM evaluates only once
* the switches are open. The chain is skewed for the evaluating edge,
* and the reset edge may be slow.
XI1P   C1     TRACK  VDD    VDD  sky130_fd_pr__pfet_01v8     w=1.26  l=0.15 nf=1  ad=0.37   as=0.37   pd=3.1    ps=3.1
XI1N   C1     TRACK  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.12   as=0.12   pd=1.42   ps=1.42
XI2P   C2     C1     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1  ad=0.24   as=0.24   pd=2.26   ps=2.26
XI2N   C2     C1     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1.68  l=0.15 nf=1  ad=0.49   as=0.49   pd=3.94   ps=3.94
XI3P   CK     C2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.2
XI3N   CK     C2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------

XMT    TAIL   CK     VSS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* The held inputs sit at 1.2 V (ss_cold) to 1.7 V (ff_hot), which suits
* an NMOS pair. 4 um2 each keeps the pair near 2.4 mV.
XM1    DP     HX     TAIL   VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XM2    DN     HR     TAIL   VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

* cross-coupled pairs
* The NMOS pair refers its offset to the input through the gain of the
* integration only, so it gets 2.4 um2 a device. The PMOS pair refers
* almost nothing and is lvt, for regeneration near 0.8 V at ss_cold.
XM3    OP     ON     DP     VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.4  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.2
XM4    ON     OP     DN     VSS  sky130_fd_pr__nfet_01v8     w=6     l=0.4  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.2
XM5    OP     ON     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM6    ON     OP     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=2     l=0.35 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* reset to VDD while the clock is low
XR1    OP     CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR2    ON     CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR3    DP     CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR4    DN     CK     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* SR output
* ------------------------------------------------------------------

* Equal inverters load OP and ON alike, whatever the state of the SR.
* Their strong PMOS trips them early on a falling output at ss_cold.
XOPP   OPB    OP     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XOPN   OPB    OP     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.12   as=0.12   pd=1.42   ps=1.42
XONP   ONB    ON     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XONN   ONB    ON     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1  ad=0.12   as=0.12   pd=1.42   ps=1.42

* NOR latch on the inverted outputs. OP falls when VX is above VR,
* which sets Q.
XSA1   SA     ONB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSA2   Q      QB     SA     VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSA3   Q      ONB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSA4   Q      QB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB1   SB     OPB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSB2   QB     Q      SB     VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XSB3   QB     OPB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB4   QB     Q      VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* output driver, keeps the 15 fF of wire off the latch
XDP    DEC    QB     VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XDN    DEC    QB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends mon_latch
