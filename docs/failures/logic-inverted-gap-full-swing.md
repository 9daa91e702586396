# With polarity inverted each gap started with one UI at full swing

**Seen.** With LINK.invert = 1 a COMWAKE's bursts were inverted but its gaps were zero words: each
burst ends with ALIGN's last bit inverted (1), so the gap's first UI had the post tap carrying that
bit's complement (0) beside the main tap's 0, all 32 legs low, a UI at full swing at the start of
every gap.

**Cause.** Polarity applied to data and burst bits only; the idle words stayed all zero.

**Fix.** The idle words (S_IDLE and S_GAP) are inverted with the rest, all ones with invert = 1, so
that the gap's constant equals the burst's last bit and the post tap cancels the main tap from the
gap's first UI. The logic bench's fix_gap_polarity checks every idle UI against the bit before it
and the inverted sequence against the checker; mode_polarity checks inverted idle after data.
