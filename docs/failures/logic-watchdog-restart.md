# The watchdog's restart: from the probe code, and a repeated probe

**Seen.** Two versions of the drift watchdog before the present one.
1. A failed probe restarted the search at the probe code, in the probe's direction. By analysis of
   a single noisy decision: a threshold in the middle of [h, h+1) and a false "weak" at h+1 moved
   the code up to h+1 without another decision at h; a false "strong" at h, the new lower probe,
   then moved it down to h-1. The code could wander between three codes on noise alone.
2. Repeating a failed probe once before acting fixed that, but in the logic bench's temperature
   ramp (1 ms, 100 to 0 C, model noise 0.5 mV rms) the pull-down stayed two steps from its target
   for 1,529 word clocks: near a slow crossing each answer is close to a coin toss, and two failing
   answers in a row took three checks to come.

**Cause.** Trusting the probe's direction moves a code on one decision; asking for two decisions
in a row squares the chance of seeing a real drift near the crossing.

**Fix.** A failed probe restarts that side's search afresh from its held code h: the search decides
again at h and steps from there, so one noisy probe decision does not move the code, and one
failing probe is enough to look again. In the same ramp the longest run out of step fell to 449
word clocks, and the no_dither case (noise of 0.3 step, threshold on a code boundary) holds.
