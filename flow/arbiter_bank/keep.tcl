# The resizer must leave the request buffers as they are, so that both requests of a channel reach
# their MUTEX through the same cell. global_connect skips an instance once it is dont_touch, so the
# buffers' supply pins are joined here first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells -hierarchical {lane*r0_buffer lane*r1_buffer}]
