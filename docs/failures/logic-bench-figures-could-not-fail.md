# The logic bench's figures could not fail on their own

**Seen.** powerup_states was the constant number of states tried, set with powerup_wrong before
the checks; mode_cases counted the mode cases started; oob_errors counted a sequence only after
txlane/oob.py's check_sequence, so a case that failed earlier left it 0. fix_illegal_states
deposited only tx_cal's st_q 5..7: tx_cal's unused search mode (a member of its enum) and every
counter were never tried, and fix_dead_comparator tried only stuck levels.

**Cause.** The figures were taken as counts of what was run, not of what passed, and the deposit
list came from the enum types alone.

**Fix.** Every figure counts what passed its checks and is set after them: powerup_states the
states equal to a right run from X (0 when that run is wrong), powerup_wrong the rest, mode_cases
the mode cases that passed, oob_errors the sequences requested less those that passed, the
reset figure all output bits when the harness's output list is not tx_logic's. fix_illegal_states
deposits every unused value of every register that has one (enums read from the RTL, counters and
settings from a list checked against every register the RTL assigns); the search mode's unused
code is no longer an enum member. fix_random_comparator runs six seeded random comparators beside
the stuck ones.
