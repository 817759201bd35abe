current_design itadel_ctrl

# times in ps, capacitance in fF
set div_period 2000
set hk_period 10000

create_clock -name clk_div -period $div_period [get_ports clk_div]
create_clock -name clk_hk -period $hk_period [get_ports clk_hk]
set_clock_uncertainty 20 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the clocks are asynchronous, but no clock group is declared: only the crossings below are exempt,
# and every other path between them is timed at the nearest pair of edges
proc crossing_cells {pattern} {
    set cells [get_cells $pattern]
    if {[llength $cells] == 0} {
        error "crossing: no cell matches $pattern"
    }
    return $cells
}

# two-flop synchronisers and toggle handshakes, clk_hk to clk_div
foreach {source target} {
    command_request$* command_meta$*
    lor_raw$* lor_meta$*
    rate_stuck$* rate_stuck_meta$*
    rate_restart_toggle$* rate_restart_meta$*
    snap_ack$* snap_ack_meta$*
} {
    set_false_path -from [crossing_cells $source] -to [crossing_cells $target]
}
set_false_path -from [crossing_cells xfer_*] -to [get_clocks clk_div]

# reset release of the loop through its own two flip-flops
set_false_path -from [crossing_cells ctl_enable$*] -to [crossing_cells {div_run$* div_run_meta$*}]

# two-flop synchronisers and the snapshot handshake, clk_div to clk_hk
foreach {source target} {
    command_ack$* ack_meta$*
    snap_request$* snap_meta$*
    locked$* locked_meta$*
    div_run$* locked_meta$*
    search_q$* search_meta$*
} {
    set_false_path -from [crossing_cells $source] -to [crossing_cells $target]
}
foreach name {coarse fine ratio ratio_odd restarts lock_count lol_count calibrated locked lol park search} {
    set_false_path -from [crossing_cells snap_${name}*] -to [crossing_cells status_${name}*]
}

# gray count: one bit moves at a time only while the skew between bits stays under a clk_div period
set_max_delay -ignore_clock_latency $div_period -from [crossing_cells div_gray*] -to [crossing_cells gray_meta*]

# ports: the flags are levels that the receiver synchronises, held to the faster clock's budget
set_input_delay [expr {$div_period * 0.3}] -clock clk_div [get_ports pd_q]
set_input_delay [expr {$hk_period * 0.3}] -clock clk_hk [get_ports {reg_addr* reg_wdata* reg_we}]
set_output_delay [expr {$div_period * 0.3}] -clock clk_div [get_ports {coarse* fine* search load par lock lol stuck}]
set_output_delay [expr {$div_period * 0.3}] -clock clk_hk [get_ports lor]
set_output_delay [expr {$hk_period * 0.3}] -clock clk_hk [get_ports reg_rdata*]
set_load 2.0 [all_outputs]
