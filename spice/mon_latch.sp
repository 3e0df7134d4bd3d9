* ------------------------------------------------------------------
* mon_latch.sp  track-and-hold and StrongARM comparator
* ------------------------------------------------------------------

.subckt mon_latch VX VR TRACK DEC VDD VSS

* ------------------------------------------------------------------
* Input followers
* ------------------------------------------------------------------

* VX may carry only about 33 fF at ss_cold (2.05 kohm for 68 ps), and
* the hold capacitor with the latch input would exceed it. Matched
* native followers isolate both, and VX sees one follower gate.
* W L of 9 um2 keeps their offset near 2 mV.
XFX    VDD    VX     FX     VSS  sky130_fd_pr__nfet_03v3_nvt w=10    l=0.9  nf=2  ad=2.5    as=5      pd=11     ps=22
XFR    VDD    VR     FR     VSS  sky130_fd_pr__nfet_03v3_nvt w=10    l=0.9  nf=2  ad=2.5    as=5      pd=11     ps=22

* about 120 uA follower loads, for a hold pole near 55 ps
Xlx    FX     VSS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=12
Xlr    FR     VSS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=12

* ------------------------------------------------------------------
* Track and hold
* ------------------------------------------------------------------

* An nfet_01v8 switch has 0.62 V of drive against a 0.74 V threshold at
* ss_cold, and the PMOS 1.0 V against 1.1 V. Native switches conduct
* with that drive and turn off with their gate at VSS.
XSX    FX     TRACK  HX     VSS  sky130_fd_pr__nfet_03v3_nvt w=4     l=0.5  nf=1  ad=2      as=2      pd=9      ps=9
XSR    FR     TRACK  HR     VSS  sky130_fd_pr__nfet_03v3_nvt w=4     l=0.5  nf=1  ad=2      as=2      pd=9      ps=9

* 20 fF hold capacitors
Xcx    HX     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
Xcr    HR     VSS    sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* ------------------------------------------------------------------
* Clocks
* ------------------------------------------------------------------

* latch clock, two inverters after TRACK so that it evaluates held inputs
XI2P   S2     TRACK  VDD    VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XI2N   S2     TRACK  VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XI4P   CKB    S2     VDD    VDD  sky130_fd_pr__pfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XI4N   CKB    S2     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* ------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------

XMT    TAIL   CKB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.2

* The held inputs sit near 0.8 V, below an NMOS pair's threshold at
* ss_cold, so the pair is lvt PMOS, 4 um2 each.
XM1    DP     HX     TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XM2    DN     HR     TAIL   VDD  sky130_fd_pr__pfet_01v8_lvt w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

* cross-coupled pairs
XM3    OP     ON     DP     VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM4    ON     OP     DN     VDD  sky130_fd_pr__pfet_01v8     w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
XM5    OP     ON     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XM6    ON     OP     VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* reset to VSS while the clock is high
XR1    OP     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR2    ON     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR3    DP     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XR4    DN     CKB    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* SR output
* ------------------------------------------------------------------

XOPP   OPB    OP     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XOPN   OPB    OP     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58
XONP   ONB    ON     VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XONN   ONB    ON     VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.5   l=0.15 nf=1  ad=0.145  as=0.145  pd=1.58   ps=1.58

* DEC is set when ON rises, that is when VX is above VR
XSA1   DEC    ONB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSA2   DEC    DECB   VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSA3   DEC    ONB    SA     VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSA4   SA     DECB   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB1   DECB   OPB    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB2   DECB   DEC    VDD    VDD  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB3   DECB   OPB    SB     VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XSB4   SB     DEC    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends mon_latch
