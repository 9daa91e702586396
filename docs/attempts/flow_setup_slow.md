# flow_setup_slow: the word clock's setup slack at the slow corner (met at 5e97bb8)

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
- 5e97bb8 (attempt 1 below: the step rule's terms from registers): +0.0901 ns, met; the worst
  path is no longer tx_cal's (below).

Before attempt 1: nothing was tried on the path itself. The sleep's logic was checked not to
be the cause: synthesised alike and timed without placement (scratch: yosys read_slang, synth
-flatten, dfflibmap and abc on the ss Liberty, OpenSTA, ideal 10.667 ns clocks on every
register), the RTL before the sleep (fa34657) gave -1.99 ns and e868629 -1.02 ns on the word
clock: the path is the search's own (the step rule on the side under test, the settle, the probe
choice and the finish in front of rpu and rpd, about 11 ns of logic in a 10.667 ns word clock).

## Attempt 1 (5e97bb8): the step rule's terms from registers loaded one word clock ahead

What. tx_cal's step rule took, on the path from cal_pd (side_q) to rpu and rpd, the search's
bounds lo and hi (a 6-bit subtraction or addition from the held code of the side under test),
their comparisons with the search's code cur, the codes cur - 1 and cur + 1, the rail tests
(cur == 0, cur == 63) and, after the finish code, its comparison with the held pull-up (did the
pull-up move, so that the pull-down is searched again). All of them depend only on side_q,
boot_q, cur (rpu_q, rpd_q) and the held codes, which change only at an edge that starts a
decision's five word clocks or leaves ST_STEP; a search's decision (dcnt_q = DEC_LAST) always
follows four word clocks in ST_STEP in which none of them changes. Eight registers (pin_up_q,
pin_dn_q, rail_up_q, rail_dn_q, cur_p1_q, cur_m1_q, ne_cur_q, ne_m1_q), loaded at every
word-clock edge from the present registers, therefore hold at every decision exactly what the
combinational terms give there, and the step rule reads them instead: the arithmetic leaves the
path, and every register of the design keeps its value at every word clock (the candidate of the
round before took only lo and hi from registers; this takes the rest of the arithmetic too).
The logic bench lists the eight registers among those whose every value is used
(benches/logic/modes.py). Cost in the scratch synthesis below: tx_cal 859 -> 884 cells, 78 -> 95
flip-flops (one bit of cur + 1 and cur - 1 is shared).

Logic bench (`.venv/bin/python benches/logic/logic.py --workdir $PWD/build/logic-full`, RTL
simulation at 5e97bb8): 36 cases, 0 failures, 136 s of CPU.

Scratch estimate (not a sign-off figure): tx_cal alone, yosys read_slang, synth -flatten,
dfflibmap and abc -D 10667 on the ss_100C_1v60 Liberty, OpenSTA with an ideal 10.667 ns clock,
input and output delays 0, 10 fF on the outputs, derate 1.05 late / 0.95 early, no placement or
wires; the same scripts on both RTLs: worst setup slack -2.199 ns for the RTL of cab4fc0 (the
same tx_cal as e868629; side_q to rpd_q[5], 12.7 ns of arrival) and +0.159 ns for 5e97bb8
(side_q to rpu_q[5], 10.3 ns: the path left runs through s, the side's choice of the synchronised
answer, then the settle, the probe choice and the finish).

Lockstep check (scratch, Icarus, not a bench of the project): the tx_cal of cab4fc0 and that of
5e97bb8 side by side on the same random inputs (a comparator that follows a per-side threshold
that walks and jumps, answers at random, sticks at 0 or errs one decision in eight; enable,
cal_start, CTRL clear, watch_en and reset pulses at random), every output and every register the
two share compared at every word clock: 0 differences in 1 000 000 word clocks at the default
parameters (13 559 search decisions, 721 settles, 3 039 pins at a watchdog bound, 43 pull-up
searches settling at the held code, 152 time-outs) and 1 000 000 with WATCH_PERIOD 64,
WAKE_WAIT 8, REPLICA_WAIT 16, PHASE_TIMEOUT 64 (6 696, 513, 123, 27, 334).

Flow run (`signoff sim signoff/tx.toml flow --out build/signoff/flow` at 5e97bb8, the routed
layout with the flow's extracted parasitics, NUM_CORES 2, 19.5 minutes for the flow):
route_violations = 0; setup slack 0.0901 ns slow and 1.817 ns fast; hold slack 0.3187 / 0.0647
ns; d into tx_mux16to4 setup 1.5824 / 3.0932 ns, hold 3.2161 / 2.0151 ns; load_period_ns
5.333, word_period_ns 10.666, derate_pct 5; 2,874 cells, 23,535 um2. Every row of the bench is
met. The slow corner's worst path (the bench's path report) is now a recovery check on ld's
falling edge: the reset synchroniser's u_clkgen.rs_q[2] to the set input of u_ser2.post[6],
0.0901 ns; the word clock's worst setup path is u_regs.wdata_s[6] to u_regs.long_q[2], 0.8539
ns, so the search's path from cal_pd has at least 0.85 ns of slack there.

Status: flow_setup_slow met by the run above (0.0901 ns at least 0). The margin that is left
belongs to the reset's recovery path into tx_ser2's post register on ld's falling edge, not to
tx_cal.
