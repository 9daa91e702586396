# The extracted driver ran out of memory and time in the lane's benches

Seen: the first sign-off run with tx_sst_half's layout key (Magic's capacitance-only extraction,
simulated as written) lost lane segments to the kernel's out-of-memory killer (five ngspice runs
of 3.0 to 3.8 GB killed, `dmesg`), and the de-emphasis bench at tt took 527 s of transient
analysis against 149 s on the schematic (`signoff sim signoff/tx.toml deemph --corner tt`, the
same 2 839 time points; matrix load 372 s against 115 s, factor 61 s against 13 s).

Cause: Magic extracts every drawn finger as its own MOSFET: 2 966 instances for the 822 devices
of the schematic, where a trim unit of weight 16 is one instance with m = 16. ngspice evaluates
and stores each instance on its own, so a deck with both halves carried about 6 000 more device
instances: a lane segment grew from about 2.2 to 3.8 GB, a driver deck from about 1 to 1.7 GB,
and the machine-wide slots, sized for the schematic's 2.2 GB, let more than the machine's 23 GB
run at once.

Fix: the benches simulate Magic's extraction with its parallel fingers merged into one instance
each (layout/merge_parallel.py, `make extract`; signoff/tx.toml and signoff/tx_sst_half.toml name
it as `extracted`). Fingers are merged only where model, w, l, gate, bulk and the drain and source
nets agree, with their junction areas kept net by net, so it is the same circuit: on the
de-emphasis deck at tt the merged and unmerged netlists give differential outputs 0.08 mV rms
apart (6 mV at most, at edges) and zero crossings under 0.001 ps apart, and the transient takes
148 s again. The capacitors are Magic's, unchanged (3 663 fF); signoff's lvs still matches the
drawn layout itself against the schematic.
