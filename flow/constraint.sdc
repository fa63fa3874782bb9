# asap7 units: ps and fF
current_design adaslope_ctrl

set ref_period 4000
set fb_period 1000
set io_delay [expr {0.2 * $ref_period}]

create_clock -name refclk -period $ref_period [get_ports refclk]
create_clock -name fb -period $fb_period [get_ports fb]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# gray count crossing
# The fb and reference clocks are unrelated. The only paths from fb to refclk are the Gray bits
# of the feedback counter, which are held to one fb period so that the synchroniser never sees
# two of them move in one sample. -ignore_clock_latency is OpenSTA's datapath-only max delay.
set_clock_groups -asynchronous -allow_paths -group [get_clocks refclk] -group [get_clocks fb]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks refclk]

# reset is asserted asynchronously and released through each domain's synchroniser
set_false_path -from [get_ports rst_n]

# register interface and analog controls on the reference clock
set data_inputs [list [get_ports div_strap*] [get_ports addr*] [get_ports wdata*] [get_ports we]]
set_input_delay $io_delay -clock refclk $data_inputs
set_output_delay $io_delay -clock refclk [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_load 4 [all_outputs]
