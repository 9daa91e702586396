# A dead comparator walked the driver to a rail

**Seen.** In rtl/: with cmp_out stuck after the bring-up, the watchdog's
restart searches ran to the time-out and applied the code they reached; the driver went from
(9, 7) to (0, 31) with cal_done still 1 and no flag.

**Cause.** A search that timed out held the code reached, in the watchdog as in the bring-up, and
a watchdog search had the whole code range.

**Fix.** tx_cal: after the bring-up a search is bounded to WATCH_SPAN = 4 steps either side of
its held code, and one that does not settle within PHASE_TIMEOUT keeps the held codes and raises
cal_stuck (sticky until CTRL clear or reset). The bring-up keeps its time-out rule (cal_timeout,
the code reached). tests/test_logic.py runs cmp_out stuck at 0 and at 1 after the bring-up: the
driver stays at its codes, cal_stuck rises.
