# ----------------------------------------------------------------------------
# constraint.sdc: segmora_bist timed against the Segmora macro pins
# ----------------------------------------------------------------------------

# Budgets, ns from the rising edge of CLK
set clock_period_ns   10.0
set macro_setup_ns     1.5
set macro_hold_ns      0.5
set macro_access_ns    4.5
set macro_q_change_ns  0.0
set system_io_ns       5.0

# The macro states no least CLK-to-Q, so Q is taken to change at the edge
# (macro_q_change_ns) and hold is checked against that.

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $clock_period_ns [get_ports clk]

# ----------------------------------------------------------------------------
# Macro pins
# ----------------------------------------------------------------------------

set macro_inputs [get_ports {ce we a[*] d[*] trim[*]}]
set_output_delay -clock clk -max $macro_setup_ns $macro_inputs
set_output_delay -clock clk -min [expr {-$macro_hold_ns}] $macro_inputs

set_input_delay -clock clk -max $macro_access_ns   [get_ports {q[*]}]
set_input_delay -clock clk -min $macro_q_change_ns [get_ports {q[*]}]

# ----------------------------------------------------------------------------
# Tester or system pins
# ----------------------------------------------------------------------------

set_input_delay  -clock clk -max $system_io_ns [get_ports {rst_n start}]
set_input_delay  -clock clk -min 0.0           [get_ports {rst_n start}]
set_output_delay -clock clk -max $system_io_ns [get_ports {done pass reject}]
set_output_delay -clock clk -min 0.0           [get_ports {done pass reject}]
