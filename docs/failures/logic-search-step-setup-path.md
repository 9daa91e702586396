# The search's step rule was longer than the word clock at the slow corner

**Seen.** The stock flow at the slow corner (sky130_fd_sc_hd__ss_100C_1v60, 5 % derate), commit
e868629 (`signoff sim signoff/tx.toml flow`, routed with extracted parasitics): setup slack
-0.1806 ns on the word-clock path u_cal.cal_pd to u_cal.rpd[5], about 11 ns of logic in the
10.667 ns word clock. The same path was -0.150 ns at d570196.

**Cause.** At a search's decision, tx_cal's step rule computed, behind cal_pd's choice of the side
under test, the bounds lo and hi (a 6-bit subtraction and addition from that side's held code),
their comparisons with the search's code, cur - 1 and cur + 1, the rail tests, and after the
finish code its comparison with the held pull-up; only then came the settle, the probe choice and
the finish in front of rpu and rpd. None of this arithmetic depends on the comparator's answer,
and its inputs are still during the four word clocks before each decision.

**Fix.** Commit 5e97bb8: the eight terms are registers loaded at every word-clock edge from the
present registers (tx_cal, pin_up_q to ne_m1_q), which hold at every decision what the
combinational terms gave there (docs/attempts/flow_setup_slow.md gives the argument and the
checks). The flow run at 5e97bb8: setup slack 0.0901 ns at the slow corner (met), the worst path
now outside tx_cal; the logic bench 36 cases, 0 failures.
