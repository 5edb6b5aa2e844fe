# dll_ctrl timing constraints (ps and fF, as the asap7 Liberty)
current_design dll_ctrl

# lclk is the divide-by-8 of the reference, 600 MHz at 4.8 GHz
set lclk_period 1666.667
set pclk_period 2500.0

create_clock -name lclk -period $lclk_period [get_ports lclk]
create_clock -name pclk -period $pclk_period [get_ports pclk]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# 5% on every cell and net, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB port, a fifth of pclk outside on each side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready lol}]
set_input_delay [expr {0.2 * $pclk_period}] -clock pclk $apb_inputs
set_output_delay [expr {0.2 * $pclk_period}] -clock pclk $apb_outputs

# codes and enables to the analog, a fifth of lclk
set analog_outputs [get_ports {coarse[*] fine[*] ldo_en dac_en locked cal_fail}]
set_output_delay [expr {0.2 * $lclk_period}] -clock lclk $analog_outputs

set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [all_inputs -no_clocks]
set_load 2.0 [all_outputs]

# The detector outputs and rst_n are asynchronous to both clocks and land on two-flop
# synchronisers, so they keep a bound of one lclk period from the pin and no hold check.
set async_inputs [get_ports {bbpd fld[*] act rst_n}]
set_input_delay 0 -clock lclk $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs $lclk_period
set_false_path -hold -from $async_inputs

# Every crossing lands on a dll_sync first stage or on the reset pipes, each a quasi-static
# bus or a toggle that the handshake holds for several cycles. One destination period bounds
# the skew across a bus; the hold check between unrelated clocks means nothing.
set_max_delay -ignore_clock_latency -from [get_clocks pclk] -to [get_clocks lclk] $lclk_period
set_max_delay -ignore_clock_latency -from [get_clocks lclk] -to [get_clocks pclk] $pclk_period
set_false_path -hold -from [get_clocks pclk] -to [get_clocks lclk]
set_false_path -hold -from [get_clocks lclk] -to [get_clocks pclk]
