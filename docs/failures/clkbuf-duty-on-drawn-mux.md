# tx_clkbuf's duty error over its limit once its load was the drawn 4:1 mux

**Seen.** tx_clkbuf's sizes were fitted on its bench (benches/clkbuf_load) with the 4:1 muxes as
schematics that still had their yb copy (about 25 fF a phase pin); there y's duty error was 2.26 /
1.28 / 2.28 ps at tt / ss / ff (at most 3). With the muxes drawn and extracted (17.5 fF a pin, the
yb copy gone), which the bench takes as soon as the mux has its extraction configuration, the
first whole sign-off of the block (`signoff run signoff/tx_clkbuf.toml`) on the merged blocks gave
0.91 / 2.33 / 3.49 ps: the row missed at ff.

**Cause.** The buffer's sizes cancel the duty error that its kit clkinv_4 source brings (of
opposite signs at ss and ff), and the cancellation depends on the output load: the lighter load
moved y's signed duty error by about +1 ps at ff.

**Fix.** The output NMOS of both paths (A2, B2) from 8 to 8.24 um, layout redrawn: y's signed duty
error moves by -5.4 / -6.3 / -4.7 ps a um at tt / ss / ff (a trial at 9 um, extracted), and 8.24 um
centres it: -2.28 / +0.71 / +2.29 ps (`signoff sim signoff/tx_clkbuf.toml clkbuf_load`, extracted,
muxes extracted). A buffer fitted to its load and source like this has to be refitted whenever
either changes; its bench now loads it with the drawn muxes.
