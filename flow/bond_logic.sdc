# Link logic constraints

source /opt/signoff/sdc.tcl

set lanes 17

# Clocks from txclk and from each lane's demux
create_clock -name clk125 -period 8.0 [get_ports clk125]
create_clock -name clk250 -period 4.0 [get_ports clk250]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name rck250_$lane -period 4.0 [get_ports "rck250\[$lane\]"]
}
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate every cell and net by 5 % for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# Send ser_d to ser8, which captures on ck250 at its own pin
#
# ser8 takes ck250 from the same txclk net as the clk250 port (TX clock divider and serialiser,
# tx_dcd deck), so its capture edge is the port's edge with no added latency. Its setup of 52 ps
# and hold of 31 ps at d0 against ck250 are the tt figures of that block's port table.
set_output_delay -clock clk250 -max 0.052 [get_ports {ser_d[*]}]
set_output_delay -clock clk250 -min -0.031 [get_ports {ser_d[*]}]

# Take des_d from each demux, which changes it after rck250 falls
#
# The demux changes d0..d7 180 to 500 ps after rck250 falls at its pin (Receive demultiplexer,
# runs of demux_check at the five corners and the crossings, 183 ps least at ff_cold and 498 ps
# most at ss_cold and ss_hot_rwcs_cbcs). The rck250 port is that pin.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set bits {}
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend bits "des_d\[[expr {$lane * 8 + $bit}]\]"
  }
  set_input_delay -clock rck250_$lane -clock_fall -max 0.500 [get_ports $bits]
  set_input_delay -clock rck250_$lane -clock_fall -min 0.180 [get_ports $bits]
}

# Budget the word-clock ports against the registers' mean clock arrival
set word_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*] sb_tx_ready sb_rx_valid sb_rx_data[*] tx_user[*]}]
set word_outputs [get_ports {prdata[*] pready pslverr txdrv_en[*] fwd_en rx_en[*] clkrx_en code[*]
  sb_tx_valid sb_tx_data[*] rx_user[*] rx_user_valid link_up link_error irq}]
set word_clock [at_mean_arrival clk125]
set_input_delay {*}$word_clock -max 2.0 $word_inputs
set_input_delay {*}$word_clock -min 0.0 $word_inputs
set_output_delay {*}$word_clock -max 2.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# Bound the asynchronous reset; its release is synchronised in every clock
set_input_delay -clock clk125 0.0 [get_ports rst_n]
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Bound each lane's crossings into and out of the word clock
#
# The FIFO's Gray write pointer, its entries and the write side's reset cross here. Each path
# keeps a bound of one rck250 period instead of a false path, so that the pointer bits cannot
# skew apart by a whole write.
for {set lane 0} {$lane < $lanes} {incr lane} {
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks rck250_$lane] -to [get_clocks clk125]
  set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk125] -to [get_clocks rck250_$lane]
  set_false_path -hold -from [get_clocks rck250_$lane] -to [get_clocks clk125]
  set_false_path -hold -from [get_clocks clk125] -to [get_clocks rck250_$lane]
}
