* ------------------------------------------------------------------
* mon.sp  monitor threshold of isolated ones and runs of seven
* ------------------------------------------------------------------
.include benches/stimulus/prbs7.inc
.include benches/models/laser.sp

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vddl    vddl    0       {vddl}

* ------------------------------------------------------------------
* Laser drive
* ------------------------------------------------------------------
* A bench source through 100 ohm stands in for ld_predrv and ld_core,
* set to the one and zero levels of 120 uA (6.0 and 1.4 mA) and 240 uA
* (11.0 and 2.0 mA). Bits 0 to 31 follow the clock by 100 ps. Words end
* in an isolated one, a run of seven, a one followed by a one, and nine
* ones. The laser is off until 1 ns, as in a burst gap.
.param one1={vddl-1.5-0.052*ln(6.0)-6.0m*140}
.param zero1={vddl-1.5-0.052*ln(1.4)-1.4m*140}
.param one2={vddl-1.5-0.052*ln(11.0)-11.0m*140}
.param zero2={vddl-1.5-0.052*ln(2.0)-2.0m*140}

Vdrive1 drive1 0 pwl(
+ 0 {vddl} 1.0n {vddl} 1.1n {zero1} 7677.010p {zero1}
+ 7777.010p {one1} 8480.868p {one1} 8580.868p {zero1} 9284.727p {zero1}
+ 9384.727p {one1} 14911.736p {one1} 15011.736p {zero1} 20538.746p {zero1}
+ 20638.746p {one1})
Rdrive1 drive1 out1 100
Xlaser1 vddl out1 vddl li1 pd1 laser gain=1
Vdrive2 drive2 0 pwl(
+ 0 {vddl} 1.0n {vddl} 1.1n {zero2} 7677.010p {zero2}
+ 7777.010p {one2} 8480.868p {one2} 8580.868p {zero2} 9284.727p {zero2}
+ 9384.727p {one2} 14911.736p {one2} 15011.736p {zero2} 20538.746p {zero2}
+ 20638.746p {one2})
Rdrive2 drive2 out2 100
Xlaser2 vddl out2 vddl li2 pd2 laser gain=1

* ------------------------------------------------------------------
* Monitor paths
* ------------------------------------------------------------------
* Each copy has its own photodiode, a gain on the laser's photocurrent
* with the photodiode's 0.3 pF, and its own bias sink and reference.
.param ga=1 gb=1 gc=1 gd=1 ge=1
Ibias   vdd     ibn     20u
Xbiasd  ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* isolated one, 120 uA
Ga      vddl    mona    pd1 0 {ga}
Ca      mona    vddl    0.3p
Irefa   vdd     irefa   120u
Xsinka  ibma ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfronta mona irefa ibma vxa vra vdd 0 mon_fe
Xlatcha vxa vra stb deca vdd 0 mon_latch
* controller input and wire, estimate
Cdeca   deca    0       5f

* run of seven, 120 uA
Gb      vddl    monb    pd1 0 {gb}
Cb      monb    vddl    0.3p
Irefb   vdd     irefb   120u
Xsinkb  ibmb ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfrontb monb irefb ibmb vxb vrb vdd 0 mon_fe
Xlatchb vxb vrb stb decb vdd 0 mon_latch
* controller input and wire, estimate
Cdecb   decb    0       5f

* one followed by a one, 120 uA
Gc      vddl    monc    pd1 0 {gc}
Cc      monc    vddl    0.3p
Irefc   vdd     irefc   120u
Xsinkc  ibmc ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfrontc monc irefc ibmc vxc vrc vdd 0 mon_fe
Xlatchc vxc vrc stb decc vdd 0 mon_latch
* controller input and wire, estimate
Cdecc   decc    0       5f

* isolated one, 240 uA
Gd      vddl    mond    pd2 0 {gd}
Cd      mond    vddl    0.3p
Irefd   vdd     irefd   240u
Xsinkd  ibmd ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfrontd mond irefd ibmd vxd vrd vdd 0 mon_fe
Xlatchd vxd vrd stb decd vdd 0 mon_latch
* controller input and wire, estimate
Cdecd   decd    0       5f

* run of seven, 240 uA
Ge      vddl    mone    pd2 0 {ge}
Ce      mone    vddl    0.3p
Irefe   vdd     irefe   240u
Xsinke  ibme ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfronte mone irefe ibme vxe vre vdd 0 mon_fe
Xlatche vxe vre stb dece vdd 0 mon_latch
* controller input and wire, estimate
Cdece   dece    0       5f

* ------------------------------------------------------------------
* Strobe chain
* ------------------------------------------------------------------
Xclock  clk     prbs7_clock
Varm    arms    0       {vdd}
Rarm    arms    arm     100
Vrst    rsts    0       pwl(0 0 1.45n 0 1.55n {vdd})
Rrst    rsts    rst_n   100
Vtxd    txds    0       pwl(
+ 0 0 7677.010p {vdd*0} 7777.010p {vdd*1} 8480.868p {vdd*1}
+ 8580.868p {vdd*0} 9284.727p {vdd*0} 9384.727p {vdd*1} 14911.736p {vdd*1}
+ 15011.736p {vdd*0} 20538.746p {vdd*0} 20638.746p {vdd*1})
Rtxd    txds    txd     100
Xstrobe clk txd arm rst_n stb wclk fired vdd 0 strobe_gen

.tran 10p 25n 0 50p

.control
set num_threads=1
save v(stb) v(vdd) v(pd1) v(pd2) v(vxd) v(deca) v(decb) v(decc) v(decd) v(dece)

* ------------------------------------------------------------------
* Bisection over the photodiode gains
* ------------------------------------------------------------------
* Each copy reads one strobe, from the SR output after the strobe ends.
* A latch left undecided that close to its threshold counts as below.
* The bracket of 1.3 closes to 0.00016 in 13 steps, far below half a
* code at 240 uA (0.008 of gain).
set lowa = 0.7
set higha = 2.0
set lowb = 0.7
set highb = 2.0
set lowc = 0.7
set highc = 2.0
set lowd = 0.7
set highd = 2.0
set lowe = 0.7
set highe = 2.0
set step = 0
while $step lt 13
  let mida = ($lowa + $higha) / 2
  set mida = $&mida
  alterparam ga=$mida
  let midb = ($lowb + $highb) / 2
  set midb = $&midb
  alterparam gb=$midb
  let midc = ($lowc + $highc) / 2
  set midc = $&midc
  alterparam gc=$midc
  let midd = ($lowd + $highd) / 2
  set midd = $&midd
  alterparam gd=$midd
  let mide = ($lowe + $highe) / 2
  set mide = $&mide
  alterparam ge=$mide
  reset
  run
  let stbn = v(stb) / v(vdd)
  let s1 = -1
  let s2 = -1
  let s3 = -1
  meas tran s1 when stbn=0.5 rise=1
  meas tran s2 when stbn=0.5 rise=2
  meas tran s3 when stbn=0.5 rise=3
  if s1 lt 0 | s2 lt 0 | s3 lt 0
    echo "mon: strobe_gen gave fewer than three strobes"
    quit 1
  end
  let e1 = s1 + 3e-9
  let e2 = s2 + 3e-9
  let e3 = s3 + 3e-9
  let dna = v(deca) / v(vdd)
  let da = -10
  meas tran da find dna at=e1
  if da lt -5
    echo "mon: copy a gave no decision"
    quit 1
  end
  if da gt 0.5
    set higha = $mida
  else
    set lowa = $mida
  end
  let dnb = v(decb) / v(vdd)
  let db = -10
  meas tran db find dnb at=e2
  if db lt -5
    echo "mon: copy b gave no decision"
    quit 1
  end
  if db gt 0.5
    set highb = $midb
  else
    set lowb = $midb
  end
  let dnc = v(decc) / v(vdd)
  let dc = -10
  meas tran dc find dnc at=e3
  if dc lt -5
    echo "mon: copy c gave no decision"
    quit 1
  end
  if dc gt 0.5
    set highc = $midc
  else
    set lowc = $midc
  end
  let dnd = v(decd) / v(vdd)
  let dd = -10
  meas tran dd find dnd at=e1
  if dd lt -5
    echo "mon: copy d gave no decision"
    quit 1
  end
  if dd gt 0.5
    set highd = $midd
  else
    set lowd = $midd
  end
  let dne = v(dece) / v(vdd)
  let de = -10
  meas tran de find dne at=e2
  if de lt -5
    echo "mon: copy e gave no decision"
    quit 1
  end
  if de gt 0.5
    set highe = $mide
  else
    set lowe = $mide
  end
  if $step lt 12
    destroy all
  end
  let step = $step + 1
  set step = $&step
end

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* The settled one level is read in the middle of the last bit of the
* run of seven, bit 15.
let p1 = -1
let p2 = -1
let z = -1
let g = -1
meas tran p1 find v(pd1) at=14.86n
meas tran p2 find v(pd2) at=14.86n
meas tran z min v(vxd) from=14.96n to=20.59n
meas tran g find v(vxd) at=0.95n
if p1 le 0 | p2 le 0 | z lt 0 | g lt 0
  echo "mon: a level was not found"
  quit 1
end

* a threshold at an end of the bracket was never crossed
if $lowa eq 0.7 | $higha eq 2.0
  echo "mon: copy a never crossed its threshold"
  quit 1
end
if $lowb eq 0.7 | $highb eq 2.0
  echo "mon: copy b never crossed its threshold"
  quit 1
end
if $lowc eq 0.7 | $highc eq 2.0
  echo "mon: copy c never crossed its threshold"
  quit 1
end
if $lowd eq 0.7 | $highd eq 2.0
  echo "mon: copy d never crossed its threshold"
  quit 1
end
if $lowe eq 0.7 | $highe eq 2.0
  echo "mon: copy e never crossed its threshold"
  quit 1
end
let ia = p1 * ($lowa + $higha) / 2
let ib = p1 * ($lowb + $highb) / 2
let ic = p1 * ($lowc + $highc) / 2
let id = p2 * ($lowd + $highd) / 2
let ie = p2 * ($lowe + $highe) / 2
let density = 100 * abs(ia - ib) / ib
let follow = 100 * abs(ic - ib) / ib
let codes = abs(id - ie) / 1.92e-6
let iso = 1e6 * ia
let run7 = 1e6 * ib
echo "iso_ua = $&iso"
echo "run7_ua = $&run7"
echo "density_pct = $&density"
echo "follow_pct = $&follow"
echo "isolated_240_codes = $&codes"
echo "vx_zeros_v = $&z"
echo "vx_gap_v = $&g"
.endc
.end
