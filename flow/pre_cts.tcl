# Before clock tree synthesis (PRE_CTS_TCL): the word clock's root path, register wclk_q and the
# AND gate after it (flow/wclk_root.tcl), lies in a clock network, so timing repair leaves it at
# the sizes synthesis gave it (dfxtp_1, and2_1). Its delay adds to the word clock's insertion
# delay against ld, which the word's one-ld-period path into the 2:1 stage pays for. Give both the
# kit's strongest variant of the cell; the legalisation after the tree places them.
source [file join $::env(TX_FLOW_DIR) wclk_root.tcl]
lassign [tx_wclk_gate] gate pin
set reg [get_cells {u_clkgen.wclk_q*}]
foreach {cell master} [list $reg sky130_fd_sc_hd__dfxtp_4 $gate sky130_fd_sc_hd__and2_4] {
    set name [get_full_name $cell]
    puts "pre_cts.tcl: $name [get_property $cell ref_name] -> $master"
    replace_cell $name $master
}
