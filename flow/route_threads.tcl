# Before the detailed router: four threads for the router alone. The flow's other steps keep
# NUM_CORES (two) so that placement, which changes with its thread count, stays as it was. In
# the whole sign-off run the flow starts after most transistor benches have ended, and the
# router on two threads was the last thing running; on four it ends inside the loop bench.
set_thread_count 4
puts "vioclk: detailed routing on [ord::thread_count] threads"
