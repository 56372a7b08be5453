# vioclk logic, times in ps and loads in fF
current_design vioclk_logic

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# The search drives the DAC up to its top code, where the DCO reaches about 10.4 GHz at ff, so
# DIV16 can run at about 650 MHz. We time its domain at 1500 ps (667 MHz).
create_clock -name div16 -period 1500 [get_ports div16]

# the benches drive REF with 20 ps edges
set_clock_transition 20 [all_clocks]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

# on-chip variation, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register port and reset
# These come from the chip's own REF-domain logic. A read is combinational from addr to rdata,
# so the port's input and output budgets of 1200 ps each leave 1600 ps inside the block.
set ref_inputs [get_ports {rst_n we addr[*] wdata[*]}]
set_input_delay -clock ref_clk -max 1200 $ref_inputs
set_input_delay -clock ref_clk -min 100 $ref_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $ref_inputs

# duty detector's decision
# DEC is launched by the REF edge that raises DCLK and taken at the next one, in the middle of
# DCLK's high phase. We leave the comparator and its wire half a period. Slower resolution near
# balance is left to the two flops after the capture, not to timing.
set_input_delay -clock ref_clk -max 2000 [get_ports duty_dec]
set_input_delay -clock ref_clk -min 100 [get_ports duty_dec]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y [get_ports duty_dec]

# DAC lines
# The DAC moves only while PRESET or CAL is high, and the search waits 8 REF cycles after each
# step, so half a period is ample for the wire and the switch drivers.
set dac_lines [get_ports {t[*] b[*]}]
set_output_delay -clock ref_clk -max 2000 $dac_lines
set_output_delay -clock ref_clk -min 0 $dac_lines

# pump, filter and block controls
# The pulser fires on the rising edge of REF, so TRIM, BOOST, HOLD, PRESET and CAL must settle
# within half a period, well before the next pump pulse. EN, FAST and STBY follow the same budget.
set control_lines [get_ports {trim[*] boost hold preset cal en fast stby}]
set_output_delay -clock ref_clk -max 2000 $control_lines
set_output_delay -clock ref_clk -min 0 $control_lines

# duty trim banks and detector controls
# The trim steps at most once in 256 REF cycles and DCLK is a slow clock of four REF periods, so
# they take the budget of the other block controls.
set duty_lines [get_ports {dtp[*] dtn[*] dtp_b[*] dtn_b[*] dclk swap swap_b}]
set_output_delay -clock ref_clk -max 2000 $duty_lines
set_output_delay -clock ref_clk -min 0 $duty_lines

# register read data and status, taken by the chip's REF-domain logic
set status_lines [get_ports {rdata[*] locked fail}]
set_output_delay -clock ref_clk -max 1200 $status_lines
set_output_delay -clock ref_clk -min 0 $status_lines

# a kit inverter and a short wire at each output
set_load 4 [all_outputs]

# DIV16 to REF crossing
# The Gray words change one bit at a time, so the synchronisers only need the bus skew held well
# under a DIV16 period. The top Gray bit is merged with the top binary bit in synthesis, so the
# bound is set from every register of the counters.
set gray_bits [get_cells {u_counter_rise.* u_counter_fall.*}]
set gray_sync [get_cells {u_sync_rise.meta* u_sync_fall.meta*}]
set_max_delay 750 -ignore_clock_latency -from $gray_bits -to $gray_sync
set_min_delay 0 -ignore_clock_latency -from $gray_bits -to $gray_sync

# The monitor samples DIV16 and its delayed copy on the falling edge of REF, at no fixed phase
# to DIV16. Only the 65 ps between the two samples matters, so each path is bounded in place of a
# REF-to-DIV16 relationship that changes from edge to edge.
set pattern_samples [get_cells {u_monitor.sample_fall*}]
set_max_delay 500 -ignore_clock_latency -from [get_ports div16] -to $pattern_samples
set_min_delay 0 -ignore_clock_latency -from [get_ports div16] -to $pattern_samples

# Reset into the DIV16 domain
# rst_n clears the counters at once and is released through their own two-flop pipes on DIV16
# edges, so its recovery to that domain only needs a bound. The bound counts from REF and
# includes the input delay above.
set div16_reset [get_cells {u_counter_rise.* u_counter_fall.*}]
set_max_delay 2200 -ignore_clock_latency -from [get_ports rst_n] -to $div16_reset
set_min_delay 0 -ignore_clock_latency -from [get_ports rst_n] -to $div16_reset

# Trim divider
# The band's trim is a combinational division of the table entry by the measured gain, about
# 7.7 ns at the slow Liberty. Its inputs (gain, code and trim table) only move in BIAS, SEARCH,
# CALIBRATE and HOP, or on a register write. TRIM, and the copy of it that a lock stores in the
# rate table (trim_in_use), are first used in ACQUIRE, where the code has stood still for about
# ten REF cycles after the fll's last verify window, or for at least 60 after its move in HOP.
# We give the path three cycles.
# Synthesis keeps the top code bits in the DAC line registers, so t and b are sources too.
set trim_sources [get_cells -filter "ref_name =~ DFF*" {u_fll.gain* code* t* b* u_regs.trim_table*}]
set trim_targets [get_cells -filter "ref_name =~ DFF*" {trim*}]
set_multicycle_path 3 -setup -from $trim_sources -to $trim_targets
set_multicycle_path 2 -hold -from $trim_sources -to $trim_targets
