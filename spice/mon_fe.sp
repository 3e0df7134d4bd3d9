* ------------------------------------------------------------------
* mon_fe.sp  monitor common gate and reference subtraction
* ------------------------------------------------------------------

.subckt mon_fe MON IREF IBM VX VR VDD VSS

* ------------------------------------------------------------------
* Bias from IBM
* ------------------------------------------------------------------

* IBM diode, 20 uA from ld_bias
XP0    IBM    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
Xcb    IBM    VDD    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 60 uA into the sink diode, which sets I0 = 300 uA
XP1    NB     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=24    l=1    nf=6  ad=3.48   as=4.64   pd=25.4   ps=33.9
XN0    NB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=20    l=4    nf=4  ad=2.9    as=4.35   pd=22.3   ps=33.5
Xcn    NB     VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* cascode gate, 20 uA, keeps the sinks 0.3 V above VSS
XP2    VCN    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNC    VCN    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2    nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58

* ------------------------------------------------------------------
* Common gate
* ------------------------------------------------------------------

* NMOS for about three times the PMOS transconductance per farad. It
* carries I0 + I_ref - I_mon, which is I0 at the threshold whatever
* the reference.
XNCG   VX     VG     MON    VSS  sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=6  ad=2.09   as=2.78   pd=17.2   ps=22.9

* gate replica at the common gate's density, MON near 0.55 V
XP4    VG     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNGR   VG     VG     GS     VSS  sky130_fd_pr__nfet_01v8     w=1.6   l=0.15 nf=1  ad=0.46   as=0.46   pd=3.78   ps=3.78
Xrg    GS     VSS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=64

* VG is held by 1.8 pF, because every MON edge kicks it through the
* common gate's gate-source capacitance.
Xcg    VG     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* Sinks at MON
* ------------------------------------------------------------------

* I0 sink, 400 um2 so that it matches its copy at VR to about 0.2%
XNB    BC     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=100   l=4    nf=20 ad=14.5   as=15.2   pd=106    ps=111

* IREF diode and its 1:1 copy, 160 um2 each
XNR0   IREF   IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=40    l=4    nf=8  ad=5.8    as=7.25   pd=42.3   ps=52.9
XNR    BC     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=40    l=4    nf=8  ad=5.8    as=7.25   pd=42.3   ps=52.9

* cascode hides the sinks' 0.2 pF from MON
XNBC   MON    VCN    BC     VSS  sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=6  ad=2.09   as=2.78   pd=17.2   ps=22.9

* ------------------------------------------------------------------
* Reference side
* ------------------------------------------------------------------

* VR carries I0 alone, so VX - VR = R (I_mon - I_ref)
XNB2   RB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=100   l=4    nf=20 ad=14.5   as=15.2   pd=106    ps=111
XNBR   VR     VCN    RB     VSS  sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=6  ad=2.09   as=2.78   pd=17.2   ps=22.9

* dummy common-gate drain, matches the capacitance of VX
XDC    VR     VSS    VSS    VSS  sky130_fd_pr__nfet_01v8     w=24    l=0.15 nf=6  ad=2.09   as=2.78   pd=17.2   ps=22.9

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------

* 2 kohm from VDD, 43 um2 each for about 0.15% matching
Xrl    VDD    VX     VSS    sky130_fd_pr__res_high_po   w=2.85  l=15
Xrr    VDD    VR     VSS    sky130_fd_pr__res_high_po   w=2.85  l=15

* ------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------

* XCL starts to conduct when VX falls about 0.3 V below VR. CLS sits
* R I0 + 0.3 V below VDD, 28 uA in Xrc. XCR is its copy on VR, so that
* the clamps' leakage cancels when VX equals VR.
XP3    VCLG   IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNL    CLS    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=16    l=4    nf=4  ad=2.32   as=2.9    pd=17.9   ps=22.3
Xrc    VDD    CLS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=69
XCD    VCLG   VCLG   CLS    VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.5  nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XCL    VDD    VCLG   VX     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XCR    VDD    VCLG   VR     VSS  sky130_fd_pr__nfet_01v8     w=8     l=0.5  nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2

.ends mon_fe
