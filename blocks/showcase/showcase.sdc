# Constraints of the showcase block
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Stop the clock at the domino outputs, which are data to the capture latches
set_sense -type clock -stop_propagation -clocks [get_clocks clk] \
    [get_pins {dom_and4/X dom_dcvs/X dom_dcvs/Y dom_cascade/X dom_chain/X dom_chain/Y \
               dom_xc/X dom_xc/Y}]

# Inputs settle early in the cycle, while the launch latches are closed
set_input_delay 0.5 -clock clk [get_ports {d[*] rst_n}]
set_output_delay 0.5 -clock clk [get_ports {q[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {d[*] rst_n}]
set_load 0.01 [get_ports {q[*]}]
