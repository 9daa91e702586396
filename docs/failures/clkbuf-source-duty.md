# tx_clkbuf: the phase source's own duty error, and the buffer adding to it

Seen: the first runs of the clkbuf_load bench (`signoff sim signoff/tx_clkbuf.toml clkbuf_load
--corner C --schematic`): duty_err_ps 4.64 at tt with the schematic of 521bfc5 (A2 / B2 NMOS
11.5 um); with A2 / B2 NMOS at 10 um (the schematic of 61290ce) 1.12 at tt, 13.62 at ss and 6.34
at ff, against at most 3.
Cause: the kit sky130_fd_sc_hd__clkinv_4 that makes the phase, fed with 40 ps edges, already
gives a its own duty error, and it changes sign over the corners: (t_high - t_low) / 2 of a was
-2.9 ps at tt, +6.8 ps at ss (100 C) and -6.8 ps at ff (0 C), with the buffer's 23 fF at a. The
buffer's own rise-minus-fall delay moved the same way (its y rise comes through A2's PMOS, the
stage with the largest delay), so it added to the source: +1.8 ps at tt, +6.8 at ss, +0.5 at ff.
No fixed skew of the outputs' sizes can take out an error that changes sign with the corner.
Fix (partial, see docs/attempts/clkbuf_duty.md): a smaller transmission gate T into a larger A1,
so that the slow edge at ta meets A1's threshold, which moves with the corner the other way, and
a smaller load at a (a smaller T and B0), which shrinks the source's own error.
