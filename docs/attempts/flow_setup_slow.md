# flow_setup_slow: the word clock's setup slack at the slow corner (open)

Row: flow_setup_slow, the routed tx_logic's worst setup slack at the slow Liberty corner
(sky130_fd_sc_hd__ss_100C_1v60, 5 % derate), at least 0 ns.

Figures (bench `flow`, `signoff sim signoff/tx.toml flow`, the routed layout with the flow's
extracted parasitics):
- d570196: -0.150 ns, u_cal.cal_pd to u_cal.rpu[4] (docs/failures/logic-check-end-setup-path.md).
- b9e78bd (the check-end choice taken from registers): not measured, the run stopped in detailed
  routing.
- e868629 (the replica asleep between checks: rep_en and the wake-up state ST_WAKE in tx_cal):
  -0.1806 ns, u_cal.cal_pd to u_cal.rpd[5]; every other row of the bench met (0 route
  violations; fast setup 1.8364 ns; hold 0.3059 / 0.0865 ns).

What was tried: nothing on the path itself in this round. The sleep's logic was checked not to
be the cause: synthesised alike and timed without placement (scratch: yosys read_slang, synth
-flatten, dfflibmap and abc on the ss Liberty, OpenSTA, ideal 10.667 ns clocks on every
register), the RTL before the sleep (fa34657) gave -1.99 ns and e868629 -1.02 ns on the word
clock: the path is the search's own (the step rule on the side under test, the settle, the probe
choice and the finish in front of rpu and rpd, about 11 ns of logic in a 10.667 ns word clock).

Why it is still open: a flow run takes 27 to 50 minutes here, and no repair could be run through
the flow, the logic bench and the drift runs again in this round. A candidate not yet tried: the
search's bounds lo and hi (WATCH_SPAN either side of the held code of the side under test, a
6-bit subtraction and a comparison in front of the step rule) taken from registers loaded one
word clock earlier: side_q, boot_q and the held codes change only at the edge that starts a
decision's five word clocks, so registered bounds are the same at every decision's edge, and the
subtraction leaves the path.
