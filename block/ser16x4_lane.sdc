# ser16x4_lane: word clock and lane clock at 1.25 Gb/s, synchronous, with the lane clock falling
# where the word clock rises, so that slot 3 of each word starts at the rising word edge.
current_design ser16x4_lane

create_clock -name word_clk -period 3.2 -waveform {0 1.6} [get_ports word_clk]
create_clock -name lane_clk -period 1.6 -waveform {0.8 1.6} [get_ports lane_clk]
set_clock_transition 0.05 [all_clocks]

# data and reset come from flip-flops on the rising word edge
set_input_delay 0.4 -clock word_clk [get_ports {d0 d1 d2 d3 reset_n}]
set_input_transition 0.05 [get_ports {d0 d1 d2 d3 reset_n}]

# Leave the lane enable and the trim inputs untimed, because they are static while the lane runs.
set_false_path -from [get_ports {lane_en trim_dir trim_en0 trim_en1}]

# the serial output drives the next stage's input
set_load 0.01 [get_ports y]
