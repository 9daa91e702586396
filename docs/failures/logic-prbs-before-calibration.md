# The lane sent data before calibration was done

**Seen.** In rtl/: after reset the lane sent PRBS7 from the first word clock,
with the driver at its start codes, while the calibration was still searching.

**Cause.** Data was the reset state of the word path; there was no electrical idle and no host
request for data.

**Fix.** tx_mode: after reset the lane calibrates and then sends electrical idle (zero words,
post = 16 of 32) until the host writes LINK.send = 1 and the first cal_done has risen; leaving
idle restarts the PRBS generators from their seed.
