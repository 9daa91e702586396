# Layout: cuts off the 5 nm grid

Seen: KLayout: about 1 300 each of 'x.1b : OFFGRID vertex' on licon, mcon, li and met1, and
ct.1_b (mcon not 0.17 um), on the p-taps under the AOI22's NMOS.
Cause: a row of cuts was centred on its bar, and the bar's centre fell on half a grid step
(5.5525 um), so every licon and mcon of the row was off grid and some rounded to 0.169 or
0.171 um.
Fix: the first cut of every row is snapped to the 5 nm grid before the row is stepped (pitches
0.34 and 0.36 um are on the grid), and every drawn edge is snapped (snap() in the script).
