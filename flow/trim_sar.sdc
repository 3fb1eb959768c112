current_design trim_sar

# CLOCK
# TRIM_CLK comes from the bench with 100 ps edges.
set clk_period 100
create_clock -name TRIM_CLK -period $clk_period [get_ports TRIM_CLK]
set_input_transition 0.1 [get_ports TRIM_CLK]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMPARATOR
# The StrongARM fires on the falling edge of TRIM_CLK and its SR latch holds CMP until the next
# falling edge. We allow it 20 ns to resolve, far more than a millivolt input needs.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports CMP]
set_input_delay -clock TRIM_CLK -clock_fall -max 20 [get_ports CMP]
set_input_delay -clock TRIM_CLK -clock_fall -min 0 [get_ports CMP]

# ASYNCHRONOUS INPUTS
# TRIM_EN goes into its sampling register, EN into the first register of its synchroniser and
# RST_N into the registers' reset pins, all at any time. Each keeps a 10 ns bound on its delay
# and has no hold check.
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {TRIM_EN EN RST_N}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {TRIM_EN EN RST_N}]
set_false_path -hold -from [get_ports {TRIM_EN EN RST_N}]

# CODE, DONE AND COMPARATOR ENABLE
# The comparator decides on the code 50 ns after the rising edge that sets it, and the DAC, the
# chain and the comparator's low-pass settle over most of that half period. The outputs get 2 ns
# of it. The code drives the kit cells ahead of the DAC switches and CMP_EN the gate of the
# comparator's clock, each with about 20 fF of wire.
set_load 0.02 [all_outputs]
set_output_delay -clock TRIM_CLK -clock_fall -max 48 [all_outputs]
set_output_delay -clock TRIM_CLK -clock_fall -min 0 [all_outputs]
