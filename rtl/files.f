rtl/vioclk_pkg.sv
rtl/sync2.sv
rtl/gray_counter.sv
rtl/delay_line.sv
rtl/dac_decode.sv
rtl/trim.sv
rtl/regs.sv
rtl/rate_table.sv
rtl/sequencer.sv
rtl/fll.sv
rtl/monitor.sv
rtl/duty.sv
rtl/vioclk_logic.sv
