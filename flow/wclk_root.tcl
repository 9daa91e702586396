# The word clock's root in the netlist: the AND gate after tx_clkgen's register wclk_q
# (wclk = wclk_q & seen_q). Synthesis names the gate and its net after other things, so it is found
# from the register: the AND gate in wclk_q's fanout, through buffers if the flow put any there.
# Returns {gate input}: the gate instance and the name of its pin that wclk_q reaches.
# Used by flow/tx_logic.sdc and flow/pre_cts.tcl.
proc tx_wclk_gate {} {
    set reg [get_cells -quiet {u_clkgen.wclk_q*}]
    if {[llength $reg] != 1} { error "tx_logic.sdc: the divider register u_clkgen.wclk_q* not found" }
    set front [get_pins -of_objects $reg -filter "direction == output"]
    set found {}
    for {set depth 0} {$depth < 8 && [llength $front]} {incr depth} {
        set next {}
        foreach out $front {
            foreach net [get_nets -quiet -of_objects $out] {
                foreach load [get_pins -quiet -of_objects $net -filter "direction == input"] {
                    set cell [get_cells -of_objects $load]
                    set ref [get_property $cell ref_name]
                    if {[string match {sky130_fd_sc_hd__and2_*} $ref]} {
                        lappend found [list $cell [get_property $load lib_pin_name]]
                    } elseif {[string match {sky130_fd_sc_hd__*buf_*} $ref]} {
                        lappend next {*}[get_pins -of_objects $cell -filter "direction == output"]
                    }
                }
            }
        }
        set front $next
    }
    if {[llength $found] != 1} {
        error "tx_logic.sdc: expected one AND gate (the word clock's root) after u_clkgen.wclk_q, found [llength $found]"
    }
    return [lindex $found 0]
}
