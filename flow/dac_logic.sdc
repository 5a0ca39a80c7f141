# dac_logic: input register and decoder, outputs into the retiming latches

set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# CLKD is CLK delayed by t_d in latch_clock, 15.4 to 16.9 ns over the typical, slow and fast
# corners. We take the shortest t_d for setup and the longest for hold, the worst case of each.
set latch_delay_min 15.4
set latch_delay_max 16.9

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
# The latches open t_d after the edge that launched the data, which the setup check against the
# next edge sees as a max output delay of period - t_d. They close half a period plus t_d after
# that edge, which is half a period - t_d before the next launch, so the hold check at that
# launch gets a min output delay of half a period - t_d.
set_output_delay -clock clk -max [expr {$clk_period - $latch_delay_min}] $latch_inputs
set_output_delay -clock clk -min [expr {0.5 * $clk_period - $latch_delay_max}] $latch_inputs
