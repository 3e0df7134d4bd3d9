# ------------------------------------------------------------------
# stand_ins.py  stand-in blocks shared by the search tests
# ------------------------------------------------------------------

# DEC follows the sign of VX - VR at once, and TRACK falls at 2 ns for
# 1.6 ns every 5 ns by the amount strobe. The deck sets sign and strobe.
STROBED_LATCH = """
.subckt mon_latch VX VR TRACK DEC VDD VSS
Bdec DEC VSS V = {sign} * (V(VX) - V(VR)) > 0 ? V(VDD) : 0
.ends

.subckt strobe_gen CLK TXD_P TXD_N ARM RST_N TRACK WCLK FIRED VDD VSS
Vtrack TRACK VSS pulse({vdd} {vdd-strobe} 2n 50p 50p 1.6n 5n)
Rwclk WCLK  VSS  10k
Rfire FIRED VSS  10k
.ends
"""
