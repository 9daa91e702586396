# predrv_load: no 1.5 GHz bin in a window of the whole PRBS7 period

Seen: the first runs of benches/predrv_load at its default window (`signoff sim
signoff/tx_predrv.toml predrv_load --corner tt --schematic`, and ss) simulated to the end and
then failed: "1.5e+09 Hz is 63.5 cycles over the window of 127 UI: not a whole number, so not a
bin of its DFT".
Cause: the bench asked txlane.common_mode for the lane's three frequencies (3, 1.5 and 6 GHz);
the lane's windows are 96 UI, even, but this bench's is the whole PRBS7 period, 127 UI, odd, and
1.5 GHz is a bin only of an even window. The design runs before it used 40-bit windows, where
it is a bin.
Fix: the bench asks for the 1.5 GHz figure (cm_1g5_mv, no row) only when the window is even
(tone_freqs); 3 GHz, the row's, is a bin of every whole-UI window.
