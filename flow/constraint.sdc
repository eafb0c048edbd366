# ==============================================================================
# constraint.sdc : encoder timing at 200 MHz on CLK
# ==============================================================================
current_design haalo_encoder

# ------------------------------------------------------------------------------
# Clock and derate
# ------------------------------------------------------------------------------
create_clock -name clk -period 5.0 [get_ports clk]
set_input_transition 0.10 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Thermometer inputs
# ------------------------------------------------------------------------------
# Q[k] is set by the comparators after the CLK fall that starts a conversion
# and is taken at the next fall. The q_timing bench on the extracted core puts
# the earliest change of any decision 1.52 ns after that fall (ff_hot) and a
# quarter-LSB decision at 2.76 ns (ss_cold, the latest) and 1.78 ns (ff_hot).
set thermometer [get_ports {q[*]}]
set_input_delay -clock clk -clock_fall -max 2.76 $thermometer
set_input_delay -clock clk -clock_fall -min 1.52 $thermometer

# latch output inverter through the wire to the encoder, slow corner
set_input_transition 0.20 $thermometer

# ------------------------------------------------------------------------------
# Code outputs
# ------------------------------------------------------------------------------
# D is taken by a register on the next CLK fall beside the macro. The -max
# value holds its setup (0.4 ns at the slow corner) and 0.6 ns of wire and
# clock skew, and the -min value its hold with its clock up to 0.3 ns later
# than CLK at the encoder's pin.
set code [get_ports {d[*]}]
set_output_delay -clock clk -clock_fall -max  1.0 $code
set_output_delay -clock clk -clock_fall -min -0.3 $code

# wire of a few fF and one register input
set_load 0.008 $code

# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------
# rst_n is asserted and released with no relation to CLK. Its net is bounded
# to one period, so that a release reaches every register within a cycle, and
# it has no hold or removal check. The zero input delay only gives the timer a
# start point for that bound.
set reset [get_ports rst_n]
set_input_delay -clock clk 0 $reset
set_input_transition 0.20 $reset
set_max_delay 5.0 -ignore_clock_latency -from $reset
set_false_path -hold -from $reset
