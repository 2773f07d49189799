# Connect the supplies of every cell first, because global_connect skips instances that are
# dont_touch.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Keep our cells and the lane clock's trim node as written, because the node has several drivers
# that the resizer must neither buffer nor resize.
set_dont_touch [get_cells {u_trim0 u_trim1 u_lane_clk_inv u_lane_ck_buf u_stage1_low u_stage1_high u_stage2 u_out u_drive}]
set_dont_touch [get_nets {lane_ck trim_dir trim_en0 trim_en1}]
