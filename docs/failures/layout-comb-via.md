# Layout: trim gates not on their buses

Seen: the first lvs (`signoff run signoff/tx_sst_half.toml --only drawn`): 715 nets in the
layout against 331 in the schematic; every trim-unit gate a net of its own and ptb, pt0..pt4,
ntb, nt0..nt4 unmatched in the schematic.
Cause: the trim combs' poly contacts ended in a met1 pad, under the metal2 trim-gate buses but
with no via between them.
Fix: a via at each comb contact (trim_strip()).
