rtl/pump_table_pkg.sv
rtl/reset_sync.sv
rtl/sync_bits.sv
rtl/fb_domain.sv
rtl/modulator.sv
rtl/spread.sv
rtl/fractional.sv
rtl/word_sender.sv
rtl/lock_detect.sv
rtl/monitor.sv
rtl/sequencer.sv
rtl/registers.sv
rtl/gismon_logic.sv
