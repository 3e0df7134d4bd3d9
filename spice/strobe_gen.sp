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

* ------------------------------------------------------------------
* strobe_gen
* ------------------------------------------------------------------

.subckt strobe_gen CLK TXD_P TXD_N ARM RST_N TRACK WCLK FIRED VDD VSS

* reset inverter, drives 12 gates
Xrst   RST_N rst VDD VSS strobe_gen_inv wn=0.84 wp=1.68    ; 12 gates of about 0.5 um each

* Johnson counter, cleared to 0000
Xf0  q3n  CLK rst q0 VDD VSS strobe_gen_flop
Xf1  q0   CLK rst q1 VDD VSS strobe_gen_flop
Xf2  d2   CLK rst q2 VDD VSS strobe_gen_flop
Xf3  q2   CLK rst q3 VDD VSS strobe_gen_flop

* D2 = Q1 and (Q0 or Q2) folds the eight unused states into the cycle
Xc0  q0 q2 q1 d2n VDD VSS strobe_gen_oai21
Xc1  d2n d2       VDD VSS strobe_gen_inv

* phase decode
Xq0n q0 q0n VDD VSS strobe_gen_inv
Xq1n q1 q1n VDD VSS strobe_gen_inv
Xq3n q3 q3n VDD VSS strobe_gen_inv

* strobe gate, armed in the last bit of the word (state 0000)
Xg0  q0n q3n TXD_P ARM en_n VDD VSS strobe_gen_nand4
Xg1  STB q0 q1n     stay_n   VDD VSS strobe_gen_nand3
Xg2  en_n stay_n d_stb       VDD VSS strobe_gen_nand2

* The strobe flop and the track inverter set the hold delay.
* The laser's delay from CLK stays near 181 ps at every corner while
* gate delays grow by about 1.36 at ss_cold, so every added gate makes
* the hold later there than at tt.
Xfs  d_stb CLK rst STB       VDD VSS strobe_gen_flop wq=2.52    ; drives the track inverter

* track and hold, low while STB is high
Xtr  STB TRACK               VDD VSS strobe_gen_inv wn=2 wp=4    ; track switches, latch clock and wiring, about 20 fF

* fired flag, reloaded at every word boundary
Xg3  q0n q3n ph7_n           VDD VSS strobe_gen_nand2
Xg4  fired_q ph7_n hold_n    VDD VSS strobe_gen_nand2
Xg5  en_n hold_n d_fired     VDD VSS strobe_gen_nand2
Xff  d_fired CLK rst fired_q VDD VSS strobe_gen_flop

* word clock, rises at the fifth bit of the word
Xw0  q0n wclk_b VDD VSS strobe_gen_inv wn=0.42 wp=0.84    ; minimum, q0n also feeds the decode
Xw1  wclk_b WCLK VDD VSS strobe_gen_inv wn=1.26 wp=2.52    ; about 20 fF of clock tree

* fired output
Xo0  fired_q fired_b VDD VSS strobe_gen_inv wn=0.42 wp=0.84    ; minimum, keeps the flop output light
Xo1  fired_b FIRED   VDD VSS strobe_gen_inv wn=1.26 wp=2.52    ; fanout 3, drives the controller's input

.ends strobe_gen
