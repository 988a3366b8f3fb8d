# The resizer must leave the request buffers as they are, so that both requests of a channel reach
# their MUTEX through the same cell
set_dont_touch [get_cells -hierarchical {lane*r0_buffer lane*r1_buffer}]
