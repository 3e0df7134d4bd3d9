* ------------------------------------------------------------------
* strobe_gen.sp  word counter, strobe gate and word clock
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------

* Junction areas assume a 0.29 um diffusion on each side of the gate.
* Default widths make the stacks about as strong as a 0.42/0.84 inverter.
.subckt strobe_gen_inv A Y VDD VSS wn=0.42 wp=0.84
Xp  Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xn  Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_inv

.subckt strobe_gen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
Xpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb n1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_nand2

.subckt strobe_gen_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
Xpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb n1 B n2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc n2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_nand3

.subckt strobe_gen_nand4 A B C D Y VDD VSS wn=1.68 wp=0.84
Xpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpd Y  D VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna Y  A n1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb n1 B n2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc n2 C n3  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnd n3 D VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_nand4

* Y = not (C and (A or B))
.subckt strobe_gen_oai21 A B C Y VDD VSS wn=0.84 wp=1.26
Xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y  B n1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xnc Y  C n2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xna n2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb n2 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_oai21

.subckt strobe_gen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
Xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb Y  B n1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna Y  A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb Y  B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_nor2

* Y = not ((A and B and C) or (D and E))
.subckt strobe_gen_aoi32 A B C D E Y VDD VSS wn=1.26 wp=1.26
Xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpb n1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpc n1 C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpd Y  D n1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xpe Y  E n1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
Xna Y  A n2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnb n2 B n3  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnc n3 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xnd Y  D n4  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
Xne n4 E VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends strobe_gen_aoi32

* Y = not ((A and B) or C). B is the late input, next to the output in
* the pull-down stack, and C's device alone touches the output above.
.subckt strobe_gen_aoi21 A B C Y VDD VSS wab=4 wc=2 wpab=2 wpc=4
Xpa n1 A VDD VDD sky130_fd_pr__pfet_01v8 w={wpab} l=0.15 nf=1 ad={wpab*0.29} as={wpab*0.29} pd={2*wpab+0.58} ps={2*wpab+0.58}
Xpb n1 B VDD VDD sky130_fd_pr__pfet_01v8 w={wpab} l=0.15 nf=1 ad={wpab*0.29} as={wpab*0.29} pd={2*wpab+0.58} ps={2*wpab+0.58}
Xpc Y  C n1  VDD sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 nf=1 ad={wpc*0.29} as={wpc*0.29} pd={2*wpc+0.58} ps={2*wpc+0.58}
Xnb Y  B n2  VSS sky130_fd_pr__nfet_01v8 w={wab} l=0.15 nf=1 ad={wab*0.29} as={wab*0.29} pd={2*wab+0.58} ps={2*wab+0.58}
Xna n2 A VSS VSS sky130_fd_pr__nfet_01v8 w={wab} l=0.15 nf=1 ad={wab*0.29} as={wab*0.29} pd={2*wab+0.58} ps={2*wab+0.58}
Xnc Y  C VSS VSS sky130_fd_pr__nfet_01v8 w={wc} l=0.15 nf=1 ad={wc*0.29} as={wc*0.29} pd={2*wc+0.58} ps={2*wc+0.58}
.ends strobe_gen_aoi21

* ------------------------------------------------------------------
* Single-phase flop with asynchronous clear
* ------------------------------------------------------------------

* True single-phase clock flop, rising edge. RST high pulls the
* precharged node Y low, which sets QB high and Q low whatever CLK is
* doing. Y and QB are dynamic while CLK is low, so CLK must keep running.
.subckt strobe_gen_flop D CLK RST Q VDD VSS wq=0.84

* input stage, transparent while CLK is low
Xp1  n1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xp2  X  CLK n1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn1  X  D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; one device against two pfets

* precharged stage, 1.26 um stacks to evaluate within 100 ps at ss_cold
Xp3  n2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xp4  Y  RST n2  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn2  Y  X   n3  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn3  n3 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn4  Y  RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    ; minimum, clear is static

* output stage, narrow pull-down so the evaluation race of Y cannot dip QB far
Xp5  QB Y   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn5  QB CLK n4  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn6  n4 Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter, low threshold to reject that dip
Xp6  Q  QB  VDD VDD sky130_fd_pr__pfet_01v8 w={wq} l=0.15 nf=1 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58}
Xn7  Q  QB  VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=0.15 nf=1 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58}

.ends strobe_gen_flop

* The same flop with an asynchronous set. RST high pulls QB low and
* opens QB's pull-up, so Q is high whatever CLK and Y are doing.
.subckt strobe_gen_flop_set D CLK RST Q VDD VSS wq=0.84

* input stage, transparent while CLK is low
Xp1  n1 D   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xp2  X  CLK n1  VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn1  X  D   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* precharged stage
Xp3  Y  CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn2  Y  X   n3  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10
Xn3  n3 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.37 as=0.37 pd=3.10 ps=3.10

* output stage, pull-up opened by RST
Xp4  n2 RST VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
Xp5  QB Y   n2  VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.73 as=0.73 pd=5.62 ps=5.62
Xn5  QB CLK n4  VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn6  n4 Y   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn8  QB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverter, low threshold
Xp6  Q  QB  VDD VDD sky130_fd_pr__pfet_01v8 w={wq} l=0.15 nf=1 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58}
Xn7  Q  QB  VSS VSS sky130_fd_pr__nfet_01v8 w={wq} l=0.15 nf=1 ad={wq*0.29} as={wq*0.29} pd={2*wq+0.58} ps={2*wq+0.58}

.ends strobe_gen_flop_set

* ------------------------------------------------------------------
* strobe_gen
* ------------------------------------------------------------------

.subckt strobe_gen CLK TXD_P TXD_N ARM RST_N TRACK WCLK FIRED VDD VSS

* reset inverter
Xrst   RST_N rst VDD VSS strobe_gen_inv wn=0.84 wp=1.68    ; nine flops

* Johnson counter, cleared to 0000
Xf0  q3n  CLK rst q0 VDD VSS strobe_gen_flop
Xf1  q0   CLK rst q1 VDD VSS strobe_gen_flop
Xf2  d2   CLK rst q2 VDD VSS strobe_gen_flop
Xf3  q2   CLK rst q3 VDD VSS strobe_gen_flop

* D2 = Q1 and (Q0 or Q2) folds the eight unused states into the cycle
Xc0  q0 q2 q1 d2n VDD VSS strobe_gen_oai21
Xc1  d2n d2       VDD VSS strobe_gen_inv

Xq0n q0 q0n VDD VSS strobe_gen_inv
Xq1n q1 q1n VDD VSS strobe_gen_inv
Xq3n q3 q3n VDD VSS strobe_gen_inv

* ------------------------------------------------------------------
* Phases registered on the rising edge
* ------------------------------------------------------------------

* The strobed bit is the first one after reset (state 0001), so PS is
* decoded from 0000 and is high for the whole strobed bit.
Xd0  q0 q3 ps_d VDD VSS strobe_gen_nor2
Xfp  ps_d CLK rst ps VDD VSS strobe_gen_flop wq=1.26

* CLRN is low in the fifth bit after the strobed one (state 1100),
* decoded from 1110.
Xd1  q1 q0n clrn_d VDD VSS strobe_gen_nand2
Xfc  clrn_d CLK rst clrn VDD VSS strobe_gen_flop wq=1.26

* ------------------------------------------------------------------
* Hold enable and late hold, on the falling edge
* ------------------------------------------------------------------

Xck  CLK clkb VDD VSS strobe_gen_inv wn=0.84 wp=1.68    ; two flops

* EN is set in the middle of the strobed bit and held until CLRN
Xe0  ps TXD_P ARM en clrn en_d_n VDD VSS strobe_gen_aoi32
Xfe  en_d_n clkb rst en_n VDD VSS strobe_gen_flop_set
Xe1  en_n en VDD VSS strobe_gen_inv wn=1.26 wp=2.52    ; TRACK gate, its own hold term and LATE

* LATE follows EN half a bit later and clears with it. Its flop has a
* plain clear, so LATE rises through the fast side of the flop.
Xl0  en clrn late_d_n VDD VSS strobe_gen_nand2
Xl1  late_d_n late_d VDD VSS strobe_gen_inv
Xfl  late_d clkb rst late VDD VSS strobe_gen_flop wq=1.26

* ------------------------------------------------------------------
* Track gate
* ------------------------------------------------------------------

* TXD_N of a following zero drives TRACK through one gate, so the
* hold tracks the data edge at every corner.
Xtr  en TXD_N late TRACK VDD VSS strobe_gen_aoi21 wab=6 wc=2 wpab=2 wpc=2    ; 40 ps at tt into about 27 fF

* ------------------------------------------------------------------
* Fired flag and word clock
* ------------------------------------------------------------------

* fired flag, reloaded at the end of every strobed bit
Xpn  ps ps_n                 VDD VSS strobe_gen_inv
Xg3  ps TXD_P ARM set_n      VDD VSS strobe_gen_nand3
Xg4  fired_q ps_n hold_n     VDD VSS strobe_gen_nand2
Xg5  set_n hold_n d_fired    VDD VSS strobe_gen_nand2
Xff  d_fired CLK rst fired_q VDD VSS strobe_gen_flop

* word clock, rises at the fifth bit of the word
Xw0  q1n wclk_b VDD VSS strobe_gen_inv wn=0.42 wp=0.84
Xw1  wclk_b WCLK VDD VSS strobe_gen_inv wn=1.26 wp=2.52    ; about 20 fF of clock tree

* fired output
Xo0  fired_q fired_b VDD VSS strobe_gen_inv wn=0.42 wp=0.84    ; minimum, keeps the flop output light
Xo1  fired_b FIRED   VDD VSS strobe_gen_inv wn=1.26 wp=2.52    ; fanout 3, drives the controller's input

.ends strobe_gen
