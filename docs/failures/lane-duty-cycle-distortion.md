# Lane: one bit error at tt, the eye shut in width

Seen: the first whole transistor lane at tt (`signoff sim signoff/tx.toml lane --corner tt`,
schematic, long channel, post 6 of 32) compared 288 bits with 1 error (a zero after four ones,
at +13 mV), eye height 112 mV at the best phase and eye width 0 UI; the far-end differential
signal sat 27 mV above zero on average.
Cause: duty-cycle distortion. At the near end the differential output's rising edges crossed
zero 0.108 UI after the UI grid and its falling edges 0.245 UI after it: every one was 46 ps
longer than every zero. A probe of the clock buffers, the 4:1 mux, the predrivers and both
halves into the termination (no channel) put the whole difference in tx_predrv: the 4:1 mux's
output rose and fell at the same phase, while the predriver passed a rising input 25 ps (y) and
46 ps (yb) faster than a falling one. Its input inverter (1 / 2 um) drives the next inverter and,
through the always-on transmission gate, the third stage of the yb path (about 20 um of gate):
its rising edge, on the 2 um PMOS, was the slow one.
Fix: the input inverter is 2 / 5 um. The predriver probe (kit inv_2 source, 32 AOI22 input loads
and the column wire on each output) gives a differential rise/fall mismatch of 3 ps at tt, 8 ps
at ss and 4 ps at ff, down from 32, 25 and 30 ps. The long preset also went from 6 to 8 legs
(4.1 to 6.0 dB): a linear fit of the far-end samples against the bits sent showed a long
post-cursor tail (88, 40, 24, 16 mV ... at 1, 2, 3, 4 UI after a 285 mV cursor) that 6 legs
left under-equalised.
