* ------------------------------------------------------------------
* ld_predrv.sp  two-stage CML predriver of the switch pair
* ------------------------------------------------------------------

.subckt ld_predrv TXD_P TXD_N SWP SWN VBN VH VDD VDDL VSS

* ------------------------------------------------------------------
* stage 1, 2 mA into 300 ohm
* ------------------------------------------------------------------

XR1P VDD S1P VSS sky130_fd_pr__res_high_po w=5.73 l=4 m=1
XR1N VDD S1N VSS sky130_fd_pr__res_high_po w=5.73 l=4 m=1
XM1P S1N TXD_P C1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2
XM1N S1P TXD_N C1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.6 ps=23.2
XT1  C1  VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=11.6 pd=92 ps=92

* The laser current lags on its rising edge, because the junction
* must climb further from the zero level to the mid level than it
* falls from the one level. A 0.5 mA offset on S1N moves the stage 2
* crossing so that ones leave wider, which cancels that distortion.
XO1  S1N VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8

* A 25 uA bleed keeps S1P about 7 mV below VDD, because the burst end
* lifts the switch gates and kicks S1P 1.5 mV above VDD at ff_hot.
XO2  S1P VBN   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------
* stage 2, 5.5 mA into 130 ohm from VH
* ------------------------------------------------------------------

* two 260 ohm strips for current density
XR2P VH SWP VSS sky130_fd_pr__res_high_po w=5.73 l=3.3 m=2
XR2N VH SWN VSS sky130_fd_pr__res_high_po w=5.73 l=3.3 m=2
XM2P SWP S1N C2 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=69 ps=69
XM2N SWN S1P C2 VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=8.7 pd=69 ps=69
XT2  C2  VBN VSS VSS sky130_fd_pr__nfet_01v8 w=220 l=0.5 nf=22 ad=31.9 as=31.9 pd=251 ps=251

* ------------------------------------------------------------------
* load rail VH
* ------------------------------------------------------------------

* Native follower, because a 1.8 V follower cannot lift VH above
* about 0.8 V from a 1.62 V supply. Its gate comes from a replica
* of switch and follower over the tail drop, so VH follows the
* switch threshold and not VDD, to keep the off switch off at ff_hot.
* VH also leaves the block for the gate of the switch copy that holds
* the VBD diode's drain in ld_bias.
XFH  VDD VHG VH VSS sky130_fd_pr__nfet_03v3_nvt w=200 l=0.5 nf=20 ad=29 as=29 pd=220 ps=220
XCH  VH  VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* Replica at 1/45 of the follower and 1/100 of the switch. The tail
* resistor drops about 0.3 V at 100 uA, which is where the tail node
* T of ld_core sits at full scale.
XFR  VHG  VHG  HREP VSS sky130_fd_pr__nfet_03v3_nvt w=4.4 l=0.5 nf=1 ad=1.28 as=1.28 pd=9.38 ps=9.38
XSR  HREP HREP TREP VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78
XTR  TREP VSS  VSS  sky130_fd_pr__res_high_po w=0.69 l=7 m=1
XCG  VHG  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1

* Replica current of 100 uA from VBN, turned up to VDDL by a 5 V
* mirror. A resistor from VDDL fed it before, which left T at 0.18 V
* with VDDL at 3.0 V.
XNR  RSNK VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XKR  RPG  VDD  RSNK VSS  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=22.9 ps=45.8
XPD  RPG  RPG  VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPM  VHG  RPG  VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends ld_predrv
