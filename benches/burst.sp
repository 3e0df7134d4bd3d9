rodapc output stage, burst enable
* ------------------------------------------------------------------
* burst.sp  burst-enable timing and off current
* ------------------------------------------------------------------

.include benches/models/laser.sp

* ------------------------------------------------------------------
* full scale, data held at one
* ------------------------------------------------------------------

.param c0 = 1
.param c1 = 1
.param c2 = 1
.param c3 = 1
.param c4 = 1
.param c5 = 1
.param c6 = 1
.param p0 = 1
.param p1 = 1
.param p2 = 1
.param p3 = 1

* ------------------------------------------------------------------
* supplies and bench sources
* ------------------------------------------------------------------

VDD   vdd  0 {vdd}
VDDL  vddl 0 {vddl}
IBIAS vdd  ibias 20u

VC0 c0s 0 {c0 * vdd}
VC1 c1s 0 {c1 * vdd}
VC2 c2s 0 {c2 * vdd}
VC3 c3s 0 {c3 * vdd}
VC4 c4s 0 {c4 * vdd}
VC5 c5s 0 {c5 * vdd}
VC6 c6s 0 {c6 * vdd}
VP0 p0s 0 {p0 * vdd}
VP1 p1s 0 {p1 * vdd}
VP2 p2s 0 {p2 * vdd}
VP3 p3s 0 {p3 * vdd}
* 60 ps 20-80% edges
VBEN bens 0 pwl(0 0 4.95n 0 5.05n {vdd} 44.95n {vdd} 45.05n 0)

RC0 c0s code0 100
RC1 c1s code1 100
RC2 c2s code2 100
RC3 c3s code3 100
RC4 c4s code4 100
RC5 c5s code5 100
RC6 c6s code6 100
RP0 p0s pre0  100
RP1 p1s pre1  100
RP2 p2s pre2  100
RP3 p3s pre3  100
RBEN bens ben 100

VTXP txps 0 {vdd}
VTXN txns 0 0
RTXP txps txp 100
RTXN txns txn 100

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

* wire estimates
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

.tran 1p 70n 0 10p

.control
* rating probes, written by python3 -m measure.burst --write
set rating_probes = ( v(ibias) v(ibm) v(swn) v(swp) v(txn) v(txp) v(vbd) v(vbn) v(vbp) v(vdd) v(vh) v(xb.arep) v(xb.fsnk) v(xb.pref) v(xb.sink) v(xb.td) v(xb.trep) v(xc.a) v(xc.b) v(xc.gd0) v(xc.gd1) v(xc.gd2) v(xc.gd3) v(xc.gd4) v(xc.gd5) v(xc.gd6) v(xc.gp0) v(xc.gp1) v(xc.gp2) v(xc.gp3) v(xc.t) v(xp.c1) v(xp.c2) v(xp.hrep) v(xp.rsnk) v(xp.s1n) v(xp.s1p) v(xp.trep) )
* end of rating probes
save v(ben) v(li) $rating_probes
run

set wr_singlescale
set wr_vecnames
wrdata burst.txt v(ben) v(li)
wrdata rating.txt $rating_probes
.endc

.end
