# cal_done outlived CTRL.enable

**Seen.** CTRL.enable written 0 and then 1 while data was sent: on the RTL of commit e130a86
cal_done stayed 1 through the new bring-up, and tx_mode, whose "ready" is set by cal_done, sent
data for about 220 word clocks before the new calibration ended (the logic bench's
fix_enable_restart: "cal_done did not fall with enable").

**Cause.** tx_cal cleared cal_done only at a restart's first edge, and tx_mode re-armed its ready
flag from cal_done as soon as enable rose, seeing the old value.

**Fix.** tx_cal clears cal_done when enable falls; tx_mode's ready then waits for the new
bring-up's cal_done. The case now sees cal_done 0 from the write until the new bring-up ends, and
electrical idle until then.
