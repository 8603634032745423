logic/reset_sync.sv
logic/bit_sync.sv
logic/prbs_gen.sv
logic/prbs_check.sv
logic/rx_fifo.sv
logic/rx_lane.sv
logic/tx_lane.sv
logic/tx_gearbox.sv
logic/repair_mux.sv
logic/sideband_port.sv
logic/tx_follower.sv
logic/window_track.sv
logic/resume_search.sv
logic/word_align.sv
logic/sequencer.sv
logic/apb_regs.sv
logic/bond_logic.sv
