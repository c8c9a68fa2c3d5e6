# March C- engine constraints

source /opt/signoff/sdc.tcl

# Define the clock
create_clock -name clk -period 10 [get_ports clk]

# Set drivers, loads and the 5% derate
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Count port budgets from the mean clock arrival at the registers
# Before the tree this is plain -clock clk. After it, a reference pin stands for the macro's clock pin, which the top balances with this block's registers.
set outside [at_mean_arrival clk]

# Budget the outputs
# The macro needs 0.15 ns of setup and 0.15 ns of hold at the same rising edge, and done, fail and fail_addr get the same window.
set outputs [get_ports {ce we addr[*] din[*] done fail fail_addr[*]}]
set_output_delay {*}$outside -max 0.15 $outputs
set_output_delay {*}$outside -min -0.15 $outputs

# Budget the macro's read data
# dout is valid at most 4.0 ns after the rising edge and held at least 1.5 ns after it.
set_input_delay {*}$outside -max 4.0 [get_ports {dout[*]}]
set_input_delay {*}$outside -min 1.5 [get_ports {dout[*]}]

# Budget the control inputs
# rst_n and start come from registers on clk above this block. Allow 2.0 ns for their clock-to-output and wiring, and take 0.5 ns as the least, so that hold is checked against a real register.
set_input_delay {*}$outside -max 2.0 [get_ports {rst_n start}]
set_input_delay {*}$outside -min 0.5 [get_ports {rst_n start}]
