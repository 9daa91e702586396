# The post override of electrical idle lands after the first constant bit's UI at tt and ss

**Seen.** The lane's pipeline latency (benches/idle/latency.py, run at 517c604):
a half launched on d reaches the legs' m input 5.47 / 5.50 / 5.45 ns (tt / ss / ff) after the
falling ld edge that launched it, 1.03 ld periods. With the post override launched one ld
period after that half (IDLE_POST_DELAY_LD = 1), it reaches a post leg's gate 1.21 / 1.66 /
0.97 UI after the first constant bit reaches a main leg's gate: in that bit's UI at ff only, in
the second constant bit's at tt and ss. The definition of electrical idle asks for the same UI.
Those figures were stored and reused; the idle bench now measures them in each of its runs
(its latency deck): at tt at d44ceab (the 3 Gb/s path drawn, codes 20 / 18) the post change
reaches the post leg's gate 1.05 UI after the first constant bit (worst of rising and falling
edges), still in the second constant bit's UI.

**Cause.** tx_logic launches post on ld edges, so the override can move only by whole ld periods
(16 UI). The post path from its launch edge to a post leg's gate (0.66 / 0.88 / 0.53 ns: a flop
and the leg's post inverter and AOI22) is longer than what the data's path to a main leg's gate
takes beyond one ld period (0.26 / 0.32 / 0.21 ns), and the difference is the residue. A delay
of 0 would move the legs 14 to 15 UI early, while the burst's last bits are still at the pads.

**Fix.** Not built. A post register retimed on the quarter-rate clock at the serialiser (one of
the four phases, as tx_mux16to4 times the data) would place the override on the UI grid. Until
then the residue only delays the pads' settling into idle: the idle bench's entry_ns (at most
6.67 ns) includes it.
