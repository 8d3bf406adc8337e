# ligaf_cal on sky130hd: 32.768 kHz clock, 5% derate, asynchronous inputs.
# Times in ns, loads in pF (the sky130_fd_sc_hd Liberty units).
current_design ligaf_cal

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# osc_out clocks the oscillator divider (osc_div) directly. The replica
# oscillator runs at about 10 fc, at most a few kHz; 10 us is a tenfold margin.
create_clock -name osc -period 10000 [get_ports osc_out]

# The divider's level is taken into clk by div_sync (two stages), and osc_run
# releases the divider's clear while the ramp is held: the two clocks are
# unrelated by design, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]

set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# 5% on cell and net delays, early and late.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs from the chip's digital side and the level shifter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# rst_n asserts asynchronously and its release is taken by reset_sync (two
# stages); cal_en enters cal_en_sync and fsel enters fsel_meta, each the first
# stage of a synchroniser. None of them has a timing relation to clk.
set_false_path -from [get_ports {rst_n cal_en fsel[*]}]

# Outputs are register outputs to level inputs of the analog macro (DAC code,
# range, oscillator enables, status); the macro samples none of them on clk.
# Half a period to settle, and no hold requirement beyond the clock edge.
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
