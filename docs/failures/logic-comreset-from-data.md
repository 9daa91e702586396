# A COMRESET asked for during data started with no idle

**Seen.** An OOB write of COMRESET while PRBS7 was sent: on the RTL of commit e130a86 the first
burst followed the last data word directly, so the sequence had five bursts after idle and one
after data (the logic bench's fix_comreset_from_data).

**Cause.** A request started S_BURST at the next word clock whatever the state.

**Fix.** A request taken in S_DATA starts with one gap of its kind (tx_mode's lead_q: 960 UI for
COMRESET, 320 UI for COMWAKE) before the first burst; from S_IDLE the first burst starts at once
as before. The case sees 960 UI of idle after the data and then the six bursts.
