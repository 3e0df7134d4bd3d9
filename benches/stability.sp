rodapc monitor front-end stability
* ------------------------------------------------------------------
* stability.sp  loop margins, kicks and overload recovery of mon_fe
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}

* Rows run iph at 0, at the zero level (10u at a 120 uA reference) and
* at 300u.
.param iref=120u
.param iph=0
.param zero={iref/12}
.param kick=0
.param one=0
.csparam zerolevel={zero}

Iph     vddl    mon     {iph}
Cpd     mon     vddl    0.3p
Iref    vdd     iref    {iref}
Ibias   vdd     ibias   20u

* 1 uA for 50 ps into MON, and a 300 uA one of one bit (804 ps) that
* returns to the zero level at 2.9 ns
Ikick   0       mon     pwl(0 0 1n 0 1.005n {kick} 1.05n {kick} 1.055n 0)
Ione    vddl    mon     pwl(0 0 2n 0 2.06n {one} 2.864n {one} 2.924n 0)

* ------------------------------------------------------------------
* Monitor path, track switches closed
* ------------------------------------------------------------------
* No predriver drives VH here, so the gate of the VBD diode's series
* device is tied to VDD. Only IBM of this ld_bias is used.
Xbias   ibias vbd vbp vcas vbn ibm vdd vdd vddl 0 ld_bias
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch

Vtrack  tracks  0       {vdd}
Rtrack  tracks  track   100
Ctrack  track   0       10f
Cdec    dec     0       15f

* The SR latch of mon_latch has no decision yet. .nodeset does not keep
* it off its symmetric operating point, which then flips at a random time
* of the run and disturbs VR through the latch, so its state is set.
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

* Current injection at the forward side of each loop break, which
* benches/stability.py puts into a copy of mon_fe as a 0 V source from
* the return side to the forward side.
Ibst    0       xfront.mb    dc 0 ac 0
Ihold   0       xfront.vh    dc 0 ac 0
Ishift  0       xfront.gr    dc 0 ac 0

.options vntol=1e-9

.control
set num_threads=1

* ------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------
* A converged operating point can still be false, so every node the
* bench depends on is printed and held between the rails.
op
let rail = v(vdd)
let nodes = vector(15)
let nodes[0]  = v(mon)
let nodes[1]  = v(vx)
let nodes[2]  = v(vr)
let nodes[3]  = v(iref)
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
set names = ( mon vx vr iref ibm vg y vb vgc vcn nb vcl gs vrt bc0 )
let index = 0
foreach name $names
  let value = nodes[index]
  echo "op $name $&value V"
  if value lt 0 | value gt rail
    echo "stability: node $name lies outside the rails"
    quit 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------
* Tian's double injection at each 0 V break in mon_fe, which runs from
* the return side (p) to the forward side (n). The voltage run gives
* v(return) = a and v(forward) = b, and a current run into the forward
* side gives the break current c, so that Tv = -a/b, Ti = -c/(1 + c)
* and T = (Tv Ti - 1) / (Tv + Ti + 2) = (a c - b (1 + c)) / (b (2 + c)
* - a (1 + c)). The margin is the least over every unity crossing. A
* loop whose gain stays below 1 at every frequency of the sweep has no
* crossing and cannot ring, so its margin is printed as 180 degrees with
* its peak gain beside it. A gain that stays above 1 over the whole
* sweep, or that cannot be computed, fails the bench.
set loops    = ( booster hold clamp_bias )
set breaks   = ( vbst vhold vshift )
set probes   = ( ibst ihold ishift )
set returns  = ( mon xfront.vg xfront.gs )
set forwards = ( xfront.mb xfront.vh xfront.gr )
foreach index 1 2 3
  set loop    = $loops[$index]
  set source  = $breaks[$index]
  set probe   = $probes[$index]
  set back    = $returns[$index]
  set ahead   = $forwards[$index]

  alter @v.xfront.{$source}[acmag] = 1
  ac dec 40 1e4 1e12
  set voltage = $curplot
  let a = v($back)
  let b = v($ahead)
  alter @v.xfront.{$source}[acmag] = 0

  alter $probe acmag = 1
  ac dec 40 1e4 1e12
  alter $probe acmag = 0
  let points = 0
  let c = i(v.xfront.$source)
  let a = {$voltage}.a
  let b = {$voltage}.b
  let loopgain = (a * c - b * (1 + c)) / (b * (2 + c) - a * (1 + c))
  let gain = mag(loopgain)
  let phase = 180 / pi * cph(loopgain)
  let phase = phase - 360 * floor(phase[0] / 360 + 0.5)
  let hertz = real(frequency)
  let points = length(phase)
  if points lt 100
    echo "stability: the $loop loop gain could not be computed"
    quit 1
  end

  let margin = 1000
  let unity = 0
  let k = 0
  while k lt points - 1
    if (gain[k] - 1) * (gain[k + 1] - 1) le 0 & gain[k] ne gain[k + 1]
      let share = (log(gain[k])) / (log(gain[k]) - log(gain[k + 1]))
      let angle = phase[k] + share * (phase[k + 1] - phase[k])
      let here = 180 + angle
      let here = here - 360 * floor((here + 180) / 360)
      if here lt margin
        let margin = here
        let unity = hertz[k] * (hertz[k + 1] / hertz[k]) ^ share
      end
    end
    let k = k + 1
  end

  let lowest = 20 * log10(gain[0])
  let peak = 20 * log10(maximum(gain))
  if margin gt 999
    if peak ge 0
      echo "stability: the $loop loop gain stays above 1 over the whole sweep"
      quit 1
    end
    echo "stability: the $loop loop gain stays below 1 at every frequency"
    let margin = 180
  end
  let ghz = unity / 1e9
  echo {$loop}_pm_deg = $&margin
  echo {$loop}_unity_ghz = $&ghz
  echo {$loop}_gain_db = $&lowest
  echo {$loop}_peak_db = $&peak
end
* ------------------------------------------------------------------
* Kick of 1 uA for 50 ps into MON
* ------------------------------------------------------------------
* The deviation of each node is its difference from a run without the
* kick, interpolated onto the kicked run's time points and taken from
* 50 ps before the kick, because the two operating points may differ
* by a fraction of a uV where VX floats near VDD. The figure is
* the time from the kick until the deviation stays below a tenth of its
* peak. The kick leaves only about 0.15 uV at VR at ff_hot, against a
* solver floor of a few nV, so a run whose deviation before the kick
* exceeds a third of that tenth fails rather than print a time set by
* the solver. reltol is 1e-7 for these runs, because at 1e-9 the
* operating point at ss_cold with 300 uA did not converge.
alterparam kick=0
reset
option reltol=1e-7
tran 1p 8n 0 2p
set still = $curplot
let stillvx = v(vx)
let stillvr = v(vr)
alterparam kick=1u
reset
tran 1p 8n 0 2p
let points = length(time)
let order = vector(points)
let quiet = mean(time le 0.95n) * points - 1
foreach node vx vr
  let difference = v($node) - interpolate({$still}.still{$node})
  let deviation = abs(difference - difference[quiet])
  let peak = maximum(deviation * (time ge 1n))
  let drift = maximum(deviation * (time le 0.95n))
  let tail = maximum(deviation * (time ge 7n))
  let tenth = peak / 10
  if peak le 0 | drift gt peak / 30
    echo "stability: $node moved before the kick"
    quit 1
  end
  if tail ge tenth
    echo "stability: the kick at $node did not decay within the run"
    quit 1
  end
  let last = maximum(order * (deviation gt tenth))
  let share = (deviation[last] - tenth) / (deviation[last] - deviation[last + 1])
  let settle = 1e9 * (time[last] + share * (time[last + 1] - time[last]) - 1n)
  echo kick_{$node}_ns = $&settle
end

* ------------------------------------------------------------------
* Recovery from a 300 uA one
* ------------------------------------------------------------------
* From the zero level a one of 300 uA lasts one bit and falls back at
* 2.894 ns (its 50% point). The figure is the time from then until MON
* stays within 1 mV and VX within 2.5 mV (1 uA of photocurrent) of
* their levels before the one.
set level = $&zerolevel
let rise = 300e-6 - zerolevel
set step = $&rise
alterparam kick=0
alterparam iph=$level
alterparam one=$step
reset
tran 1p 14n 0 5p
let points = length(time)
let order = vector(points)
let quiet = mean(time le 1.99n) * points - 1
let limits = vector(2)
let limits[0] = 1e-3
let limits[1] = 2.5e-3
let recovered = 0
let index = 0
foreach node mon vx
  let limit = limits[index]
  let index = index + 1
  let deviation = abs(v($node) - v($node)[quiet])
  let peak = maximum(deviation * (time ge 2n))
  let tail = maximum(deviation * (time ge 13n))
  if peak lt 10 * limit
    echo "stability: the 300 uA one did not move $node"
    quit 1
  end
  if tail ge limit
    echo "stability: $node did not recover within the run"
    quit 1
  end
  let last = maximum(order * (deviation gt limit))
  let share = (deviation[last] - limit) / (deviation[last] - deviation[last + 1])
  let back = time[last] + share * (time[last + 1] - time[last]) - 2.894n
  let recovered = max(recovered, back)
end
let recovery = recovered * 1e9
echo recovery_ns = $&recovery
.endc
.end
