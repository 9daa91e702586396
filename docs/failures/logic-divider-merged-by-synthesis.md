# Synthesis merged the divider's two registers

**Seen.** With div_q taking ~wclk_q (the re-alignment of the divider), the stock flow stopped at
its floorplan: "the divider register u_clkgen.wclk_q* not found" (the SDC's word clock root is
found from that register). The synthesised netlist held one flop, u_clkgen.div_q, for both.

**Cause.** div_q and wclk_q had the same data input (~wclk_q), the same clock and the same reset:
two flops that hold the same value at every edge, which yosys merges into one. That would also
have hung div_q's loads (the 2:1 stage's select) on the word clock's root.

**Fix.** arst sets div_q and clears wclk_q (different cells, never merged). After the release
div_q equals wclk_q from the first ld edge; the set value only picks which half of the all-zero
reset word the 2:1 stage takes at that edge. The flow's synthesis then keeps both
(u_clkgen.div_q a dfstp, u_clkgen.wclk_q a dfrtp).
