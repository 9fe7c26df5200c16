current_design cal

# REFCLK: bit rate / 64 = 9.799 Gb/s / 64 = 153.109375 MHz.
set clk_period 6.531
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]

# CKDIV is the oscillator / 32: 153.1 MHz on target, but up to 8.72 GHz / 32 = 273 MHz at code
# 127 at ff_cold (bench fcover) while the search tries it, so its logic is timed at 3.5 ns (286 MHz).
create_clock -name ckdiv -period 3.5 [get_ports ckdiv]

# The two meet only through synchronisers and a request/acknowledge handshake.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks ckdiv]

# Ports: a fifth of the period on each side, against REFCLK (en and rst_n are synchronised or
# reset asynchronously; the outputs are REFCLK registers).
set io_delay [expr {0.2 * $clk_period}]
set_input_delay  $io_delay -clock clk_ref [get_ports {rst_n en}]
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]
