# venla_trimreg: the trim register written by the receiver's controller.
current_design venla_trimreg

# 100 MHz. A BLE receiver's controller writes its peripheral registers at 16
# to 64 MHz; closing at 100 MHz lets the register sit on such a bus, or a
# faster one, without another run of the flow.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# Liberty's fanout limit, on the clock tree too
set_max_fanout 8 [current_design]

# The controller launches load, the code, auxen and the release of rst_n from
# its own registers on the same clock, and the wires cross the chip to the
# LNA: half the period at most, and no earlier than the edge itself. rst_n
# is asserted asynchronously; its release is timed into the synchroniser.
set inputs [get_ports {load t_in[*] auxen_in rst_n}]
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk $inputs
set_input_delay -min 0.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]

# t and auxen drive the DAC's switch gates through wires to venla_trim; the
# DAC settles in its own time, so a fifth of the period is kept for the wire.
set outputs [get_ports {t[*] auxen}]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs
