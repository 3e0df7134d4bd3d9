* ------------------------------------------------------------------
* apc_ctrl_cosim.sp  controller RTL in Icarus through d_cosim
* ------------------------------------------------------------------

* Output buffer of kit transistors, about a standard cell's buf_2
.subckt apc_ctrl_cosim_buf A Y VDD VSS
Xp0  mid A   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xn0  mid A   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp1  Y   mid VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xn1  Y   mid VSS VSS sky130_fd_pr__nfet_01v8 w=1.30 l=0.15 nf=2 ad=0.19 as=0.38 pd=1.88 ps=3.76
.ends apc_ctrl_cosim_buf

.subckt apc_ctrl_cosim WCLK RST_N BEN FIRED DEC CODE_LD APC_EN
+ CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 CODE_IN6
+ FAST EOL_TH0 EOL_TH1 EOL_TH2 EOL_TH3 EOL_TH4 EOL_TH5 EOL_TH6
+ ARM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAT_HI SAT_LO EOL VDD VSS

* ------------------------------------------------------------------
* Bridges and the Icarus model
* ------------------------------------------------------------------

* Equal in_low and in_high, because a bridge that passes an unknown
* level between them makes the Icarus shim miss clock edges.
.model apc_ctrl_cosim_in  adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                                     rise_delay=1p fall_delay=1p)
.model apc_ctrl_cosim_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                     t_rise=30p t_fall=30p)

* Vectors follow the module's port order, buses MSB first. The run
* folder must hold apc_ctrl.vvp, built by make rtl.
.model apc_ctrl_cosim_rtl d_cosim (simulation="ivlng" sim_args=["apc_ctrl.vvp"]
+                                  delay=10p)

Ain  [WCLK RST_N BEN FIRED DEC CODE_LD APC_EN
+     CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+     FAST EOL_TH6 EOL_TH5 EOL_TH4 EOL_TH3 EOL_TH2 EOL_TH1 EOL_TH0]
+    [d_wclk d_rst_n d_ben d_fired d_dec d_code_ld d_apc_en
+     d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0
+     d_fast d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0] apc_ctrl_cosim_in

Artl [d_wclk d_rst_n d_ben d_fired d_dec d_code_ld d_apc_en
+     d_ci6 d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0
+     d_fast d_th6 d_th5 d_th4 d_th3 d_th2 d_th1 d_th0]
+    [d_arm d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sat_hi d_sat_lo d_eol] apc_ctrl_cosim_rtl

Aout [d_arm d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_sat_hi d_sat_lo d_eol]
+    [a_arm a_c6 a_c5 a_c4 a_c3 a_c2 a_c1 a_c0 a_sat_hi a_sat_lo a_eol] apc_ctrl_cosim_out

* ------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------

Xarm a_arm    ARM    VDD VSS apc_ctrl_cosim_buf
Xc0  a_c0     CODE0  VDD VSS apc_ctrl_cosim_buf
Xc1  a_c1     CODE1  VDD VSS apc_ctrl_cosim_buf
Xc2  a_c2     CODE2  VDD VSS apc_ctrl_cosim_buf
Xc3  a_c3     CODE3  VDD VSS apc_ctrl_cosim_buf
Xc4  a_c4     CODE4  VDD VSS apc_ctrl_cosim_buf
Xc5  a_c5     CODE5  VDD VSS apc_ctrl_cosim_buf
Xc6  a_c6     CODE6  VDD VSS apc_ctrl_cosim_buf
Xshi a_sat_hi SAT_HI VDD VSS apc_ctrl_cosim_buf
Xslo a_sat_lo SAT_LO VDD VSS apc_ctrl_cosim_buf
Xeol a_eol    EOL    VDD VSS apc_ctrl_cosim_buf

.ends apc_ctrl_cosim
