# Trim decoder constraints

current_design refbuf_trimdec

# Time against the clock of the trim register outside the macro
# The code is written at most once a frame, by a register clocked at 100 MHz or less. Every edge
# is timed as a write, so a slower register only adds margin.
create_clock -name trim_clock -period 10.0

# Derate by 5% at both corners
# Late cell and net delays are scaled by 1.05 and early ones by 0.95. The flow reads this file at
# every step, so it repairs against the derated delays as well.
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95

# Drive the pins and load the outputs
# Each output drives the DAC's own inverter, its switch gates and the wire to the DAC, about 20 fF.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Bound the arrival of the trim code
# The register's clock-to-output and the wire to the macro take up to 3 ns. Its fastest
# clock-to-output, 0.1 ns, is the earliest arrival for hold.
set_input_delay -clock trim_clock -max 3.0 [all_inputs]
set_input_delay -clock trim_clock -min 0.1 [all_inputs]

# Bound the arrival of the decoded code at the trim DAC
# The DAC needs the decoded code within 7 ns of the register's edge, which leaves the decoder 4 ns
# and the buffer its whole settling time after a write. The DAC latches nothing, so the hold
# window is zero.
set_output_delay -clock trim_clock -max 3.0 [all_outputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]
