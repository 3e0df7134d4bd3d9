apc_ctrl_cosim one burst steps the code down
* ------------------------------------------------------------------
* apc_ctrl_cosim_step.sp  one burst through the co-simulated controller
* ------------------------------------------------------------------

* The kit header, .param vdd and apc_ctrl.vvp come from the runner.
.include spice/apc_ctrl_cosim.sp

Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ------------------------------------------------------------------
* Sources, 100 ohm and 60 ps 20-80% edges
* ------------------------------------------------------------------

* word clock, 8 bits of 803.858 ps
Vwclk wclk_s 0 pulse(0 {vdd} 2n 100p 100p 3.115432n 6.430864n)
Rwclk wclk_s wclk 100

* reset released at 10 ns, load of 58 from 20 to 45 ns, burst
* from 60 to 130 ns with every word strobed and DEC high
Vrst  rst_s  0 pwl(0 0 10n 0 10.1n {vdd})
Vld   ld_s   0 pwl(0 0 20n 0 20.1n {vdd} 45n {vdd} 45.1n 0)
Vben  ben_s  0 pwl(0 0 60n 0 60.1n {vdd} 130n {vdd} 130.1n 0)
Vfire fire_s 0 pwl(0 0 60n 0 60.1n {vdd} 130n {vdd} 130.1n 0)
Rrst  rst_s  rst_n 100
Rld   ld_s   code_ld 100
Rben  ben_s  ben 100
Rfire fire_s fired 100
Rdec  vdd    dec 100
Ren   vdd    apc_en 100

* CODE_IN = 58 (0111010)
Rci0 vss ci0 100
Rci1 vdd ci1 100
Rci2 vss ci2 100
Rci3 vdd ci3 100
Rci4 vdd ci4 100
Rci5 vdd ci5 100
Rci6 vss ci6 100

* FAST low, EOL_TH = 100 (1100100)
Rfast vss fast 100
Rth0  vss th0  100
Rth1  vss th1  100
Rth2  vdd th2  100
Rth3  vss th3  100
Rth4  vss th4  100
Rth5  vdd th5  100
Rth6  vdd th6  100

Xdut wclk rst_n ben fired dec code_ld apc_en ci0 ci1 ci2 ci3 ci4 ci5 ci6
+    fast th0 th1 th2 th3 th4 th5 th6
+    arm c0 c1 c2 c3 c4 c5 c6 sat_hi sat_lo eol vdd vss apc_ctrl_cosim

* ------------------------------------------------------------------
* Loads, about the gate switches of ld_core and strobe_gen's input
* ------------------------------------------------------------------

Carm arm 0 10f
Cc0  c0  0 20f
Cc1  c1  0 20f
Cc2  c2  0 20f
Cc3  c3  0 20f
Cc4  c4  0 20f
Cc5  c5  0 20f
Cc6  c6  0 20f
Chi  sat_hi 0 10f
Clo  sat_lo 0 10f
Ceol eol 0 10f

.tran 20p 180n

.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2
let before = 0
let after = 0
let armed = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6
  meas tran b_$bit find v($bit) at=55n
  meas tran a_$bit find v($bit) at=175n
  let before = before + weight * (b_$bit gt half)
  let after = after + weight * (a_$bit gt half)
  let weight = weight * 2
end
meas tran arm_mid find v(arm) at=100n
let armed = arm_mid gt half
meas tran eol_end find v(eol) at=175n
let alarm = eol_end lt 0.2 * supply
echo "code_before = $&before"
echo "code_after = $&after"
echo "arm_in_burst = $&armed"
echo "eol_low = $&alarm"
.endc
.end
