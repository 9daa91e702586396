# On six-bit codes a noisy pull-up probe moved the pull-down: a fresh search bypassed its dead band

**Seen.** `signoff sim signoff/tx.toml logic --corner tt` at commit c221e0f (six-bit RTL and
model): case no_dither, pull-up threshold on a code boundary (rext 407.20 ohm, noise 0.3 of a
step), failed with "driver pd codes
[20, 19, 20]". The pull-up sat at 23 with its h+1 probe a coin toss; each failed probe restarted a
pull-up search that settled at 23 again, and each such search was followed by a fresh pull-down
search from its held 20. The pull-down's own threshold lay within the noise of the 19/20 boundary
against pull-up 23, so one of these fresh searches settled at 19; the pull-up's one move to 24
later put the pull-down back at 20. Two pull-down moves where the dead band allows one.

**Cause.** Every pull-up search that settled was followed by a fresh pull-down search, whether or
not the pull-up's held code had changed. A fresh search settles at the last code on the weak side
and ignores the pull-down's dead band, so every noisy pull-up probe gave the pull-down's boundary
a new coin toss. On the five-bit trim the same rule held; the case's pull-down happened to sit
far from a boundary. On the half step the boundaries are twice as dense.

**Fix.** rtl/tx_cal.sv: a watchdog pull-up search that settles at the pull-up's held code goes on
to the pull-down's probes of the same check (h-1, h+1, with the dead band) instead of a fresh
pull-down search; a pull-up search that settles at a new code, and every bring-up search, is
followed by a fresh pull-down search as before (the pull-down's reference moved). no_dither passes
on the same seeds (driver (23, 20) -> (24, 20), one move of the pull-up, none of the pull-down).
