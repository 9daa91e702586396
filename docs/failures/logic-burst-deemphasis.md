# The out-of-band bursts carried the 1.5 Gb/s de-emphasis

**Seen.** tx_mode sent each burst with post = PRESET_GEN1 (10 of 32 legs on the post tap): 208 of
each burst's 320 UI went out at 12/32 of full swing, since ALIGN at 1.5 Gb/s repeats most bits.

**Cause.** The bursts took the 1.5 Gb/s data preset, which is chosen for a long channel's eye, not
for a burst that a receiver judges by its amplitude.

**Fix.** The bursts go out at post 0 (every leg on the main tap), whatever PRESET_GEN1 holds; the
logic bench's mode_comreset and mode_comwake check post 0 in every burst (on e130a86's RTL: "post
0x000003ff, not 0x00000000"). The idle bench, which captures a COMWAKE from tx_logic, now sees
bursts at full swing.
