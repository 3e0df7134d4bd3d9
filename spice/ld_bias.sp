* ------------------------------------------------------------------
* ld_bias.sp  bias mirrors of the laser driver
* ------------------------------------------------------------------

.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS

* ------------------------------------------------------------------
* reference
* ------------------------------------------------------------------

* Every IBIAS mirror is a 24 um by 8 um unit. At 2 um length the
* 100 uA copy lost 3.7% at ss_cold, where its drain sits at 0.34 V
* against 0.81 V on the input diode, and its mismatch set 1.3% of the
* full-scale sigma.
XN0      IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* 100 uA into the PMOS reference diode, five repeated units
XN1_0    PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1_1    PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1_2    PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1_3    PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XN1_4    PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS fingers of 8 um and 12.5 uA, 1 um long. Each PMOS copy is one
* multi-finger device of the reference's finger, which keeps a mismatch
* draw of its own at its whole area.
XP0      PREF  PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=11.60 pd=66.32 ps=82.90

* ------------------------------------------------------------------
* DAC and pre-bias gates
* ------------------------------------------------------------------

* 1.6 mA into twenty DAC units, 0.8% above 16:1 for the drain
* difference of the PMOS mirror, which centres full scale at tt
XPD1     VBD   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=520 l=1 nf=65 ad=76.56 as=76.56 pd=547.14 ps=547.14
XPD2     VBD   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=512 l=1 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14

* The diode's drain TD follows the tail node T of ld_core, so the units
* copy the diode at the diode's drain voltage at every corner, also where
* T falls to the units' knee. XNS is a copy of the switch (0.15 um long)
* with its gate on the switch gates' high level VH, so TD sits one
* switch gate-source voltage below VH, as T does. Its three 5 um
* fingers carry 1.7 times the switch's density at full scale, which puts
* TD within 40 mV of T at every corner and crossing, because the real
* switch runs in triode and needs more gate voltage than the copy.
XNS      VBD   VH    TD  VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=19.7 ps=19.7
XND_0    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_1    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_2    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_3    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_4    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_5    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_6    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_7    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_8    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_9    TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_10   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_11   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_12   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_13   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_14   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_15   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_16   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_17   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_18   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XND_19   TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* 0.8 mA into four pre-bias units
XPB      VBP   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=512 l=1 nf=64 ad=74.24 as=76.56 pd=530.56 ps=547.14
XNB_0    VBP   VBP   VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2
XNB_1    VBP   VBP   VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2
XNB_2    VBP   VBP   VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2
XNB_3    VBP   VBP   VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2

* decoupling
XCD      VBD   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
XCB      VBP   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* ------------------------------------------------------------------
* predriver tails
* ------------------------------------------------------------------

* 200 uA diode at 25 uA/um
XPN      VBN   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22
XNN      VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------
* monitor bias
* ------------------------------------------------------------------

XNM      IBM   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* ------------------------------------------------------------------
* cascode gate replica
* ------------------------------------------------------------------

* 100 uA sink, its 5 V cascode keeps the 1.8 V drain below VDD. Its
* matching is not judged, so it keeps m=.
XNC      SINK  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=5
XKC      PGATE VDD   SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XPC      PGATE PGATE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR      VCG   PGATE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stack at 1/100 of the core under a follower replica. The tail
* resistor puts A about 0.26 V above the tail node at full scale,
* which keeps the switch pair in saturation at ss_cold and still
* leaves the cascode 0.34 V there.
XRF      VCG   VCG   VCR  VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC      VCR   VCR   AREP VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRS      AREP  VDD   TREP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
XRT      TREP  VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=9 m=1
XCG      VCG   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* The burst start drags VCAS down through about 3 pF of cascode
* gate, and every data edge kicks it, so a native follower at 1 mA
* drives it and not the 100 uA replica. A kick left for nanoseconds
* moves the pre-bias units under the laser cascode, which reads as a
* pattern in the light.
XFC      VDDL  VCG   VCAS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VCAS sits near 2.0 V, above the rating of the 1.8 V sink, so a 5 V
* cascode from VDD holds the sink's drain near 0.9 V. The 1 mA sink is
* five copies of the VBN diode, because fifty copies of the IBIAS unit
* would put 80 pF on IBIAS.
XKF      VCAS  VDD   FSNK VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=45.2 ps=68.8
XNF      FSNK  VBN   VSS  VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=5 ad=6.96 as=6.96 pd=51.5 ps=51.5
XCC      VCAS  VSS sky130_fd_pr__cap_mim_m3_1 w=60 l=60 m=1    ; 7.2 pF against the data-edge kick

.ends ld_bias
