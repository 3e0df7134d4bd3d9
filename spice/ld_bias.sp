* ------------------------------------------------------------------
* ld_bias.sp  bias mirrors of the laser driver
* ------------------------------------------------------------------

.subckt ld_bias IBIAS VBD VBP VCAS VBN IBM VDD VDDL VSS

* ------------------------------------------------------------------
* reference
* ------------------------------------------------------------------

* Every IBIAS mirror is 2 um long. At 0.5 um the 100 uA copy lost
* 4% at ss_cold, where its drain sits at 0.38 V against 0.9 V on the
* input diode.
XN0  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 100 uA into the PMOS reference diode
XN1  PREF  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=5

* PMOS units of 12.5 uA, 1 um long for the same reason
XP0  PREF  PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8

* ------------------------------------------------------------------
* DAC and pre-bias gates
* ------------------------------------------------------------------

* 1.6 mA into twenty DAC units, 2% above 16:1 for the drain
* difference of the PMOS mirror
XPD  VBD   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=130

* The diode's drain TD is held near the tail node T (about 0.33 V)
* by a series device, so the units copy it at the same drain voltage.
* Its gate VGD sits one matched Vgs above the drop of 100 uA in a
* res_high_po, the same kind of drop that sets T in ld_predrv.
XNS  VBD   VGD   TD  VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XND  TD    VBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=20

* drain level, at the series device's current density
XPG  VGD   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8
XNG  VGD   VGD   RG  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRG  RG    VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=6 m=1

* 0.8 mA into four pre-bias units
XPB  VBP   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=64
XNB  VBP   VBP   VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2 m=4

* decoupling
XCD  VBD   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
XCB  VBP   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* ------------------------------------------------------------------
* predriver tails
* ------------------------------------------------------------------

* 200 uA diode at 25 uA/um
XPN  VBN   PREF  VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XNN  VBN   VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------
* monitor bias
* ------------------------------------------------------------------

XNM  IBM   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ------------------------------------------------------------------
* cascode gate replica
* ------------------------------------------------------------------

* 100 uA sink, its 5 V cascode keeps the 1.8 V drain below VDD
XNC  SINK  IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=5
XKC  PGATE VDD   SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XPC  PGATE PGATE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPR  VCG   PGATE VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Stack at 1/100 of the core under a follower replica. The tail
* resistor puts A about 0.26 V above the tail node at full scale,
* which keeps the switch pair in saturation at ss_cold and still
* leaves the cascode 0.34 V there.
XRF  VCG   VCG   VCR  VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC  VCR   VCR   AREP VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRS  AREP  VDD   TREP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
XRT  TREP  VSS   VSS sky130_fd_pr__res_high_po w=0.69 l=9 m=1
XCG  VCG   VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* The burst start drags VCAS down through about 3 pF of cascode
* gate, so a native follower at 0.5 mA drives it and not the
* 100 uA replica.
XFC  VDDL  VCG   VCAS VSS sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNF  VCAS  IBIAS VSS  VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=25
XCC  VCAS  VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

.ends ld_bias
