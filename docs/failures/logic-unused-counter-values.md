# Counter values that the design never reaches were kept

**Seen.** With each unused value deposited after the bring-up (the logic bench's
fix_illegal_states), the RTL of commit e130a86 kept tx_mode's cnt_q at 30 and 31 in S_IDLE and
DATA_SEL at 3: 3 of its 122 deposits not left.

**Cause.** tx_mode's rule for unused codes bounded cnt_q only inside a burst or a gap, and
tx_regs had no rule for DATA_SEL's value 3, which a write cannot set.

**Fix.** tx_mode leaves any cnt_q above 29 (and the new lead-gap flag outside the first gap) for
S_IDLE; DATA_SEL 3 returns to 0; tx_slew's count is now as wide as CODE_STEP_WCLK needs (2 bits,
every value used).
