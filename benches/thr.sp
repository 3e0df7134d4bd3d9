rodapc monitor threshold for a long run of ones
* ------------------------------------------------------------------
* thr.sp  monitor threshold for a long run of ones
* ------------------------------------------------------------------
.include benches/stimulus/prbs7.inc

* ------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}

* The reference may be moved with --at iref=60u for the datasheet.
.param iref=120u
.param iph={iref}
.csparam reference={iref}

* A settled run of ones is a constant photocurrent, so a current source
* stands in for the photodiode, with the photodiode's own capacitance.
Iph     vddl    mon     {iph}
Cpd     mon     vddl    0.3p

Iref    vdd     iref    {iref}
Ibias   vdd     ibias   20u

* ------------------------------------------------------------------
* Monitor path
* ------------------------------------------------------------------
* No predriver drives VH here, so the gate of the VBD diode's series
* device is tied to VDD. Only IBM of this ld_bias is used.
Xbias   ibias vbd vbp vcas vbn ibm vdd vdd vddl 0 ld_bias
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch

* wire estimates as in the top level
Ctrack  track   0       10f
Cdec    dec     0       15f

* ------------------------------------------------------------------
* Strobe chain, data held at one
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

.tran 10p 11.8n 0 50p

.control
set num_threads=1

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* A converged operating point can still be false, so the monitor nodes
* and mon_fe's bias nodes are printed and held between the rails.
op
let rail = v(vdd)
let nodes = vector(15)
let nodes[0]  = v(iref)
let nodes[1]  = v(vx)
let nodes[2]  = v(vr)
let nodes[3]  = v(mon)
let nodes[4]  = v(ibm)
let nodes[5]  = v(xfront.vg)
let nodes[6]  = v(xfront.y)
let nodes[7]  = v(xfront.vb)
let nodes[8]  = v(xfront.vgc)
let nodes[9]  = v(xfront.vcn)
let nodes[10] = v(xfront.nb)
let nodes[11] = v(xfront.vcl)
let nodes[12] = v(xfront.gs)
let nodes[13] = v(xfront.vrt)
let nodes[14] = v(xfront.bc0)
set names = ( iref vx vr mon ibm vg y vb vgc vcn nb vcl gs vrt bc0 )
let index = 0
foreach name $names
  let value = nodes[index]
  echo "op $name $&value V"
  if value lt 0 | value gt rail
    echo "thr: node $name lies outside the rails"
    quit 1
  end
  let index = index + 1
end
destroy all

save v(track) v(dec) v(vdd)

* ------------------------------------------------------------------
* Bisection over the photocurrent
* ------------------------------------------------------------------
* Two strobes a step, read from the SR output just after each strobe
* ends. Where they split, the photocurrent is taken as the threshold
* and the bracket closes on it. The bracket of 20% either side of the
* reference closes to 0.08% of it in 9 steps.
let low = 0.8 * reference
let high = 1.2 * reference
set low = $&low
set high = $&high
set low0 = $low
set high0 = $high
set step = 0
while $step lt 9
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam iph=$middle
  reset
  run
  let trackn = v(track) / v(vdd)
  let decn = v(dec) / v(vdd)
  let s1 = -1
  let s2 = -1
  meas tran s1 when trackn=0.5 fall=1
  meas tran s2 when trackn=0.5 fall=2
  if s1 lt 0 | s2 lt 0
    echo "thr: strobe_gen gave fewer than two strobes"
    quit 1
  end
  let e1 = s1 + 1.75e-9
  let e2 = s2 + 1.75e-9
  let d1 = -10
  let d2 = -10
  meas tran d1 find decn at=e1
  meas tran d2 find decn at=e2
  if d1 lt -5 | d2 lt -5
    echo "thr: a decision was not found"
    quit 1
  end
  let above = (d1 gt 0.5) + (d2 gt 0.5)
  if above gt 1
    set high = $middle
  else
    if above lt 1
      set low = $middle
    else
      set low = $middle
      set high = $middle
    end
  end
  destroy all
  let step = $step + 1
  set step = $&step
end

* A bracket end that never moved means the threshold was never crossed.
* Compare the strings as set, because ngspice does not match a string
* variable against a computed number.
if $low eq $low0 | $high eq $high0
  echo "thr: the threshold lies outside the bracket"
  quit 1
end

let threshold = 1e6 * ($low + $high) / 2
echo "threshold_ua = $&threshold"
.endc
.end
