# A comparator that answered at random walked the driver's codes to the rails

**Seen.** With cmp_out answering at random after the bring-up (the logic bench's
fix_random_comparator, six seeds of 30 000 word clocks), the RTL of commit e130a86 ended at driver
codes (0, 0) in five runs and (6, 11) in one, from the bring-up's (20, 17), with cal_done 1 and no
cal_stuck.

**Cause.** The watchdog's only guard was the search's time-out and its span of WATCH_SPAN steps
around the held code. A random comparator fails nearly every check (the h-1 probe holds only on
four weak answers in a row), but its restart searches settle within a few decisions, never time
out, and each moves the held code by a few steps: check after check the held codes drift, with
nothing to say the comparator is wrong.

**Fix.** tx_cal keeps anchor codes, the held codes at the end of the bring-up and of each check
that passed, and counts failed checks in a row; STUCK_CHECKS = 4 failed checks in a row (or a
search that times out) put the anchor codes back as the held codes, raise cal_stuck and stop the
watchdog until CTRL clear. The six seeds now end at (20, 17) with cal_stuck about 2 000 word clocks
after the comparator goes random. The specification's drift fails at most 2 checks in a row on the
nominal model (the logic bench's supply, temperature and faster drift cases report each run's
longest run of failed checks).
