# dac_logic: input register and decoder, outputs into the retiming latches

set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# CLKD is CLK delayed in latch_clock. The latches open t_open after CLK rises and close t_close
# after it falls, both taken from the clk pin. These are the latch_open_min and latch_close_max
# lines of build/latch_window.txt, which make latch-window writes from benches/latch_window.sp at
# tt, slow and fast: the shortest opening for setup and the longest closing for hold.
set latch_open_min 15.40
set latch_close_max 17.08

# microcontroller bus
# The bus drives D and RST_N through a buf_2 and settles them a quarter period before the
# capturing edge. A bus register clocked on CLK could change them 2 ns after the edge.
set bus_inputs [get_ports {d[*] rst_n}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {clk d[*] rst_n}]
set_input_delay -clock clk -max [expr {0.75 * $clk_period}] $bus_inputs
set_input_delay -clock clk -min 2.0 $bus_inputs

# retiming latches
# Every output drives one retime_latch input (about 2 fF) and its wire, which the analog
# netlist estimates at 20 fF.
set latch_inputs [get_ports {unary[*] binary[*]}]
set_load 0.022 $latch_inputs

# latch window
# The latches open t_open after the edge that launched the data, which the setup check against
# the next edge sees as a max output delay of period - t_open. They close half a period plus
# t_close after that edge, which is half a period - t_close before the next launch, so the hold
# check at that launch gets a min output delay of half a period - t_close.
set_output_delay -clock clk -max [expr {$clk_period - $latch_open_min}] $latch_inputs
set_output_delay -clock clk -min [expr {0.5 * $clk_period - $latch_close_max}] $latch_inputs
