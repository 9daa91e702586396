# A short reset was missed

**Seen.** In rtl/: rst was a raw pin sampled only at the ld edges where
div_q = 1, so a reset one ld period long was lost in one divider phase.

**Cause.** The reset was treated as synchronous to ld and re-timed at every other ld edge.

**Fix.** tx_clkgen: rst sets a three-flop synchroniser asynchronously (any pulse the flops catch),
which releases arst at the third rising ld edge; arst resets every ld register asynchronously
and clears the divider, and a two-flop synchroniser on wclk gives the word-clock domain its
reset, released at the second rising wclk edge. RST_MIN_NS = 1.0 ns in the logic's design notes
(the kit's set pulse minimum is 0.344 ns at ss); tests/test_logic.py resets with a 1 ns pulse.
