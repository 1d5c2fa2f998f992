current_design sar_logic

set clk_period 62.5
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports comp]
set_output_delay $io_delay -clock clk [get_ports {sample top_rst pd_a dac[*] code[*] ready new_code}]

# rst_n and pd clear every flop without a clock. Their release reaches the
# state only through the two-stage synchroniser, so they are not timed.
set_false_path -from [get_ports {rst_n pd}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
