# ------------------------------------------------------------------
# constraint.sdc  timing of apc_ctrl on the word clock
# ------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ------------------------------------------------------------------
# Word clock
# ------------------------------------------------------------------

# Eight bits of the 1.244 GHz bit clock
set word_ns 6.431

create_clock -name WCLK -period $word_ns [get_ports wclk]
set_clock_uncertainty -setup 0.20 [get_clocks WCLK]
set_clock_uncertainty -hold  0.05 [get_clocks WCLK]
set_clock_transition 0.10 [get_clocks WCLK]

# ------------------------------------------------------------------
# Drivers, loads and derates
# ------------------------------------------------------------------

set inputs  [get_ports {rst_n ben fired dec code_ld apc_en code_in[*] fast eol_th[*]}]
set outputs [get_ports {arm code[*] sat_hi sat_lo eol}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports wclk]
set_load 0.010 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Decisions from strobe_gen
# ------------------------------------------------------------------

# FIRED and DEC settle at least 2.4 ns before the word clock edge that
# samples them. No earliest change is credited for hold.
set outside [at_mean_arrival WCLK]
set_input_delay {*}$outside -max [expr {$word_ns - 2.4}] [get_ports {fired dec}]
set_input_delay {*}$outside -min 0.0 [get_ports {fired dec}]

# ------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------

# BEN, CODE_LD, APC_EN, FAST and CODE_IN enter two-flop synchronisers or
# wait behind one, and RST_N only clears the reset synchroniser. EOL_TH is
# static while the loop runs. Each keeps a bound of one word against skew
# between bits, with no hold check.
set asynchronous [get_ports {rst_n ben code_ld apc_en code_in[*] fast eol_th[*]}]
set_max_delay $word_ns -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# CODE drives the DAC gates, which the code changes only in gaps or in
# the steps of the search, each followed by three words that no decision
# is taken from.
set_output_delay {*}$outside -max 3.0 [get_ports {code[*] sat_hi sat_lo eol}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] sat_hi sat_lo eol}]

# The strobe gate samples ARM at the CLK edge that ends the word, four
# bits after WCLK rises. One bit is left for the WCLK buffers, the gate
# and its setup, so ARM must settle three bits after the wclk pin. The
# budget counts from that pin, so it has no reference pin.
set_output_delay -clock WCLK -max [expr {$word_ns * 5 / 8}] [get_ports arm]
set_output_delay -clock WCLK -min 0.0 [get_ports arm]
