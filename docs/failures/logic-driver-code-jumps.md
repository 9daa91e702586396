# Driver codes jumped by several steps in one edge

**Seen.** In rtl/: a 5-code change went out on the driver's pins in one
word-clock edge (pu 9 -> 14), a step of several legs at once on the line.

**Cause.** The driver's codes were the held codes, which take a search's result at once.

**Fix.** tx_slew moves each driver code one step every CODE_STEP_WCLK = 4 word clocks toward its
held code (at most 124 word clocks for the worst move of 31 steps); cal_done waits for the driver
to arrive.
