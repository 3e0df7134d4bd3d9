rodapc latch resolution behind the real strobe chain
* ------------------------------------------------------------------
* latch.sp  mon_latch resolution behind the real strobe chain
* ------------------------------------------------------------------
.include benches/stimulus/prbs7.inc

* ------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}

* Inputs sit where mon_fe puts VX and VR at the threshold.
.param vcm={vdd-0.25}
.param tr=100p

* Strobe instants, replaced by the measured ones after the first pass
.param ts1=2.23n ts2=8.66n ts3=15.09n ts4=21.52n

* ------------------------------------------------------------------
* Strobe chain
* ------------------------------------------------------------------
Xclock  clk     prbs7_clock
Vtxd    txds    0       {vdd}
Rtxd    txds    txd     100
Vtxn    txns    0       0
Rtxn    txns    txn     100
Varm    arms    0       {vdd}
Rarm    arms    arm     100
Vrst    rsts    0       pwl(0 0 1.45n 0 1.55n {vdd})
Rrst    rsts    rst_n   100
Xstrobe clk txd txn arm rst_n track wclk fired vdd 0 strobe_gen

* ------------------------------------------------------------------
* Differential input
* ------------------------------------------------------------------
* Decisions: 100 mV low, 2 mV high, 100 mV high, 2 mV low. The 2 mV
* cases swing 100 mV the other way 200 ps after their strobe.
Vx      sx      0       pwl(0 {vcm-0.05} {ts1+2n} {vcm-0.05} {ts1+2n+tr} {vcm+0.001}
+ {ts2+200p} {vcm+0.001} {ts2+200p+tr} {vcm-0.049} {ts2+2n} {vcm-0.049} {ts2+2n+tr} {vcm+0.05}
+ {ts3+2n} {vcm+0.05} {ts3+2n+tr} {vcm-0.001} {ts4+200p} {vcm-0.001} {ts4+200p+tr} {vcm+0.049})
Vr      sr      0       pwl(0 {vcm+0.05} {ts1+2n} {vcm+0.05} {ts1+2n+tr} {vcm-0.001}
+ {ts2+200p} {vcm-0.001} {ts2+200p+tr} {vcm+0.049} {ts2+2n} {vcm+0.049} {ts2+2n+tr} {vcm-0.05}
+ {ts3+2n} {vcm-0.05} {ts3+2n+tr} {vcm+0.001} {ts4+200p} {vcm+0.001} {ts4+200p+tr} {vcm-0.049})

* output resistance of mon_fe at VX and VR
Rx      sx      vx      2.5k
Rr      sr      vr      2.5k

* ------------------------------------------------------------------
* Latch and its load
* ------------------------------------------------------------------
Xlatch  vx vr track dec vdd 0 mon_latch

* wire estimates as in the top level
Ctrack  track   0       10f
Cdec    dec     0       15f

.tran 5p 25n 0 20p

.control
set num_threads=1
save v(track) v(dec) v(vdd) v(xlatch.ck) v(vx) v(vr) v(xlatch.hx) v(xlatch.hr) v(xlatch.kb)

* operating point, strobe_gen in reset and the switches tracking
op
let rail = v(vdd)
print v(vx) v(vr) v(xlatch.hx) v(xlatch.hr) v(xlatch.kb) v(track)
foreach node vx vr xlatch.hx xlatch.hr xlatch.kb track
  let level = -1
  let level = v($node)
  if level lt -0.001 | level gt rail + 0.001
    echo "latch: $node lies outside the rails at the operating point"
    quit 1
  end
end

* The first decision starts from 100 mV, which the held pair must follow.
let gain = -1
let gain = (v(xlatch.hx) - v(xlatch.hr)) / (v(vx) - v(vr))
if v(track) lt 0.9 * rail | gain lt 0.5 | gain gt 1
  echo "latch: the followers and switches do not track"
  quit 1
end

* first pass finds the strobe instants
run
let trackn = v(track) / v(vdd)
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 when trackn=0.5 fall=1
meas tran s2 when trackn=0.5 fall=2
meas tran s3 when trackn=0.5 fall=3
meas tran s4 when trackn=0.5 fall=4
if s1 lt 0 | s2 lt 0 | s3 lt 0 | s4 lt 0
  echo "latch: strobe_gen gave fewer than four strobes"
  quit 1
end
set at1 = $&s1
set at2 = $&s2
set at3 = $&s3
set at4 = $&s4
let w2 = s2 + 1.6e-9
let w4 = s4 + 1.6e-9
set end2 = $&w2
set end4 = $&w4

* second pass with the inputs timed to them
alterparam ts1=$at1
alterparam ts2=$at2
alterparam ts3=$at3
alterparam ts4=$at4
reset
run
let decn = v(dec) / v(vdd)
let t2 = -1
let t4 = -1
let d1 = -10
let d2 = -10
let d3 = -10
let d4 = -10
meas tran t2 when decn=0.5 rise=1 td=$at2
meas tran t4 when decn=0.5 fall=1 td=$at4
meas tran d1 find decn at=$at2
meas tran d2 find decn at=$end2
meas tran d3 find decn at=$at4
meas tran d4 find decn at=$end4
if t2 lt 0 | t4 lt 0 | d1 lt -5 | d2 lt -5 | d3 lt -5 | d4 lt -5
  echo "latch: a decision edge was not found"
  quit 1
end
if d1 gt 0.5 | d2 lt 0.5 | d3 lt 0.5 | d4 gt 0.5
  echo "latch: wrong decision"
  quit 1
end

let resolve = 1e9 * max(t2 - $at2, t4 - $at4)
echo "resolve_ns = $&resolve"

* The StrongARM must start only once the switches are open. Its tail
* conducts from about a fifth of VDD on the latch clock.
let clockn = v(xlatch.ck) / v(vdd)
let c2 = -1
let c4 = -1
meas tran c2 when clockn=0.2 rise=1 td=$at2
meas tran c4 when clockn=0.2 rise=1 td=$at4
if c2 lt 0 | c4 lt 0
  echo "latch: the latch clock did not rise"
  quit 1
end
let clock = 1e12 * min(c2 - $at2, c4 - $at4)
echo "clock_ps = $&clock"
.endc
.end
