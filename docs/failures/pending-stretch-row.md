# A pending row under a stretch row: the sign-off refused the list

**Seen.** The clean-clone `bash .ci/run` at 93ad9a0: the lane's spec check ended `fail
pending/ls_energy_stretch: nothing fails under the pending row tx:spec:ls_energy_stretch: remove
the row`, so tx ended SIGNOFF FAIL (exit 2) although every other open item was on the list.

**Cause.** The low-swing mode's rows were listed as not built yet, one pending row each, the
stretch row ls_energy_stretch among them. A stretch row gates nothing: signoff prints it as "not
measured" and fails nothing under it, and a pending row under which nothing fails makes the run
fail.

**Fix.** The row went at 4d77c7c. The cell's own line (tx_ldo, a key with no colon) says that the
stretch row is not built either and why it has no row of its own.
