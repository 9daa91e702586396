# The word clock's insertion delay broke the word's path into the 2:1 stage

**Seen.** In the first runs of the stock flow on tx_logic (sky130hd), setup failed at the slow
corner (sky130_fd_sc_hd__ss_100C_1v60, 5 % derate) on the paths from the PRBS registers (word
clock) to tx_ser2's h_q (ld), which have one ld period (5.333 ns): -0.735 ns after the clock tree
(one corner loaded, placement parasitics), and the flow's repair stopped near -0.7 ns.

**Cause.** wclk is ld divided by two, so its edge at a word-clock register is ld's tree, the
divider's clock-to-output, the gate and wclk's own tree: 3.4 ns against 0.66 ns for ld at h_q.
The divider register div_q also drove the 2:1 stage's select and the reset re-timing (its
clock-to-output was 1.31 ns), and the timer took wclk's late edge through the gate's other input
(seen_q, 0.86 ns clock-to-output, more loads), so wclk's edge was late by three avoidable amounts.

**Fix.**
- tx_clkgen: the word clock comes from wclk_q, a register of its own that toggles with div_q and
  drives only the AND gate (wclk = wclk_q & seen_q): the generated clock sits on that gate (a
  generated clock on a register's own output stops the tree builder). The logic bench and its
  pytest tests pass unchanged.
- SDC: the gate's seen_q input is a disabled arc (seen_q is set once at the first reset and then
  held; it makes no edge of wclk).
- Flow: before the tree, wclk_q and the gate get the kit's strongest variants (dfxtp_4, and2_4),
  which repair leaves alone in a clock network; after the tree, wclk_q is clocked from the ld
  port's net ahead of ld's tree.
After each step the slow corner's worst setup slack after the tree was -0.26, -0.08 and +0.12 ns
(one corner loaded, placement parasitics); the routed figures are in the logic's design notes.
