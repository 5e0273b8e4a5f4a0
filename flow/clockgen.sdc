# clockgen constraints

set clk_period 6.25
create_clock -name clk -period $clk_period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# comparator decisions
# cmp settles at most 3 ns after the rising edge that starts the strobe, and the
# decision register takes it one period later. cmp never moves within 0.5 ns of that
# edge, because the strobe waits for phi1e to leave clockgen, pass its line buffer
# and turn the top-plate switches off.
set_input_delay -clock clk -max 3.0 [get_ports cmp*]
set_input_delay -clock clk -min 0.5 -add_delay [get_ports cmp*]
set_input_transition 0.2 [get_ports cmp*]

# asynchronous reset
# rst_n is not timed. It is released on a falling edge, where every falling-edge
# register already holds its reset value at D, half a period before the next rising edge.
set_false_path -from [get_ports rst_n]
set_input_transition 0.1 [get_ports rst_n]

# phases and DAC lines
# Every phase and DAC line must settle within 1.2 ns of the edge that launches it,
# rising or falling, which keeps at least 1.9 ns of every half-period non-overlap gap.
set fast_outputs [get_ports {phi1 phi1e phi2 phi2e dacp* dacn*}]
set output_budget 1.2
set output_delay [expr {$clk_period / 2 - $output_budget}]
set_output_delay -clock clk -max $output_delay $fast_outputs
set_output_delay -clock clk -min 0.0 -add_delay $fast_outputs
set_output_delay -clock clk -clock_fall -max $output_delay -add_delay $fast_outputs
set_output_delay -clock clk -clock_fall -min 0.0 -add_delay $fast_outputs

# code
# The back end reads code with the residue at phi2e falling, four periods after the
# capture, so code is given one whole period.
set_output_delay -clock clk -max 0.0 [get_ports code*]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports code*]

set_load 0.02 [all_outputs]
