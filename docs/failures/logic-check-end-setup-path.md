# The watchdog's check-end choice lengthened tx_cal's slowest path

**Seen.** The stock flow at the slow corner (sky130_fd_sc_hd__ss_100C_1v60): setup slack
-0.150 ns on a word-clock path from u_cal.cal_pd to u_cal.rpu[4] (10.5 ns of logic in a 10.667 ns
word clock), where the RTL before the random-comparator repair had met it.

**Cause.** The repair decided the end of a check (anchor, failed-check count, the anchor codes put
back) from the next-state logic, st_d == ST_HOLD, at the end of tx_cal's combinational block: the
mux in front of rpu then waited for the search's whole decision, the probe choice and the finish.

**Fix.** The choice is taken in ST_HOLD's first word clock, from registers alone (hold_q: st_q was
ST_HOLD at the edge before), one word clock after the check's last edge; nothing else happens in
that word clock (the watchdog's timer starts from 0 there). The logic bench's cases give the same
results (cal_stuck at about the same word clocks in the random-comparator runs, one later).
