# After clock tree synthesis (POST_CTS_TCL).
# 1. The word clock's own divider register, tx_clkgen's wclk_q, is clocked
#    from the ld port's net, ahead of ld's tree: its place among ld's leaves only adds the tree's
#    delay (about 0.6 ns at the slow corner) to the word clock's insertion delay, which the
#    word's one-ld-period path into the 2:1 stage pays for. wclk_q loads nothing but its own
#    feedback's inverter (whose output is also div_q's data: div_q takes ~wclk_q) and the word
#    clock's gate, so the one other ld path that moves is wclk_q -> div_q, launched a tree's
#    delay early into div_q: a hold path that the repair below buffers if it needs to.
# 2. Read the design's SDC again with the tree built, so that the port delays count from the
#    registers' mean clock arrival, then repair timing at both corners and legalise.
set block [ord::get_db_block]
set reg [get_cells {u_clkgen.wclk_q*}]
set clk_pin [[$block findInst [get_full_name $reg]] findITerm CLK]
set port_net [[$block findBTerm ld] getNet]
puts "post_cts.tcl: [get_full_name $reg]/CLK moved from net [[$clk_pin getNet] getName] to [$port_net getName]"
$clk_pin disconnect
$clk_pin connect $port_net

set ::clock_tree_built 1
source $::env(TX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
