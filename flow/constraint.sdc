# =============================================================================
# constraint.sdc - slot clock and port budgets, column sequencer
# =============================================================================

current_design colseq

# ---------------------------------------------------------------------------
# Slot clock
# ---------------------------------------------------------------------------
# 65 slots at 20 kS/s give 769 ns. The clock is timed at 700 ns, 9% short,
# and with a 50 ns high time, half of the bench's, because the copy register
# takes the token on the falling edge.
set clk_period 700.0
set high_time   50.0

create_clock -name clk -period $clk_period -waveform [list 0.0 $high_time] [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------------------
# Derate, drive and load
# ---------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [get_ports sel*]
set_load 0.20 [get_ports {settle inshort}]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_output_delay {*}$outside -max 20.0 [all_outputs]
set_output_delay {*}$outside -min  0.0 [all_outputs]

set asynchronous [get_ports {hold request rst_n}]
set_input_delay {*}$outside -max 0.0 $asynchronous
set_input_delay {*}$outside -min 0.0 $asynchronous

# hold, request and rst_n are asynchronous and each meets a two-register
# synchroniser, so they get a bound of one clock high time and no hold check
set_max_delay -ignore_clock_latency $high_time -from $asynchronous
set_false_path -hold -from $asynchronous
