# The first delay buffer hangs on the DIV16 clock net, and the tree builder must be free to
# move its input onto a tree net. It is kept again before any repair that follows.
unset_dont_touch [get_cells {u_monitor.u_delay.g_stage[0].u_buf}]
