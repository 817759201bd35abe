# timing of the routed controller at the slow and fast libraries, and its power at the typical one
foreach name {ITADEL_RESULTS ITADEL_VCD ITADEL_VCD_SCOPE SLOW_LIBS FAST_LIBS TYPICAL_LIBS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "report: $name is not set"
        exit 1
    }
}
set results $::env(ITADEL_RESULTS)

define_corners slow fast typical
foreach {corner libraries} [list slow $::env(SLOW_LIBS) fast $::env(FAST_LIBS) typical $::env(TYPICAL_LIBS)] {
    foreach library $libraries {
        read_liberty -corner $corner $library
    }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# slack in ps, the library's unit
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ps = [worst_slack -max -corner $corner]"
    puts "hold_slack_${corner}_ps = [worst_slack -min -corner $corner]"
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 2
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 2
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

read_vcd -scope $::env(ITADEL_VCD_SCOPE) $::env(ITADEL_VCD)
report_activity_annotation
report_power -corner typical -digits 6
