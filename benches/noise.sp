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
Xbias   ibias vbd vbp vcas vbn ibm vdd vddl 0 ld_bias
Xfront  mon iref ibm vx vr vdd 0 mon_fe
Xlatch  vx vr track dec vdd 0 mon_latch

* TRACK high keeps the track-and-hold tracking.
Vtrack  tracks  0       {vdd}
Rtrack  tracks  track   100
Ctrack  track   0       10f
Cdec    dec     0       15f

.control
set num_threads=1

* KLU breaks .noise, so the sparse solver is chosen.
option sparse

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
* the lvt PMOS pair at about 0.3 V overdrive integrates onto about 8 fF
* at DP and DN until the 0.45 V threshold of XM3 and XM4 is crossed.
let boltzmann = 1.381e-23
let kelvin    = 300.15
let gamma     = 1
let overdrive = 0.3
let node_cap  = 8e-15
let swing     = 0.45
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
