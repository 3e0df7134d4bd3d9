* ------------------------------------------------------------------
* mon_fe.sp  monitor common gate and reference subtraction
* ------------------------------------------------------------------

.subckt mon_fe MON IREF IBM VX VR VDD VSS

* ------------------------------------------------------------------
* Bias from IBM
* ------------------------------------------------------------------

* IBM diode, 20 uA from ld_bias
XP0    IBM    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

* IBM moves little when MON swings through the bias source's overlap
Xcb    IBM    VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 150 uA bias into MON, 60 um2 for 0.3% matching
XPB    MON    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=60    l=1    nf=12 ad=8.7    as=10.1   pd=63.5   ps=74.1

* 75 uA into the NMOS bias diode
XP1    NB     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=30    l=1    nf=6  ad=4.35   as=5.8    pd=31.7   ps=42.3
XN0    NB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=13    l=2    nf=4  ad=1.88   as=2.83   pd=14.2   ps=21.2  

* cascode gate and clamp reference, 20 uA each
XP2    VCN    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XP3    VCLG   IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

* ------------------------------------------------------------------
* Common gate
* ------------------------------------------------------------------

* Widest common gate that MON can carry, about 2.5 mS at 270 uA.
XPC    VX     VG     MON    VDD  sky130_fd_pr__pfet_01v8     w=60    l=0.15 nf=12 ad=8.7    as=10.1   pd=63.5   ps=74.1

* Gate replica at the common gate's density, 0.4 V below VDD at GS
XPG    VG     VG     GS     VDD  sky130_fd_pr__pfet_01v8     w=4.5   l=0.15 nf=1  ad=1.3    as=1.3    pd=9.58   ps=9.58
XNG    VG     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=3.2   l=2    nf=1  ad=0.928  as=0.928  pd=6.98   ps=6.98
Xrg    VDD    GS     VSS    sky130_fd_pr__res_high_po   w=0.69  l=40

* The common gate's 60 fF gate-source capacitance kicks VG at every
* MON edge. VG is held by 1.8 pF so that the kick does not settle for
* nanoseconds through the replica.
Xcg    VG     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* Bias cancellation and reference sinks
* ------------------------------------------------------------------

* 150 uA cancellation, 52 um2, L = 2 um for output resistance
XNB    BC     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=26    l=2    nf=8  ad=3.77   as=4.71   pd=28.3   ps=35.4
XNBC   VX     VCN    BC     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.7

* IREF diode and its 1:1 copy, 48 um2 each for 0.5% matching
XNR0   IREF   IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=24    l=2    nf=8  ad=3.48   as=4.35   pd=26.3   ps=32.9
XNR    RC     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=24    l=2    nf=8  ad=3.48   as=4.35   pd=26.3   ps=32.9
XNRC   VX     VCN    RC     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.7

* cascode gate, one Vdsat above the cascode's Vgs
XNC    VCN    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=4    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* Load and common node
* ------------------------------------------------------------------

* 2 kohm loads, 1.41 um wide for 0.3% matching
Xrl    VX     VCM    VSS    sky130_fd_pr__res_high_po   w=1.41  l=7.5
Xrr    VR     VCM    VSS    sky130_fd_pr__res_high_po   w=1.41  l=7.5

* VCM one lvt diode below VDD, so that the common gate keeps its
* headroom at every supply. The standard PMOS put VCM at 0.55 V at
* ss_cold.
XPV    VCM    VCM    VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=40    l=0.35 nf=8  ad=5.8    as=7.25   pd=42.3   ps=52.9
XNV    VCM    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=40    l=2    nf=8  ad=5.8    as=7.25   pd=42.3   ps=52.9
Xcm    VCM    VSS    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------

* XCL starts to conduct when VX falls 0.3 V below VCM, the drop of
* 20 uA in Xrc. XCR is its copy on VR, so that the clamps' leakage
* cancels when VX equals VR.
XNL    CLS    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=6.4   l=2    nf=2  ad=0.928  as=1.86   pd=6.98   ps=14
Xrc    VCM    CLS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=30
XCD    VCLG   VCLG   CLS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XCL    VDD    VCLG   VX     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XCR    VDD    VCLG   VR     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

* ------------------------------------------------------------------
* VR capacitance match
* ------------------------------------------------------------------

* dummy drains of the common gate and cascodes, turned off
XDC    VR     VDD    VDD    VDD  sky130_fd_pr__pfet_01v8     w=60    l=0.15 nf=12 ad=8.7    as=10.1   pd=63.5   ps=74.1
XDB    VR     VSS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.7
XDR    VR     VSS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=4  ad=1.16   as=1.74   pd=9.16   ps=13.7

.ends mon_fe
