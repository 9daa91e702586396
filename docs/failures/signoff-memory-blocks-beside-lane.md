# The sign-off ran out of memory with the drawn blocks' configurations beside the lane's

**Seen.** In a clean-clone `bash .ci/run` (main at cef3e66), `make signoff` started the four drawn
blocks' own configurations (signoff/tx_clkbuf, tx_mux4to1, tx_predrv, tx_sst_half.toml) in the
background and the lane's (signoff/tx.toml) at the same time. About 20 minutes in, the machine
(24 GB) had under 0.1 GB free, and the kernel's out-of-memory killer stopped three ngspice
processes of 2.2 GB each: the lane bench's segments, whose loss fails the run. The run was
stopped there.

**Cause.** The lane's transients (2.2 GB a segment, up to five at once, beside the model stage's
1.3 to 1.5 GB driver transients) already left about 2 GB free in the earlier clean-clone runs; the
blocks' benches at three corners each (predrv_load with two extracted tx_sst_half in its deck)
took the rest.

**Fix.** `make signoff` runs the blocks' configurations first, side by side (a few minutes), and
the lane's only after they have ended.
