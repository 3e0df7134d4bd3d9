* ------------------------------------------------------------------
* ld_core.sp  cascoded laser switch, DAC and pre-bias sink
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* DAC unit, 80 uA
* ------------------------------------------------------------------
.subckt ld_core_unit T G VSS
* W 6 L 0.5 keeps the knee near 0.22 V and the gate charge small. Two
* 3 um fingers share the drain, so every unit is one array site.
XM T G VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends ld_core_unit

* ------------------------------------------------------------------
* pre-bias unit, 200 uA
* ------------------------------------------------------------------
.subckt ld_core_prebias_unit P G VSS
* 2.5 DAC units wide at the same length, so VBP tracks VBD
XM P G VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=2 ad=2.18 as=4.35 pd=17.9 ps=31.2
.ends ld_core_prebias_unit

* ------------------------------------------------------------------
* bit gate, BEN AND bit, steers a unit gate bus
* ------------------------------------------------------------------
.subckt ld_core_gate BIT BEN VB BUS VDD VSS wsb=1 nsb=1 wsg=1 nsg=1 wip=1 nip=1 win=1 nin=1
+ wnp=1 nnp=1 wnn=1 nnn=1

* NAND and inverter from 5 V devices. The 60 ps BEN edges kick OFF and
* ON up to 0.15 V over VDD, so no 1.8 V device may touch either node.
XNP1 OFF BIT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wnp} l=0.5 nf={nnp} ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58*nnp} ps={2*wnp+0.58*nnp}
XNP2 OFF BEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wnp} l=0.5 nf={nnp} ad={0.29*wnp} as={0.29*wnp} pd={2*wnp+0.58*nnp} ps={2*wnp+0.58*nnp}
XNN1 OFF BIT MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnn} l=0.5 nf={nnn} ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58*nnn} ps={2*wnn+0.58*nnn}
XNN2 MID BEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wnn} l=0.5 nf={nnn} ad={0.29*wnn} as={0.29*wnn} pd={2*wnn+0.58*nnn} ps={2*wnn+0.58*nnn}
XIP ON OFF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wip} l=0.5 nf={nip} ad={0.29*wip} as={0.29*wip} pd={2*wip+0.58*nip} ps={2*wip+0.58*nip}
XIN ON OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={win} l=0.5 nf={nin} ad={0.29*win} as={0.29*win} pd={2*win+0.58*nin} ps={2*win+0.58*nin}

* Bus switches, 5 V. XSB is a native device, 3 um a DAC unit, because
* its gate stops at VDD: at ss_cold it keeps about 0.5 V of drive over
* VBD, where an enhancement 5 V device would be off. Gated off, it leaks
* about 0.2 uA a um from VB into the grounded bus at ff_hot.
XSB VB ON BUS VSS sky130_fd_pr__nfet_05v0_nvt w={wsb} l=0.9 nf={nsb} ad={0.29*wsb} as={0.29*wsb} pd={2*wsb+0.58*nsb} ps={2*wsb+0.58*nsb}
XSG BUS OFF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wsg} l=0.5 nf={nsg} ad={0.29*wsg} as={0.29*wsg} pd={2*wsg+0.58*nsg} ps={2*wsg+0.58*nsg}
.ends ld_core_gate

* ------------------------------------------------------------------
* output core
* ------------------------------------------------------------------
.subckt ld_core OUT SWP SWN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ PRE0 PRE1 PRE2 PRE3 BEN VBD VBP VCAS VDD VDDL VSS

* Cascodes, 600 um so 13.2 mA passes in 0.34 V at ss_cold. The
* pre-bias sink hangs on node A, so the laser cascode never turns off
* inside a burst. With a cascode of its own, A floated up during zeros
* and drew a slow tail of charge from OUT.
XCP OUT   VCAS A VSS sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=87 as=87 pd=660 ps=660
XCN DUMMY VCAS B VSS sky130_fd_pr__nfet_g5v0d10v5 w=600 l=0.5 nf=60 ad=87 as=87 pd=660 ps=660

* switch pair, 160 um for 10.16 mA in 0.25 V with VH near 1.33 V
XSP A SWP T VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=23.2 pd=184 ps=184
XSN B SWN T VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 ad=23.2 as=23.2 pd=184 ps=184

* dummy load, four 400 ohm strips for current density
XRD VDDL DUMMY VSS sky130_fd_pr__res_high_po w=5.73 l=5.77 m=4

* bit gates
XG0 CODE0 BEN VBD GD0 VDD VSS ld_core_gate wsb=3 nsb=1 wsg=0.5 nsg=1 wip=1 nip=1 win=0.5 nin=1 wnp=1 nnp=1 wnn=1 nnn=1
XG1 CODE1 BEN VBD GD1 VDD VSS ld_core_gate wsb=6 nsb=1 wsg=1 nsg=1 wip=1.5 nip=1 win=0.6 nin=1 wnp=1 nnp=1 wnn=1 nnn=1
XG2 CODE2 BEN VBD GD2 VDD VSS ld_core_gate wsb=12 nsb=2 wsg=2 nsg=1 wip=3 nip=1 win=1.2 nin=1 wnp=1 nnp=1 wnn=1 nnn=1
XG3 CODE3 BEN VBD GD3 VDD VSS ld_core_gate wsb=24 nsb=3 wsg=4 nsg=1 wip=6 nip=2 win=2.4 nin=1 wnp=2 nnp=1 wnn=2 nnn=1
XG4 CODE4 BEN VBD GD4 VDD VSS ld_core_gate wsb=48 nsb=6 wsg=8 nsg=1 wip=12 nip=3 win=4.8 nin=1 wnp=4 nnp=1 wnn=4 nnn=1
XG5 CODE5 BEN VBD GD5 VDD VSS ld_core_gate wsb=96 nsb=12 wsg=16 nsg=2 wip=24 nip=6 win=9.6 nin=2 wnp=8 nnp=2 wnn=8 nnn=1
XG6 CODE6 BEN VBD GD6 VDD VSS ld_core_gate wsb=192 nsb=24 wsg=32 nsg=4 wip=48 nip=12 win=19.2 nin=3 wnp=16 nnp=4 wnn=16 nnn=2
XH0 PRE0 BEN VBP GP0 VDD VSS ld_core_gate wsb=7.5 nsb=1 wsg=1.25 nsg=1 wip=2 nip=1 win=0.75 nin=1 wnp=1 nnp=1 wnn=1 nnn=1
XH1 PRE1 BEN VBP GP1 VDD VSS ld_core_gate wsb=15 nsb=2 wsg=2.5 nsg=1 wip=4 nip=1 win=1.5 nin=1 wnp=1.25 nnp=1 wnn=1.25 nnn=1
XH2 PRE2 BEN VBP GP2 VDD VSS ld_core_gate wsb=30 nsb=4 wsg=5 nsg=1 wip=8 nip=2 win=3 nin=1 wnp=2.5 nnp=1 wnn=2.5 nnn=1
XH3 PRE3 BEN VBP GP3 VDD VSS ld_core_gate wsb=60 nsb=8 wsg=10 nsg=2 wip=16 nip=4 win=6 nin=1 wnp=5 nnp=2 wnn=5 nnn=1

* DAC units
XU0 T GD0 VSS ld_core_unit
XU1 T GD1 VSS ld_core_unit
XU2 T GD1 VSS ld_core_unit
XU3 T GD2 VSS ld_core_unit
XU4 T GD2 VSS ld_core_unit
XU5 T GD2 VSS ld_core_unit
XU6 T GD2 VSS ld_core_unit
XU7 T GD3 VSS ld_core_unit
XU8 T GD3 VSS ld_core_unit
XU9 T GD3 VSS ld_core_unit
XU10 T GD3 VSS ld_core_unit
XU11 T GD3 VSS ld_core_unit
XU12 T GD3 VSS ld_core_unit
XU13 T GD3 VSS ld_core_unit
XU14 T GD3 VSS ld_core_unit
XU15 T GD4 VSS ld_core_unit
XU16 T GD4 VSS ld_core_unit
XU17 T GD4 VSS ld_core_unit
XU18 T GD4 VSS ld_core_unit
XU19 T GD4 VSS ld_core_unit
XU20 T GD4 VSS ld_core_unit
XU21 T GD4 VSS ld_core_unit
XU22 T GD4 VSS ld_core_unit
XU23 T GD4 VSS ld_core_unit
XU24 T GD4 VSS ld_core_unit
XU25 T GD4 VSS ld_core_unit
XU26 T GD4 VSS ld_core_unit
XU27 T GD4 VSS ld_core_unit
XU28 T GD4 VSS ld_core_unit
XU29 T GD4 VSS ld_core_unit
XU30 T GD4 VSS ld_core_unit
XU31 T GD5 VSS ld_core_unit
XU32 T GD5 VSS ld_core_unit
XU33 T GD5 VSS ld_core_unit
XU34 T GD5 VSS ld_core_unit
XU35 T GD5 VSS ld_core_unit
XU36 T GD5 VSS ld_core_unit
XU37 T GD5 VSS ld_core_unit
XU38 T GD5 VSS ld_core_unit
XU39 T GD5 VSS ld_core_unit
XU40 T GD5 VSS ld_core_unit
XU41 T GD5 VSS ld_core_unit
XU42 T GD5 VSS ld_core_unit
XU43 T GD5 VSS ld_core_unit
XU44 T GD5 VSS ld_core_unit
XU45 T GD5 VSS ld_core_unit
XU46 T GD5 VSS ld_core_unit
XU47 T GD5 VSS ld_core_unit
XU48 T GD5 VSS ld_core_unit
XU49 T GD5 VSS ld_core_unit
XU50 T GD5 VSS ld_core_unit
XU51 T GD5 VSS ld_core_unit
XU52 T GD5 VSS ld_core_unit
XU53 T GD5 VSS ld_core_unit
XU54 T GD5 VSS ld_core_unit
XU55 T GD5 VSS ld_core_unit
XU56 T GD5 VSS ld_core_unit
XU57 T GD5 VSS ld_core_unit
XU58 T GD5 VSS ld_core_unit
XU59 T GD5 VSS ld_core_unit
XU60 T GD5 VSS ld_core_unit
XU61 T GD5 VSS ld_core_unit
XU62 T GD5 VSS ld_core_unit
XU63 T GD6 VSS ld_core_unit
XU64 T GD6 VSS ld_core_unit
XU65 T GD6 VSS ld_core_unit
XU66 T GD6 VSS ld_core_unit
XU67 T GD6 VSS ld_core_unit
XU68 T GD6 VSS ld_core_unit
XU69 T GD6 VSS ld_core_unit
XU70 T GD6 VSS ld_core_unit
XU71 T GD6 VSS ld_core_unit
XU72 T GD6 VSS ld_core_unit
XU73 T GD6 VSS ld_core_unit
XU74 T GD6 VSS ld_core_unit
XU75 T GD6 VSS ld_core_unit
XU76 T GD6 VSS ld_core_unit
XU77 T GD6 VSS ld_core_unit
XU78 T GD6 VSS ld_core_unit
XU79 T GD6 VSS ld_core_unit
XU80 T GD6 VSS ld_core_unit
XU81 T GD6 VSS ld_core_unit
XU82 T GD6 VSS ld_core_unit
XU83 T GD6 VSS ld_core_unit
XU84 T GD6 VSS ld_core_unit
XU85 T GD6 VSS ld_core_unit
XU86 T GD6 VSS ld_core_unit
XU87 T GD6 VSS ld_core_unit
XU88 T GD6 VSS ld_core_unit
XU89 T GD6 VSS ld_core_unit
XU90 T GD6 VSS ld_core_unit
XU91 T GD6 VSS ld_core_unit
XU92 T GD6 VSS ld_core_unit
XU93 T GD6 VSS ld_core_unit
XU94 T GD6 VSS ld_core_unit
XU95 T GD6 VSS ld_core_unit
XU96 T GD6 VSS ld_core_unit
XU97 T GD6 VSS ld_core_unit
XU98 T GD6 VSS ld_core_unit
XU99 T GD6 VSS ld_core_unit
XU100 T GD6 VSS ld_core_unit
XU101 T GD6 VSS ld_core_unit
XU102 T GD6 VSS ld_core_unit
XU103 T GD6 VSS ld_core_unit
XU104 T GD6 VSS ld_core_unit
XU105 T GD6 VSS ld_core_unit
XU106 T GD6 VSS ld_core_unit
XU107 T GD6 VSS ld_core_unit
XU108 T GD6 VSS ld_core_unit
XU109 T GD6 VSS ld_core_unit
XU110 T GD6 VSS ld_core_unit
XU111 T GD6 VSS ld_core_unit
XU112 T GD6 VSS ld_core_unit
XU113 T GD6 VSS ld_core_unit
XU114 T GD6 VSS ld_core_unit
XU115 T GD6 VSS ld_core_unit
XU116 T GD6 VSS ld_core_unit
XU117 T GD6 VSS ld_core_unit
XU118 T GD6 VSS ld_core_unit
XU119 T GD6 VSS ld_core_unit
XU120 T GD6 VSS ld_core_unit
XU121 T GD6 VSS ld_core_unit
XU122 T GD6 VSS ld_core_unit
XU123 T GD6 VSS ld_core_unit
XU124 T GD6 VSS ld_core_unit
XU125 T GD6 VSS ld_core_unit
XU126 T GD6 VSS ld_core_unit

* pre-bias units, on node A
XV0 A GP0 VSS ld_core_prebias_unit
XV1 A GP1 VSS ld_core_prebias_unit
XV2 A GP1 VSS ld_core_prebias_unit
XV3 A GP2 VSS ld_core_prebias_unit
XV4 A GP2 VSS ld_core_prebias_unit
XV5 A GP2 VSS ld_core_prebias_unit
XV6 A GP2 VSS ld_core_prebias_unit
XV7 A GP3 VSS ld_core_prebias_unit
XV8 A GP3 VSS ld_core_prebias_unit
XV9 A GP3 VSS ld_core_prebias_unit
XV10 A GP3 VSS ld_core_prebias_unit
XV11 A GP3 VSS ld_core_prebias_unit
XV12 A GP3 VSS ld_core_prebias_unit
XV13 A GP3 VSS ld_core_prebias_unit
XV14 A GP3 VSS ld_core_prebias_unit

.ends ld_core
