# Control decode. The codes and pd come from the host chip's trim and control registers.
current_design wesbiq_ctrl

# Host register clock, virtual because the macro has no clock pin; 50 MHz is above a wearable host's control bus
create_clock -name host_clock -period 20.0

set codes [get_ports {coarse[*] atb_in_en atb_out_en pd}]

# A host flip-flop drives each code; its clock-to-Q and up to 2 mm of wire across the host take a fifth of the cycle
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q $codes
set_input_delay -clock host_clock -max 4.0 $codes
# Hold case: the fastest register's clock-to-Q alone, with no wire
set_input_delay -clock host_clock -min 0.2 $codes

# No register takes the outputs; the switches must settle within the host cycle, less 2 ns for the RC of the gate lines along the arrays
set_output_delay -clock host_clock -max 2.0 [all_outputs]
# An output may change as soon as the launching edge has passed
set_output_delay -clock host_clock -min 0.0 [all_outputs]

# Every output loaded as sw19, the heaviest: 226 um of switch gate in the two arrays (0.37 pF) and about 1 mm of wire
set_load 0.6 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
