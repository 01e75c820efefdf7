# sinc3 decimator constraints

# Clock the decimator at the fast mode's 4 MHz
# The slow mode's 1 MHz (1 us) is looser. clk is high in phase 1, with a 50 % duty cycle as in the benches.
create_clock -name clk -period 250 -waveform {0 125} [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Take bs from the modulator's dout, which changes after clk falls
# The conv bench prints dout's earliest and latest change after clk falls as dout_delay_min_ns and
# dout_delay_max_ns. The whole sign-off run of commit 92642ee read 0.694 to 1.881 ns (conv at every
# corner and its mismatch samples; the latest at ss_cold, vin = 0), so the bounds are 0.69 and 1.89 ns.
# Capture on clk rising leaves about 123 ns either way.
set_input_delay -clock clk -clock_fall -min 0.69 [get_ports bs]
set_input_delay -clock clk -clock_fall -max 1.89 [get_ports bs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports bs]

# Release rst_n from a register on clk rising elsewhere in the chip
# A fifth of the period is the latest arrival; 0.5 ns is a clock-to-output time at the fast corner.
set_input_delay -clock clk -max 50 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]

# Hand the words to a register on clk rising
# The receiver gets a fifth of the period for its wiring and setup, and needs no hold margin.
set_output_delay -clock clk -max 50 [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0 [get_ports {dout[*] dvalid}]
set_load 0.02 [get_ports {dout[*] dvalid}]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
