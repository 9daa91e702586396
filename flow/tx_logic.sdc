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

# wclk: the 93.75 MHz word clock, ld divided by two in tx_clkgen (registers div_q and wclk_q,
# both cleared by every reset and toggling on every rising ld edge), rising with every other
# rising ld edge. The generated clock sits on the output of the AND gate after the divider
# (wclk = wclk_q & seen_q in tx_clkgen), not on the register's own output.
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

# wclk_host: the word clock at tx_logic's output pin wclk, forwarded to the host, which launches
# the register port and user_word from it and captures the read-back and the status there (a
# forwarded clock: a generated clock on its output port; the host's data count from that pin).
create_generated_clock -name wclk_host -source $wclk_out -divide_by 1 [get_ports wclk]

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

# rst: a raw pin with no timing relation to ld. It sets the three flops of tx_clkgen's reset
# synchroniser (rs_q) asynchronously; their release is synchronised to ld there, and the reset
# they give (arst, then wrst in the word-clock domain) is timed as an ordinary register output.
# Exception (asynchronous input): the pin's path to the synchroniser keeps a bound of 2 ns, its
# own clock latency not counted, and has no hold check (the release is re-timed by the flops).
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# The register port and the user word are sampled at the rising word-clock edge; the host
# launches them from the wclk pin (wclk_host) and they settle within 30 % of a word clock.
set wclk_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] user_word[*]}]
set_input_delay -clock wclk_host -max 3.2 $wclk_inputs
set_input_delay -clock wclk_host -min 0.0 $wclk_inputs

# cmp_out: the replica comparator's decision, strobed by cmp_clk (a word-clock register output
# of this block) and read through a two-flop synchronizer; it is given the same budget as the
# word-clock inputs.
set_input_delay {*}$at_wclk -max 3.2 [get_ports cmp_out]
set_input_delay {*}$at_wclk -min 0.0 [get_ports cmp_out]

# Static or slow outputs toward the analog blocks, registered on the word clock: the codes, the
# enables and the comparator strobe. Their loads take them within a word clock; they are given
# 30 % of it outside the block.
set wclk_outputs [get_ports {pu[*] pd[*] rpu[*] rpd[*] en rep_en cal_pd cmp_clk}]
set_output_delay {*}$at_wclk -max 3.2 $wclk_outputs
set_output_delay {*}$at_wclk -min 0.0 $wclk_outputs

# The read-back and the status flags, registered on the word clock, captured by the host at the
# next rising edge of the wclk pin: 30 % of a word clock for its wires and set-up, and no hold
# time beyond the pin's edge.
set host_outputs [get_ports {reg_rdata[*] cal_done cal_timeout cal_unreachable cal_stuck
                             cal_probe cal_search reg_refused oob_busy}]
set_output_delay -clock wclk_host -max 3.2 $host_outputs
set_output_delay -clock wclk_host -min 0.0 $host_outputs

# post[31:0], the de-emphasis thermometer, is launched on the falling ld edge with d (tx_ser2) and
# goes to the driver's legs directly: it must settle within the half ld period before the next
# rising ld edge at the port, so that its ld-period delay (IDLE_POST_DELAY_LD) places it against
# d's bits. post[31:16] are ties.
set post_ports [get_ports {post[*]}]
set_output_delay -clock ld -max 0.0 $post_ports
set_output_delay -clock ld -min 0.0 $post_ports
