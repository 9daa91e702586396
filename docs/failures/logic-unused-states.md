# State machines could not leave unused codes

**Seen.** In rtl/: tx_cal's `default: ;` left a state code beyond ST_HOLD
unchanged for ever (restart only from ST_OFF). Later, in the stock flow's synthesis log, yosys
recoded tx_cal's and tx_mode's state registers to one-hot (5, 3 and 4 flops), which adds unused
codes that the RTL never names.

**Cause.** No rule for unused codes in the RTL; and a synthesis re-encoding that assumes only the
reachable states occur.

**Fix.** Every state machine goes to its reset state from any unused code (tx_cal to ST_OFF, then
a restart; tx_mode to S_IDLE; the PRBS registers from all zeros to the seed; tx_slew's count to
0), and the state registers carry (* fsm_encoding = "none" *) so that synthesis keeps the
encoding the rule is written for (yosys then finds no FSM to recode). tests/test_logic.py puts
each machine into each unused code after the bring-up.
