* ------------------------------------------------------------------
* mon_fe.sp  boosted common gate and reference subtraction
* ------------------------------------------------------------------

.subckt mon_fe MON IREF IBM VX VR VDD VSS

* ------------------------------------------------------------------
* Bias from IBM
* ------------------------------------------------------------------

* IBM diode, 20 uA from ld_bias
XP0    IBM    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
Xcbm   IBM    VDD    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* I0 diode, 20 uA behind a cascode at the sinks' density, so I0 is five
* of its 8 um fingers
XP1    NB     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XNC0   NB     VCN    ND     VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XN0    ND     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=16   l=4    nf=2  ad=2.32  as=4.64  pd=16.6  ps=33.2
Xcnb   NB     VSS    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Sink cascode gate, sinks about 0.15 V above saturation. The sink
* cascodes' gate-drain capacitance couples every MON step into VCN, and
* its slow recovery left a 0.4% tail on VX with 0.2 pF here, so VCN
* carries 4 pF.
XP2    VCN    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=4    l=1    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XNC    VCN    VCN    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=4    nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xccn   VCN    VSS    sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Booster replica at a quarter of the booster's current. VB sits one
* load and one booster gate-source voltage above VSS, so the booster
* current follows the replica and not VDD.
XP3    VB     IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=20   l=1    nf=5  ad=3.48  as=3.48  pd=25.7  ps=25.7
XLR    VB     VB     MR     VSS  sky130_fd_pr__nfet_03v3_nvt w=1.2  l=0.5  nf=1  ad=0.7   as=0.7   pd=3.56  ps=3.56
XBR    MR     MR     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.6  ps=10.6
Xcvb   VB     VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Cascode gate, about 0.2 V of drain-source voltage on the common gate
* at ss_cold and 0.45 V at ff_hot
XP4    VGC    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=8    l=1    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.2
XYR    VGC    VGC    VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=1.3  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
Xcgc   VGC    VSS    sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------
* Boosted common gate
* ------------------------------------------------------------------

* common gate and its cascode, I0 at the threshold
XCG    Y      VG     MON    VSS  sky130_fd_pr__nfet_03v3_nvt w=40   l=0.5  nf=8  ad=11.6  as=14.5  pd=44.6  ps=55.8
XCC    VX     VGC    Y      VSS  sky130_fd_pr__nfet_03v3_nvt w=12   l=0.5  nf=3  ad=4.64  as=4.64  pd=18.3  ps=18.3

* booster, four copies of the replica's device
XB1    VG     MON    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.6  ps=10.6
XB2    VG     MON    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.6  ps=10.6
XB3    VG     MON    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.6  ps=10.6
XB4    VG     MON    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=5    l=0.15 nf=1  ad=1.45  as=1.45  pd=10.6  ps=10.6

* booster load, four copies of the replica's device
XL1    VDD    VB     VG     VSS  sky130_fd_pr__nfet_03v3_nvt w=1.2  l=0.5  nf=1  ad=0.7   as=0.7   pd=3.56  ps=3.56
XL2    VDD    VB     VG     VSS  sky130_fd_pr__nfet_03v3_nvt w=1.2  l=0.5  nf=1  ad=0.7   as=0.7   pd=3.56  ps=3.56
XL3    VDD    VB     VG     VSS  sky130_fd_pr__nfet_03v3_nvt w=1.2  l=0.5  nf=1  ad=0.7   as=0.7   pd=3.56  ps=3.56
XL4    VDD    VB     VG     VSS  sky130_fd_pr__nfet_03v3_nvt w=1.2  l=0.5  nf=1  ad=0.7   as=0.7   pd=3.56  ps=3.56

* holds MON once the photocurrent exceeds I0 + I_ref
XH     VSS    VG     MON    VDD  sky130_fd_pr__pfet_01v8_lvt w=10   l=0.35 nf=2  ad=1.45  as=2.9   pd=10.6  ps=21.2


* ------------------------------------------------------------------
* Sinks and reference
* ------------------------------------------------------------------

* I0 sink at MON and its copy for VR, 320 um2 each
XNB    BC0    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=80   l=4    nf=10 ad=11.6  as=13.9  pd=82.9  ps=99.5
XNBC   MON    VCN    BC0    VSS  sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=4  ad=2.9   as=4.35  pd=21.2  ps=31.7
XNB2   BR     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=80   l=4    nf=10 ad=11.6  as=13.9  pd=82.9  ps=99.5
XNBR   VR     VCN    BR     VSS  sky130_fd_pr__nfet_01v8     w=20   l=0.5  nf=4  ad=2.9   as=4.35  pd=21.2  ps=31.7

* IREF diode and its copy at MON, 288 um2 each. Each has a cascode of
* the same size, so the two drains sit together at every reference.
XNR0   IREF   VCN    RD     VSS  sky130_fd_pr__nfet_01v8     w=24   l=0.5  nf=4  ad=3.48  as=5.22  pd=25.2  ps=37.7
XNRD   RD     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=48   l=6    nf=8  ad=6.96  as=8.7   pd=50.3  ps=62.9
XNR    RC     IREF   VSS    VSS  sky130_fd_pr__nfet_01v8     w=48   l=6    nf=8  ad=6.96  as=8.7   pd=50.3  ps=62.9
XNRC   MON    VCN    RC     VSS  sky130_fd_pr__nfet_01v8     w=24   l=0.5  nf=4  ad=3.48  as=5.22  pd=25.2  ps=37.7

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------

* 2.5 kohm from VDD, 59 um2 each
Xrl    VDD    VX     VSS    sky130_fd_pr__res_high_po   w=2.85 l=20.7
Xrr    VDD    VR     VSS    sky130_fd_pr__res_high_po   w=2.85 l=20.7

* ------------------------------------------------------------------
* Clamp
* ------------------------------------------------------------------

* XCL holds VX about 0.25 V below VR in zeros and gaps. XCR is its copy
* on VR, so that the leakage of the two cancels at the threshold.
XCL    VDD    VCL    VX     VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XCR    VDD    VCL    VR     VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5

* Clamp gate replica. A native's threshold lies below 0 V at tt and
* ff_hot, so a diode-connected copy cannot carry the clamp's leakage
* in saturation. Ten copies of the clamp (XM0 to XM9) carry 0.3 uA each
* with their drain at VCL and their gate 0.63 V lower, set by 10 uA in
* Xrb, and their source at VRT, 0.6 V below a replica of VR. VCL thus
* sits at VR plus the clamp's gate-source voltage at 0.3 uA, at every
* corner. The extra 30 mV of Xrb over Xrd covers the lower body effect
* of the copies.
XP5    VCL    IBM    VDD    VDD  sky130_fd_pr__pfet_01v8     w=5.2  l=1    nf=1  ad=1.51  as=1.51  pd=11    ps=11
XNX    GS     NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=8    l=4    nf=1  ad=2.32  as=2.32  pd=16.6  ps=16.6
Xrb    VCL    GS     VSS    sky130_fd_pr__res_high_po   w=1.41 l=295
XM0    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM1    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM2    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM3    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM4    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM5    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM6    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM7    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM8    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
XM9    VCL    GS     VRT    VSS  sky130_fd_pr__nfet_03v3_nvt w=20   l=0.5  nf=4  ad=5.8   as=8.7   pd=22.3  ps=33.5
Xccl   VCL    VSS    sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* VR replica at 40 uA (6.25 kohm) and the 0.6 V step to VRT (15 kohm),
* sunk with the copies' 3 uA
Xrk    VDD    VRC    VSS    sky130_fd_pr__res_high_po   w=1.41 l=25.8
Xrd    VRC    VRT    VSS    sky130_fd_pr__res_high_po   w=1.41 l=63.3
XNS    VRT    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=32   l=4    nf=4  ad=4.64  as=6.96  pd=33.2  ps=49.7
XNS2   VRT    NB     VSS    VSS  sky130_fd_pr__nfet_01v8     w=2.4  l=4    nf=1  ad=0.7   as=0.7   pd=5.38  ps=5.38

.ends mon_fe
