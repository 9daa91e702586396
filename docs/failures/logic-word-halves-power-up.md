# Word halves swapped after one power-up in four

**Seen.** In rtl/: tx_clkgen's seen_q had no reset, and div_q (the 2:1
stage's half select) and wclk_q (the word clock's register) toggled independently. Started with
seen_q = 1 and div_q != wclk_q, the pair never came back into step: the 2:1 stage took the high
half where it meant the low half, and every word went out high half first, through every later
reset.

**Cause.** The divider was cleared only while seen_q was 0, i.e. before the first reset that the
flop happened to see; a power-up state with seen_q = 1 skipped the clear, and nothing tied the two
toggling registers together.

**Fix.** tx_clkgen: the reset (arst, from a synchroniser set asynchronously by rst) clears div_q
and wclk_q asynchronously at every reset, so they are equal after any reset and the divider starts
in the same phase. Checked with random power-up states (tests/test_logic.py, Verilator with
random initial values, six seeds at three reset phases): every run equals the run from X.
