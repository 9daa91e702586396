# One upset of the word-clock divider swapped every word's halves

**Seen.** With 1 deposited into tx_clkgen's div_q (the 2:1 stage's select) or into wclk_q (the
word clock's register) while PRBS7 was sent, the RTL of commit e130a86 sent every later word high
half first: 2 098 of the 9 465 bits after the upset broke PRBS7's recurrence, until the next reset
(the logic bench's fix_divider_upset, Verilator).

**Cause.** div_q and wclk_q each toggled on its own; only the reset put them in step, so an upset of
either kept them out of step.

**Fix.** div_q takes ~wclk_q, the value wclk_q takes at the same ld edge: the two are equal from the
first ld edge after an upset of either, and the halves keep their order. wclk_q still drives only
its feedback inverter (whose output now also feeds div_q) and the word clock's gate; the flow's
post-CTS step notes the one ld path that moved (wclk_q to div_q, a hold path).
