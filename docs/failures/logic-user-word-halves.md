# The two halves of a user word came from different words

**Seen.** In the logic bench's user_word case, the halves on d after a change of user_word read
a_lo, a_hi, a_lo, b_hi, b_lo, ...: one 32-bit word went out as the low half of the old word and the
high half of the new one.

**Cause.** The 2:1 stage takes the low half and the high half at two different ld edges; the
user word went straight from the input to the 2:1 stage, so an input that changed between those
two edges (here at the falling word-clock edge, where the harness writes inputs) split a word.

**Fix.** tx_word takes user_word into a 32-bit register at each rising word-clock edge, so both
halves come from one word whenever the input changes within the word clock.
