# The four buffers of the DIV16 delay line set the 65 ps between the monitor's two samples, so
# no repair step may remove, resize or buffer them, nor the nets that they drive.
set delay_buffers [get_cells -hierarchical *u_delay*u_buf*]
if { [llength $delay_buffers] != 4 } {
  error "expected 4 delay-line buffers, found [llength $delay_buffers]"
}
set_dont_touch $delay_buffers
foreach buffer $delay_buffers {
  set_dont_touch [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == output"]]
  puts "dont_touch [get_full_name $buffer]"
}
