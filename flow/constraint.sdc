# Controller at 6 MHz, clock-to-output held under the phase driver's strobe delay
current_design adc_ctrl

# CLOCK
set clk_period 166.667
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# INPUTS
# The decisions come from latched comparators and settle within about 14 ns of the edge
# at the slow corner, rst_n and en from the phase driver's synchroniser; half a period
# covers both. A minimum of 0 times hold as if an input changed right at the edge.
set inputs [get_ports {hi1 lo1 hi2 lo2 en rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max [expr {$clk_period / 2}] $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
# The phase driver strobes the comparators 0.89 ns after the clock at the fast cold
# corner. Every output must settle before that at both corners, clock tree latency
# included, so the output delay is the rest of the period.
set strobe_delay 0.89
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {$clk_period - $strobe_delay}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
