# The host had no clock for its port, and a held write fired again and again

**Seen.** In rtl/: the register port and user_word were sampled on wclk,
which was no pin, and reg_we was a level (held for n word clocks it fired cal_start n times);
there was no read-back. After wclk became an output pin, the first flow run with the port sampled
at the rising edge failed hold: the flow's repair after the tree (both corners loaded) started at
-1.88 ns on user_word and stopped at -0.56 ns.

**Cause.** The wclk pin leaves the word clock's root, ahead of the tree (in the routed layout at
the slow corner about 2.6 to 2.9 ns of network latency from the root to the registers), so data
that the host launches from the pin's rising edge arrives before the registers' own edge.

**Fix.** wclk is an output; a write is made once per rising reg_we; reg_rdata reads back the
register at reg_addr (registered). The port and user_word are sampled at the FALLING wclk edge,
half a word clock after the host launches them, and take effect at the next rising edge; the SDC
times them against wclk_host, a generated clock on the pin. Hold slack on the port in the routed
layout is then 4.86 ns (slow) and 5.13 ns (fast) (`signoff sim signoff/tx.toml flow` at commit
1eab7a1, the port's paths read one corner at a time from that layout; the logic's design notes).
