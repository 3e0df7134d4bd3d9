rodapc drawn output core, PRBS7 edges at full scale
* ------------------------------------------------------------------
* core.sp  laser-current edges of the extracted core
* ------------------------------------------------------------------

.include benches/models/laser.sp
.include benches/stimulus/prbs7.inc
.include spice/ld_bias.sp
.include spice/ld_predrv.sp

* ------------------------------------------------------------------
* supplies and bench sources, code 127 and PRE 15
* ------------------------------------------------------------------

VDD   vdd  0 {vdd}
VDDL  vddl 0 {vddl}
IBIAS vdd  ibias 20u
VHIGH high 0 {vdd}

RC0 high code0 100
RC1 high code1 100
RC2 high code2 100
RC3 high code3 100
RC4 high code4 100
RC5 high code5 100
RC6 high code6 100
RP0 high pre0  100
RP1 high pre1  100
RP2 high pre2  100
RP3 high pre3  100
RBEN high ben  100

XDATA txp txn prbs7_data

* ------------------------------------------------------------------
* output stage and laser
* ------------------------------------------------------------------

XB ibias vbd vbp vcas vbn ibm vh vdd vddl 0 ld_bias
XP txp txn swp swn vbn vh vdd vddl 0 ld_predrv
XC out swp swn code0 code1 code2 code3 code4 code5 code6
+  pre0 pre1 pre2 pre3 ben vbd vbp vcas vdd vddl 0 ld_core
XLASER vddl out mon li pd laser gain=1

* monitor input of mon_fe, a low-impedance node near 1 V
VMON mon 0 1.0

* IBM load, a PMOS diode as in mon_fe
XIBM ibm ibm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wires between the blocks, outside the drawn core
CWSWP swp  0 20f
CWSWN swn  0 20f
CWOUT out  0 100f
CWVBD vbd  0 50f
CWVBP vbp  0 50f
CWVCS vcas 0 50f
CWVBN vbn  0 30f
CWVH  vh   0 20f

* ------------------------------------------------------------------
* transient
* ------------------------------------------------------------------

* 2 ns lead-in, two PRBS7 periods and four spare bits. A 10 ps step
* ceiling reads every edge within 1 ps of a 2 ps ceiling at tt, in a
* third of the time, because the tolerance already sets the step on edges.
.tran 1p 209.4n 0 10p

.control
save v(li)
run

set wr_singlescale
set wr_vecnames
wrdata core.txt v(li)
.endc

.end
