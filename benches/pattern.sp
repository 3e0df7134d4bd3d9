rodapc laser and monitor at the ends of an isolated one and a run of seven
* ------------------------------------------------------------------
* pattern.sp  isolated one against a run of seven at 240 uA
* ------------------------------------------------------------------
* Written from the output stage of benches/mon_deck.py at code 113 and
* PRE 10, with one monitor copy tracking.
.include benches/stimulus/prbs7.inc
.include benches/models/laser.sp

Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}

* seven zeros, a run of seven, two zeros and an isolated one
Vtxp    txps    0       pwl(
+ 0 0 7677.010p 0 7777.010p {vdd} 13304.019p {vdd}
+ 13404.019p 0 14911.736p 0 15011.736p {vdd} 15715.595p {vdd}
+ 15815.595p 0 17323.312p 0 17423.312p {vdd})
Rtxp    txps    txp     100
Vtxn    txns    0       pwl(
+ 0 {vdd} 7677.010p {vdd} 7777.010p 0 13304.019p 0
+ 13404.019p {vdd} 14911.736p {vdd} 15011.736p 0 15715.595p 0
+ 15815.595p {vdd} 17323.312p {vdd} 17423.312p 0)
Rtxn    txns    txn     100
Vben    bens    0       pwl(0 0 450p 0 550p {vdd})
Rben    bens    ben     100

* code 113, pre-bias 10
Vcode0_2  code0s_2  0  {vdd}
Rcode0_2  code0s_2  code0_2  100
Vcode1_2  code1s_2  0  0
Rcode1_2  code1s_2  code1_2  100
Vcode2_2  code2s_2  0  0
Rcode2_2  code2s_2  code2_2  100
Vcode3_2  code3s_2  0  0
Rcode3_2  code3s_2  code3_2  100
Vcode4_2  code4s_2  0  {vdd}
Rcode4_2  code4s_2  code4_2  100
Vcode5_2  code5s_2  0  {vdd}
Rcode5_2  code5s_2  code5_2  100
Vcode6_2  code6s_2  0  {vdd}
Rcode6_2  code6s_2  code6_2  100
Vpre0_2  pre0s_2  0  0
Rpre0_2  pre0s_2  pre0_2  100
Vpre1_2  pre1s_2  0  {vdd}
Rpre1_2  pre1s_2  pre1_2  100
Vpre2_2  pre2s_2  0  0
Rpre2_2  pre2s_2  pre2_2  100
Vpre3_2  pre3s_2  0  {vdd}
Rpre3_2  pre3s_2  pre3_2  100
Ibias_2  vdd  ibias_2  20u
Xbias_2  ibias_2 vbd_2 vbp_2 vcas_2 vbn_2 ibm_2 vh_2 vdd vddl 0 ld_bias
Xpredrv_2  txp txn swp_2 swn_2 vbn_2 vh_2 vdd vddl 0 ld_predrv
Xcore_2  out_2 swp_2 swn_2 code0_2 code1_2 code2_2 code3_2 code4_2 code5_2 code6_2
+  pre0_2 pre1_2 pre2_2 pre3_2 ben vbd_2 vbp_2 vcas_2 vdd vddl 0 ld_core
Xlaser_2  vddl out_2 vddl li_2 pd_2 laser gain=1
* IBM load of this bias block, a PMOS diode as in mon_fe
Xibm_2  ibm_2 ibm_2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* wire estimates
Cswp_2  swp_2   0  20f
Cswn_2  swn_2   0  20f
Cout_2  out_2   0  100f
Cvbd_2  vbd_2   0  50f
Cvbp_2  vbp_2   0  50f
Cvcas_2 vcas_2  0  50f
Cvbn_2  vbn_2   0  30f
Cvh_2   vh_2    0  20f

* monitor copy, its one level set to the reference by the gain g
.param g=1
Gm      vddl    mon     pd_2 0 {g}
Cm      mon     vddl    0.3p
Iref    vdd     iref    240u
Ibias   vdd     ibias   20u
* No predriver drives VH here, so the gate of the VBD diode's series
* device is tied to VDD. Only IBM of this ld_bias is used.
Xbias   ibias vbdm vbpm vcasm vbnm ibm vdd vdd vddl 0 ld_bias
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch
Vtrack  tracks  0       {vdd}
Rtrack  tracks  track   100
Ctrack  track   0       10f
Cibm    ibm     0       20f
Cdec    dec     0       15f
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

.tran 5p 16n 0 10p

.control
set num_threads=1
save v(pd_2) v(vx) v(vr) v(vcas_2) v(vbd_2)
run
let p = -1
meas tran p find v(pd_2) at=12.148n
if p le 0
  echo "pattern: no one level"
  quit 1
end
let gain = 240e-6 / p
alterparam g=$&gain
reset
run

* The ends are read 50 ps before the data edge that ends each one.
let pr = -1
let pi = -1
let xr = -1
let xi = -1
let rr = -1
let ri = -1
let cr = -1
let ci = -1
let br = -1
let bi = -1
meas tran pr find v(pd_2) at=13.304n
meas tran pi find v(pd_2) at=15.716n
meas tran xr find v(vx) at=13.304n
meas tran xi find v(vx) at=15.716n
meas tran rr find v(vr) at=13.304n
meas tran ri find v(vr) at=15.716n
meas tran cr find v(vcas_2) at=13.304n
meas tran ci find v(vcas_2) at=15.716n
meas tran br find v(vbd_2) at=13.304n
meas tran bi find v(vbd_2) at=15.716n
if pr lt 0 | pi lt 0 | xr lt 0 | xi lt 0 | rr lt 0 | ri lt 0 | cr lt 0 | ci lt 0 | br lt 0 | bi lt 0
  echo "pattern: a level was not found"
  quit 1
end
let photo = 1e6 * (pi - pr)
let monitor = 1e3 * ((xi - ri) - (xr - rr))
let cascode = 1e3 * (ci - cr)
let dac = 1e3 * (bi - br)
echo "photo_difference_ua = $&photo"
echo "vx_difference_mv = $&monitor"
echo "vcas_difference_mv = $&cascode"
echo "vbd_difference_mv = $&dac"
.endc
.end
