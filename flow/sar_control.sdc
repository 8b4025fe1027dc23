# Conversion control constraints

set clk_period 833.333
set half_period [expr {$clk_period / 2}]
create_clock -name clk -period $clk_period [get_ports clk]

# Comparator decision
# The latch decides after the strobe rises on the falling edge and holds its
# state through the reset half, so both bounds count from the falling edge. A
# decision near balance takes most of the low half.
set_input_delay -clock clk -clock_fall -max [expr {0.8 * $half_period}] [get_ports {comp_p comp_n}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {comp_p comp_n}]

# Reset and start from host registers on the rising edge
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n start}]
set_input_delay -clock clk -min 0.5 [get_ports {rst_n start}]

# Plate, switch and sleep controls
# Each control must reach the core's kit buffers within 5 % of a half period
# of its edge, so that the plates keep the rest of it to settle before the
# strobe. Steps move on the rising edge and the rest levels on the falling one.
set core_controls [get_ports {sample sleep pa[*] pb[*] na[*] nb[*]}]
set_output_delay -clock clk -clock_fall -max [expr {0.95 * $half_period}] $core_controls
set_output_delay -clock clk -clock_fall -min 0 $core_controls

# Strobe enable into the kit clock gate, which closes on the falling edge
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports strobe_en]
set_output_delay -clock clk -clock_fall -min 0 [get_ports strobe_en]

# Code, valid and busy to host registers on the rising edge
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {data[*] valid busy}]
set_output_delay -clock clk -min 0 [get_ports {data[*] valid busy}]

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {comp_p comp_n rst_n start}]
set_load 0.005 [all_outputs]
