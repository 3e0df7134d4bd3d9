rodapc reach of full scale against the monitor threshold
* ------------------------------------------------------------------
* reach.sp  full-scale one level against the monitor threshold
* ------------------------------------------------------------------
.include benches/models/laser.sp
.include benches/stimulus/prbs7.inc

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* Code 127, and PRE from the application rule 5 + I_ref / 60 uA,
* rounded down (9 at 240 uA). The reference may be moved with
* --at iref=180u.
.param iref=240u
.param pre  = {floor(5 + iref / 60u + 1e-6)}
.param p0   = {floor(pre / 1) - 2 * floor(pre / 2)}
.param p1   = {floor(pre / 2) - 2 * floor(pre / 4)}
.param p2   = {floor(pre / 4) - 2 * floor(pre / 8)}
.param p3   = {floor(pre / 8) - 2 * floor(pre / 16)}
.param g=1
.csparam reference={iref}

* ------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}
Ibias   vdd     ibias   20u
Iref    vdd     iref    {iref}

Vcode   codes   0       {vdd}
Rcode0  codes   code0   100
Rcode1  codes   code1   100
Rcode2  codes   code2   100
Rcode3  codes   code3   100
Rcode4  codes   code4   100
Rcode5  codes   code5   100
Rcode6  codes   code6   100
Vpre0   pre0s   0       {p0 * vdd}
Vpre1   pre1s   0       {p1 * vdd}
Vpre2   pre2s   0       {p2 * vdd}
Vpre3   pre3s   0       {p3 * vdd}
Rpre0   pre0s   pre0    100
Rpre1   pre1s   pre1    100
Rpre2   pre2s   pre2    100
Rpre3   pre3s   pre3    100
Vben    bens    0       {vdd}
Rben    bens    ben     100

* data held at one, for the predriver and the strobe chain alike
Vtxd    txds    0       {vdd}
Rtxd    txds    txd     100
Vtxn    txns    0       0
Rtxn    txns    txn     100

* ------------------------------------------------------------------
* Output stage, laser and monitor path
* ------------------------------------------------------------------
* One ld_bias feeds the DAC and IBM, as in the transmitter, so a
* mismatch sample draws both the one level and the threshold. The
* gain g scales the photodiode's responsivity for the search.
Xbias   ibias vbd vbp vcas vbn ibm vh vdd vddl 0 ld_bias
Xpredrv txd txn swp swn vbn vh vdd vddl 0 ld_predrv
Xcore   out swp swn code0 code1 code2 code3 code4 code5 code6
+       pre0 pre1 pre2 pre3 ben vbd vbp vcas vdd vddl 0 ld_core
Xlaser  vddl out mon li pd laser gain={g}
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch

* wire estimates as in the top level
Cvbd    vbd     0       40f
Cvbp    vbp     0       30f
Cvcas   vcas    0       30f
Cvbn    vbn     0       20f
Cvh     vh      0       20f
Cibm    ibm     0       20f
Cout    out     0       100f
Ctrack  track   0       10f
Cdec    dec     0       15f

* ------------------------------------------------------------------
* Strobe chain
* ------------------------------------------------------------------
Xclock  clk     prbs7_clock
Varm    arms    0       {vdd}
Rarm    arms    arm     100
Vrst    rsts    0       pwl(0 0 1.45n 0 1.55n {vdd})
Rrst    rsts    rst_n   100
Xstrobe clk txd txn arm rst_n track wclk fired vdd 0 strobe_gen
Cwclk   wclk    0       15f
Cfired  fired   0       15f

.tran 10p 5.4n 0 50p

.control
set num_threads=1

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* A converged operating point can still be false, so the nodes that
* the figures rest on are printed and held between their rails.
op
let rail = v(vdd)
let nodes = vector(9)
let nodes[0] = v(iref)
let nodes[1] = v(vx)
let nodes[2] = v(vr)
let nodes[3] = v(mon)
let nodes[4] = v(ibm)
let nodes[5] = v(vbd)
let nodes[6] = v(vbp)
let nodes[7] = v(vbn)
let nodes[8] = v(vh)
set names = ( iref vx vr mon ibm vbd vbp vbn vh )
let index = 0
foreach name $names
  let value = nodes[index]
  echo "op $name $&value V"
  if value lt 0 | value gt rail
    echo "reach: node $name lies outside the rails"
    quit 1
  end
  let index = index + 1
end
let one = v(li)
let monitor = v(pd)
echo "op one level $&one A, monitor current $&monitor A"
if one lt 1m | monitor le 0
  echo "reach: no one level flows at code 127"
  quit 1
end
set monitor = $&monitor
destroy all

save v(track) v(dec) v(vdd)

* ------------------------------------------------------------------
* Bisection over the photodiode gain
* ------------------------------------------------------------------
* One strobe a step, read from the SR output just after the strobe
* ends. The bracket of 0.84 to 1.12 reads a reach of -10.7% to +19.0%
* and closes to 0.11% of the gain in 8 steps.
set low = 0.84
set high = 1.12
set low0 = $low
set high0 = $high
set step = 0
while $step lt 8
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam g=$middle
  reset
  run
  let trackn = v(track) / v(vdd)
  let decn = v(dec) / v(vdd)
  let strobe = -1
  meas tran strobe when trackn=0.5 fall=1 > /dev/null
  if strobe lt 0
    echo "reach: strobe_gen gave no strobe"
    quit 1
  end
  let read = strobe + 1.75e-9
  let decision = -10
  meas tran decision find decn at=read > /dev/null
  if decision lt -5
    echo "reach: the decision was not found"
    quit 1
  end
  if decision gt 0.5
    set high = $middle
  else
    set low = $middle
  end
  destroy all
  let step = $step + 1
  set step = $&step
end

* A bracket end that never moved means the threshold was never crossed.
if $low eq $low0 | $high eq $high0
  echo "reach: the threshold lies outside the bracket"
  quit 1
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
let threshold = ($low + $high) / 2
let monitor_ua = 1e6 * $monitor
let threshold_ua = 1e6 * threshold * $monitor
let margin_pct = 100 * (1 / threshold - 1)
echo "monitor_ua = $&monitor_ua"
echo "threshold_ua = $&threshold_ua"
echo "margin_pct = $&margin_pct"
.endc
.end
