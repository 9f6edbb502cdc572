# ----------------------------------------------------------------------------
# sscg_ctrl.sdc: clocks, port delays and derates of the control logic
# ----------------------------------------------------------------------------
current_design sscg_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk_div at its fastest: the top of the oscillator's tuning table (908.7 MHz,
# fast corner, extracted) over the calibration ratio of 8
set ref_period 40.0
set div_period 8.8

create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name clk_div -period $div_period [get_ports clk_div]

# The domains meet only through the two-flop synchronisers, the Gray count
# and the word held still under its request, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------
# rst_n only clears the reset synchronisers, whose release is taken on each
# clock, so its own arrival is never timed against either clock.
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Register port and reference-domain outputs
# ----------------------------------------------------------------------------
# The register bus is launched from the host's flops on clk_ref and the
# status and analog controls are sampled or settle on it, each side given
# 40 % of the period.
set ref_inputs  [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set ref_outputs [get_ports {reg_rdata[*] locked lost_lock cal_error en band[*] \
                            cp_en vc_force[*] clk_en}]

set_input_delay  -clock clk_ref -max [expr {0.4 * $ref_period}] $ref_inputs
set_input_delay  -clock clk_ref -min 0.0                        $ref_inputs
set_output_delay -clock clk_ref -max [expr {0.4 * $ref_period}] $ref_outputs
set_output_delay -clock clk_ref -min 0.0                        $ref_outputs

# ----------------------------------------------------------------------------
# Divided-clock outputs
# ----------------------------------------------------------------------------
# The divider's p register clocks 6.4 input cycles after fdiv at ratio 8
# (6.7 ns at 954 MHz, the clockpath bench at ff), and its bench writes p
# 2 ns after fdiv, so div_p must settle within 2 ns of clk_div. CP3's
# controls turn with it and get the same budget.
set div_outputs [get_ports {div_p[*] cp3_code[*] cp3_up cp3_en}]

set_output_delay -clock clk_div -max [expr {$div_period - 2.0}] $div_outputs
set_output_delay -clock clk_div -min 0.0                        $div_outputs

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
