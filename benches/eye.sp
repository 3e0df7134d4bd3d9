rodapc output stage, PRBS7 eye
* ------------------------------------------------------------------
* eye.sp  PRBS7 eye of the laser current
* ------------------------------------------------------------------

.include benches/models/laser.sp
.include benches/stimulus/prbs7.inc

* ------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------

.param code = {iref > 180 ? 113 : iref > 90 ? 58 : 29}
.param pre  = {iref > 180 ? 10 : iref > 90 ? 7 : 6}

.param c0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param c1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param c2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param c3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param c4 = {floor(code / 16) - 2 * floor(code / 32)}
.param c5 = {floor(code / 32) - 2 * floor(code / 64)}
.param c6 = {floor(code / 64) - 2 * floor(code / 128)}
.param p0 = {floor(pre / 1) - 2 * floor(pre / 2)}
.param p1 = {floor(pre / 2) - 2 * floor(pre / 4)}
.param p2 = {floor(pre / 4) - 2 * floor(pre / 8)}
.param p3 = {floor(pre / 8) - 2 * floor(pre / 16)}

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
VBEN bens 0 {vdd}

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

* 2 ns lead-in, two PRBS7 periods and four spare bits. A 10 ps step
* ceiling reads every edge within 1 ps of a 2 ps ceiling at tt, in a
* third of the time, because the tolerance already sets the step on edges.
.tran 1p 209.4n 0 10p

.control
save v(li) v(xlaser.light) v(swp) v(swn) v(vh) v(xc.t) v(xc.a)
run

set wr_singlescale
set wr_vecnames
wrdata eye.txt v(li) v(xlaser.light)

* headroom during ones, after the settling bits
let tnow   = time
let lione  = v(li) gt 0.5 * (vecmax(v(li)) + vecmin(v(li)))
let valid  = lione * (tnow gt 10n)
let vh_on  = v(vh) * valid + 9 * (1 - valid)
let t_on   = v(xc.t)  * valid + 9 * (1 - valid)
let a_on   = v(xc.a)  * valid + 9 * (1 - valid)
let vh_v      = vecmin(vh_on)
let tail_v    = vecmin(t_on)
let cascode_v = vecmin(a_on)

* switch gate edge, differential, over the second period
let swd    = v(swp) - v(swn)
let swhi   = vecmax(swd)
let swlo   = vecmin(swd)
let sw20   = swlo + 0.2 * (swhi - swlo)
let sw80   = swlo + 0.8 * (swhi - swlo)
let gr20 = -1
let gr80 = -1
let gf80 = -1
let gf20 = -1
meas tran gr20 when swd=$&sw20 rise=1 from=104n > /dev/null
meas tran gr80 when swd=$&sw80 rise=1 from=104n > /dev/null
meas tran gf80 when swd=$&sw80 fall=1 from=104n > /dev/null
meas tran gf20 when swd=$&sw20 fall=1 from=104n > /dev/null
if gr20 < 0 | gr80 < 0 | gf20 < 0 | gf80 < 0
  echo "error: switch gate edge not found"
  quit 1
end
let gate_rise = gr80 - gr20
let gate_fall = gf20 - gf80
let gate_edge_ps = 0.5e12 * (gate_rise + gate_fall + abs(gate_rise - gate_fall))

echo "vh_v = $&vh_v"
echo "tail_v = $&tail_v"
echo "cascode_v = $&cascode_v"
echo "gate_edge_ps = $&gate_edge_ps"
.endc

.end
