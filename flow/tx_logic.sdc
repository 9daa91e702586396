# tx_logic: timing constraints (OpenSTA, ns and pF), read by the stock flow at every step and by
# flow/sta_corner.tcl on the routed design, one Liberty corner at a time.
#
# Optional Tcl variable ::tx_corner (slow or fast): the crossing window of d below is then the
# one of that corner; unset (the flow, which repairs both corners in one session), the envelope
# of the two windows is used.
current_design tx_logic

# ---------------------------------------------------------------- clocks
# ld: the 187.5 MHz load clock from tx_div4 (5.333 ns).
set ld_period 5.333
create_clock -name ld -period $ld_period [get_ports ld]

# wclk: the 93.75 MHz word clock, ld divided by two in tx_clkgen (register div_q), rising with
# every other rising ld edge. The generated clock sits on the output of the AND gate after the
# divider (wclk = wclk_q & seen_q in tx_clkgen; wclk_q toggles with div_q), not on the
# register's own output.
# Synthesis names that gate's net after one of its loads, so the gate is found from the
# register wclk_q: the AND gate in its fanout (through buffers, if the flow put any there).
if {![info exists ::env(TX_FLOW_DIR)]} { error "tx_logic.sdc: TX_FLOW_DIR (the folder flow/) is not set" }
source [file join $::env(TX_FLOW_DIR) wclk_root.tcl]
lassign [tx_wclk_gate] wclk_gate wclk_pin
set wclk_out [get_pins -of_objects $wclk_gate -filter "direction == output"]
set wclk_other [lsearch -inline -not -exact {A B} $wclk_pin]
# Exception (clock on an inner pin): the divided clock at its gate, as above.
create_generated_clock -name wclk -source [get_ports ld] -divide_by 2 $wclk_out
# Exception (disabled arc): the gate's other input is seen_q, which is set once, at the first
# reset, and then held at 1; it makes no edge of wclk. Without this the timer takes wclk's late
# latency through seen_q's register, which has more loads than wclk_q.
set_disable_timing -from $wclk_other -to X $wclk_gate

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- on-chip variation
# 5 % derate, early and late, on cell and net delays.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# ---------------------------------------------------------------- drivers and loads
# Inputs are driven by kit buffers (as the lane's benches drive them); ld comes from tx_div4.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Outputs: the inputs of the blocks they drive and their wires, 10 fF each.
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- the word's crossing into the lane
# d[15:0] is launched on the falling ld edge and loaded by tx_mux16to4 after the next rising ld
# edge at its pins (the same ld net as tx_logic's ld port, so the capture edge is ld at the port,
# with no latency of this block's tree). From tx_mux16to4's capture bench (schematic), d must
# hold still from t_setup to t_hold after ld rises:
#   ss 1.01 to 1.18 ns, tt 1.12 to 1.23 ns, ff 1.18 to 1.26 ns.
# set_output_delay -max is the window's start (negative: d may settle after the edge), -min the
# negated end (d must not move before it).
set d_window [dict create slow {1.01 1.18} fast {1.18 1.26} envelope {1.01 1.26}]
if {[info exists ::tx_corner]} {
    if {![dict exists $d_window $::tx_corner]} { error "tx_logic.sdc: unknown corner '$::tx_corner' (slow or fast)" }
    lassign [dict get $d_window $::tx_corner] d_from d_to
} else {
    lassign [dict get $d_window envelope] d_from d_to
}
set d_ports [get_ports {d[*]}]
set_output_delay -clock ld -max [expr {-$d_from}] $d_ports
set_output_delay -clock ld -min [expr {-$d_to}] $d_ports

# ---------------------------------------------------------------- other ports
# Port budgets count from the registers' mean clock arrival once the tree is built
# (/opt/signoff/sdc.tcl: at_mean_arrival gives -clock, and -reference_pin after the tree).
source /opt/signoff/sdc.tcl
set at_ld   [at_mean_arrival ld]
set at_wclk [at_mean_arrival wclk]

# rst: synchronous reset from a register on ld outside the block; it reaches the ld registers
# (divider, reset re-timing, the 2:1 stage, whose d register takes it at the falling ld edge)
# within a quarter of an ld period.
set_input_delay {*}$at_ld -max 1.333 [get_ports rst]
set_input_delay {*}$at_ld -min 0.0 [get_ports rst]

# The register port and the user word are sampled at the rising word-clock edge; their source
# is in the word-clock domain and settles within 30 % of a word clock.
set wclk_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] user_word[*]}]
set_input_delay {*}$at_wclk -max 3.2 $wclk_inputs
set_input_delay {*}$at_wclk -min 0.0 $wclk_inputs

# cmp_out: the replica comparator's decision, strobed by cmp_clk (a word-clock register output
# of this block) and read through a two-flop synchronizer; it is given the same budget as the
# word-clock inputs.
set_input_delay {*}$at_wclk -max 3.2 [get_ports cmp_out]
set_input_delay {*}$at_wclk -min 0.0 [get_ports cmp_out]

# Static or slow outputs toward the analog blocks and the status pins, all registered on the
# word clock: codes, de-emphasis thermometer, enables, the comparator strobe and the flags.
# Their loads take them within a word clock; they are given 30 % of it outside the block.
set wclk_outputs [get_ports {post[*] pu[*] pd[*] rpu[*] rpd[*] en cal_pd cmp_clk cal_done
                             cal_timeout cal_unreachable cal_probe cal_search reg_refused}]
set_output_delay {*}$at_wclk -max 3.2 $wclk_outputs
set_output_delay {*}$at_wclk -min 0.0 $wclk_outputs
