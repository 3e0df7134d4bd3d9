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

* 60 uA into the I0 diode, which sets I0 = 600 uA. The diode sits
* behind its own cascode, so that it sees the drain voltage of the sinks.
XP1    NB     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=24    l=1    nf=6  ad=3.48   as=4.06   pd=25.4   ps=29.8
XNC0   NB     VCN    ND     VSS  sky130_fd_pr__nfet_01v8     w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
XN0    ND     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=40    l=4    nf=8  ad=5.8    as=6.09   pd=42.3   ps=44.6
Xcn    NB     VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* sink cascode gate, puts the sinks about 0.15 V above saturation
XP2    VCN    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNC    VCN    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1     l=2.5  nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
Xcc    VCN    VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ------------------------------------------------------------------
* Common gate
* ------------------------------------------------------------------

* The common gate carries I0 + I_ref - I_mon, which is I0 at the
* threshold whatever the reference. 600 uA gives it about 6 mS, and a
* wider device adds more capacitance at MON than transconductance.
XNCG   Y      VG     MON    VSS  sky130_fd_pr__nfet_01v8     w=72    l=0.15 nf=18 ad=5.22   as=5.37   pd=41.8   ps=44.3

* The lvt cascode raises the common gate's output resistance, so its
* input resistance is close to 1/gm with the 2 kohm load.
XNCC   VX     VGC    Y      VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 nf=4  ad=1.16   as=1.31   pd=9.28   ps=11.9

* Bleed of 340 uA into Y, so that the load carries 260 uA and VX keeps
* its headroom at ss_cold
XPB    Y      IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=136   l=1    nf=34 ad=9.86   as=10     pd=78.9   ps=81.5

* gate replica at the common gate's density, MON near 0.6 V
XP4    VG     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNGR   VG     VG     GS     VSS  sky130_fd_pr__nfet_01v8     w=4.8   l=0.15 nf=1  ad=1.39   as=1.39   pd=10.2   ps=10.2
Xrg    GS     VSS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=84

* VG is held by 1.8 pF, because every MON edge kicks it through the
* common gate's gate-source capacitance.
Xcg    VG     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* cascode gate replica, Y about 0.15 V above MON
XP5    VGC    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNCR   VGC    VGC    GC     VSS  sky130_fd_pr__nfet_01v8_lvt w=1.07  l=0.15 nf=1  ad=0.31   as=0.31   pd=2.72   ps=2.72
Xrgc   GC     VSS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=88
Xcgc   VGC    VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ------------------------------------------------------------------
* Sinks at MON
* ------------------------------------------------------------------

* I0 sink, 1600 um2 so that it matches its copy at VR to about 0.15%
XNB    BC     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=400   l=4    nf=80 ad=58     as=58.3   pd=423    ps=426

* IREF diode behind a cascode, and its 1:1 copy, 640 um2 each for
* 0.2 V of saturation voltage at 240 uA
XNR0   IREF   VCN    RD     VSS  sky130_fd_pr__nfet_01v8     w=12    l=0.15 nf=3  ad=1.74   as=2.32   pd=13     ps=17
XNRD   RD     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=160   l=4    nf=32 ad=23.2   as=23.5   pd=169    ps=172
XNR    BC     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=160   l=4    nf=32 ad=23.2   as=23.5   pd=169    ps=172

* cascode hides the sinks' capacitance from MON
XNBC   MON    VCN    BC     VSS  sky130_fd_pr__nfet_01v8     w=48    l=0.15 nf=12 ad=3.48   as=3.63   pd=27.8   ps=30.4

* ------------------------------------------------------------------
* Reference side
* ------------------------------------------------------------------

* A full replica of the MON side without the reference, so VR carries
* I0 less the bleed and VX - VR = R (I_mon - I_ref). Its nodes YR, MR
* and RB sit where Y, MON and BC sit at the threshold.
XNCCR  VR     VGC    YR     VSS  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 nf=4  ad=1.16   as=1.31   pd=9.28   ps=11.9
XPBR   YR     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=136   l=1    nf=34 ad=9.86   as=10     pd=78.9   ps=81.5
XNCGR  YR     VG     MR     VSS  sky130_fd_pr__nfet_01v8     w=72    l=0.15 nf=18 ad=5.22   as=5.37   pd=41.8   ps=44.3
XNBR   MR     VCN    RB     VSS  sky130_fd_pr__nfet_01v8     w=48    l=0.15 nf=12 ad=3.48   as=3.63   pd=27.8   ps=30.4
XNB2   RB     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=400   l=4    nf=80 ad=58     as=58.3   pd=423    ps=426

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------

* 2 kohm from VDD, 43 um2 each for about 0.15% matching
Xrl    VDD    VX     VSS    sky130_fd_pr__res_high_po   w=2.85  l=15
Xrr    VDD    VR     VSS    sky130_fd_pr__res_high_po   w=2.85  l=15

* ------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------

* XCL starts to conduct when VX falls about 0.2 V below VR and holds
* it about 0.4 V below VR through zeros and gaps, where the common gate
* carries I0 + I_ref. XCR is its copy on VR, so that the clamps'
* leakage cancels when VX equals VR.
XP3    VCLG   IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8     l=1    nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.2
XNL    CLS    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=32    l=4    nf=8  ad=4.64   as=4.93   pd=33.9   ps=36.2
Xrc    VDD    CLS    VSS    sky130_fd_pr__res_high_po   w=0.69  l=38
XCD    VCLG   VCLG   CLS    VSS  sky130_fd_pr__nfet_01v8     w=2.5   l=0.3  nf=1  ad=0.73   as=0.73   pd=5.58   ps=5.58
XCL    VDD    VCLG   VX     VSS  sky130_fd_pr__nfet_01v8     w=5     l=0.3  nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6
XCR    VDD    VCLG   VR     VSS  sky130_fd_pr__nfet_01v8     w=5     l=0.3  nf=1  ad=1.45   as=1.45   pd=10.6   ps=10.6

.ends mon_fe
