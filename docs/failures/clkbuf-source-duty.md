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
Fix: make the buffer's own error move against the corners. Runs, each `signoff sim CONFIG
clkbuf_load --corner C --schematic` on a scratch copy of the schematic (build/scratch, not kept),
figures (t_high - t_low) / 2 of y in ps, signed, ss / ff:
- A1 / B1 halved (1.5 / 3.5 um; a slow ma into A2): ss 17.8 (unsigned), worse.
- T 0.5 / 1 um, A1 / B1 4 / 9.4 um: ss +1.1, ff -12.7; the source's own error fell to +4.3 / -4.7.
- T 0.42 / 0.84, A1 / B1 6 / 14, B0 0.6 / 1.4: ss -3.9, ff -10.4 (the buffer's own error now
  nearly the same at both corners).
- and A2 / B2 NMOS 8 um, B0 0.42 / 1: ss +3.4, ff -8.4.
- and A1 / B1 8 / 12 um (a lower threshold): ss +26.6, ff -12.5 (unsigned); A1 / B1 9.6 / 20.4
  um: ss -21.1, ff -23.4 (unsigned): both far off.
- and XM1 / XM2 doubled (1.2 / 2.8 um): ss +2.6, ff -1.8; or XO1 / XO2 doubled instead
  (4 / 10 um): ss +0.7, ff -4.8.
The cross-coupled pairs bring in the yb path, whose slow tb (B0 at its smallest into B1) moves
with the corners the other way. The extracted layout of the XM-doubled sizes (commit ec77e4c,
`signoff sim signoff/tx_clkbuf.toml clkbuf_load --corner C`) gave +4.03 at ss and -4.01 at ff:
its wiring (ma and mb about 15 fF, ta 4 fF) slowed the block by a fifth and raised the source's
error at ss to +6.6 ps. On the extracted layout (same command): XO1 / XO2 doubled too gave
+2.15 / -3.75 / -1.03 at ss / tt / ff (tt now the worst); XM1 / XM2 at 1.8 / 4.2 um -0.58 at tt
and +4.29 at ff; at 1.5 / 3.5 um +0.27 / -3.05 / +1.44; with A1 / B1 at 6.08 / 13.92 um (the
offset up by about 0.8 ps) +1.28 / -2.26 / +2.28, the sizes kept (the sign-off run at f54f4cf).
