# Times the routed tx_logic (6_final.odb and the flow's 6_final.spef) at ONE Liberty corner, with
# the design's SDC (flow/tx_logic.sdc) and propagated clocks. Run by flow/flow_bench.py as
#   openroad -no_init -no_splash -threads 1 -exit flow/sta_corner.tcl
# with the environment: TX_CORNER (slow or fast), TX_LIB (that corner's Liberty file), TX_ODB,
# TX_SPEF, TX_SDC, TX_REPORT (the paths' report, written) and TX_SDC_OUT (the SDC as the timer
# holds it, written). Prints "tx_figure NAME VALUE" lines (ns); any error exits non-zero.
foreach name {TX_CORNER TX_LIB TX_ODB TX_SPEF TX_SDC TX_REPORT TX_SDC_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "sta_corner.tcl: $name is not set" }
}
foreach name {TX_LIB TX_ODB TX_SPEF TX_SDC} {
    if {![file readable $::env($name)]} { error "sta_corner.tcl: $name: cannot read $::env($name)" }
}
set corner $::env(TX_CORNER)
if {$corner ni {slow fast}} { error "sta_corner.tcl: unknown corner '$corner' (slow or fast)" }

define_corners $corner
read_liberty -corner $corner $::env(TX_LIB)
read_db $::env(TX_ODB)
read_spef $::env(TX_SPEF)

# The SDC with the tree built (port delays from the registers' mean arrival) and this corner's
# crossing window; the SPEF again after the SDC's loads.
set ::clock_tree_built 1
set ::tx_corner $corner
read_sdc $::env(TX_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TX_SPEF)

proc worst_slack {args} {
    set paths [find_timing_paths {*}$args -sort_by_slack -group_path_count 1 -endpoint_path_count 1]
    if {![llength $paths]} { error "sta_corner.tcl: no constrained path for: $args" }
    set worst ""
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    return $worst
}

set d_ports [get_ports {d[*]}]
puts "tx_figure setup_slack [worst_slack -path_delay max]"
puts "tx_figure hold_slack [worst_slack -path_delay min]"
puts "tx_figure crossing_setup_slack [worst_slack -path_delay max -to $d_ports]"
puts "tx_figure crossing_hold_slack [worst_slack -path_delay min -to $d_ports]"
puts "tx_figure load_period [get_property [get_clocks ld] period]"
puts "tx_figure word_period [get_property [get_clocks wclk] period]"
foreach clock {ld wclk} {
    if {![get_property [get_clocks $clock] is_propagated]} { error "sta_corner.tcl: clock $clock is not propagated" }
}

set report $::env(TX_REPORT)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
report_checks -path_delay max -to $d_ports -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -to $d_ports -format full_clock_expanded -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
write_sdc $::env(TX_SDC_OUT)
puts "tx_figure done 1"
