rodapc monitor path noise at the latch threshold
* ------------------------------------------------------------------
* noise.sp  monitor path noise at the latch threshold
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}

* The reference is moved with --at iref=60u and --at iref=240u.
.param iref=120u
.csparam reference={iref}

* At the threshold the monitor current equals the reference. A current
* source stands in for the photodiode, with its own capacitance, and
* carries the AC stimulus of the input-referred figure.
Iph     vddl    mon     dc {iref} ac 1
Cpd     mon     vddl    0.3p

Iref    vdd     iref    {iref}
Ibias   vdd     ibias   20u

* ------------------------------------------------------------------
* Monitor path, track switches closed
* ------------------------------------------------------------------
* No predriver drives VH here, so the gate of the VBD diode's series
* device is tied to VDD. Only IBM of this ld_bias is used.
Xbias   ibias vbd vbp vcas vbn ibm vdd vdd vddl 0 ld_bias
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch

* TRACK high keeps the track-and-hold tracking.
Vtrack  tracks  0       {vdd}
Rtrack  tracks  track   100
Ctrack  track   0       10f
Cdec    dec     0       15f

* The SR latch of mon_latch has no decision yet. .nodeset does not keep
* it off its symmetric operating point, which then flips at a random time
* of the run and disturbs VR through the latch, so its state is set.
.ic v(xlatch.q)=0 v(xlatch.qb)={vdd}

.control
set num_threads=1

* KLU breaks .noise, so the sparse solver is chosen.
option sparse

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
    echo "noise: node $name lies outside the rails"
    quit 1
  end
  let index = index + 1
end

* ------------------------------------------------------------------
* Transimpedance to the held pair
* ------------------------------------------------------------------
ac dec 10 1e5 1e6
let gain = mag(v(xlatch.hx) - v(xlatch.hr))
let transimpedance = gain[0]

* ------------------------------------------------------------------
* Output noise, integrated to 100 GHz
* ------------------------------------------------------------------
* The held pair samples every frequency its switches pass, so the whole
* band is integrated and referred back by the low-frequency gain.
noise v(xlatch.hx, xlatch.hr) Iph dec 20 1e3 1e11 1
setplot noise2
let output_mv = 1e3 * onoise_total
let input_ua = 1e3 * output_mv / ac1.transimpedance

* ------------------------------------------------------------------
* StrongARM noise, added by hand
* ------------------------------------------------------------------
* Devices are silent in transient and .noise cannot see a clocked
* latch, so its input noise is estimated as 2 k T gamma Vov / (C dV):
* the nfet_01v8 pair at about 0.5 V overdrive discharges about 10 fF at
* DP and DN until the 0.5 V threshold of XM3 and XM4 is crossed.
let boltzmann = 1.381e-23
let kelvin    = 300.15
let gamma     = 1
let overdrive = 0.5
let node_cap  = 10e-15
let swing     = 0.5
let latch_mv  = 1e3 * sqrt(2 * boltzmann * kelvin * gamma * overdrive / (node_cap * swing))
let latch_ua  = 1e3 * latch_mv / ac1.transimpedance

* ------------------------------------------------------------------
* Input-referred figures
* ------------------------------------------------------------------
let total_ua = sqrt(input_ua^2 + latch_ua^2)
let codes    = total_ua / 1.92
let kohm     = ac1.transimpedance / 1000
echo "transimpedance_kohm = $&kohm"
echo "output_mv = $&output_mv"
echo "tracking_ua = $&input_ua"
echo "latch_mv = $&latch_mv"
echo "latch_ua = $&latch_ua"
echo "noise_ua = $&total_ua"
echo "noise_codes = $&codes"
.endc
.end
