* ------------------------------------------------------------------
* rodapc.sp  burst-mode VCSEL driver with digital APC, top level
* ------------------------------------------------------------------
* apc_ctrl stands in through d_cosim (spice/apc_ctrl_cosim.sp), which
* the deck includes before this file together with the leaf blocks.

.subckt rodapc VDD VSS VDDL OUT MON TXD_P TXD_N CLK BEN RST_N IBIAS IREF
+ PRE0 PRE1 PRE2 PRE3 CODE_LD CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4
+ CODE_IN5 CODE_IN6 APC_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+ SAT_HI SAT_LO FAST EOL_TH0 EOL_TH1 EOL_TH2 EOL_TH3 EOL_TH4 EOL_TH5 EOL_TH6
+ EOL

* ------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------
Xbias     IBIAS VBD VBP VCAS VBN IBM VH VDD VDDL VSS                    ld_bias
Xpredrv   TXD_P TXD_N SWP SWN VBN VH VDD VDDL VSS                       ld_predrv
Xcore     OUT SWP SWN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6
+         PRE0 PRE1 PRE2 PRE3 BEN VBD VBP VCAS VDD VDDL VSS             ld_core

* ------------------------------------------------------------------
* Monitor path
* ------------------------------------------------------------------
Xfront    MON IREF IBM VX VR VDD VSS                                    mon_fe
Xlatch    VX VR TRACK DEC VDD VSS                                       mon_latch
Xstrobe   CLK TXD_P TXD_N ARM RST_N TRACK WCLK FIRED VDD VSS            strobe_gen

* ------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------
Xcontrol  WCLK RST_N BEN FIRED DEC CODE_LD APC_EN
+         CODE_IN0 CODE_IN1 CODE_IN2 CODE_IN3 CODE_IN4 CODE_IN5 CODE_IN6
+         FAST EOL_TH0 EOL_TH1 EOL_TH2 EOL_TH3 EOL_TH4 EOL_TH5 EOL_TH6
+         ARM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 SAT_HI SAT_LO EOL
+         VDD VSS                                                       apc_ctrl_cosim

* ------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------
Cw_vbd    VBD    VSS  40f
Cw_vbp    VBP    VSS  30f
Cw_vcas   VCAS   VSS  30f
Cw_vbn    VBN    VSS  20f
Cw_vh     VH     VSS  20f
Cw_ibm    IBM    VSS  20f
Cw_track  TRACK  VSS  10f
Cw_dec    DEC    VSS  15f
Cw_wclk   WCLK   VSS  15f
Cw_fired  FIRED  VSS  15f
Cw_arm    ARM    VSS  15f
Cw_code0  CODE0  VSS  15f
Cw_code1  CODE1  VSS  15f
Cw_code2  CODE2  VSS  15f
Cw_code3  CODE3  VSS  15f
Cw_code4  CODE4  VSS  15f
Cw_code5  CODE5  VSS  15f
Cw_code6  CODE6  VSS  15f
Cw_eol    EOL    VSS  15f

.ends rodapc
