# The lane's first sampling point took a time a hair past its record

**Seen.** A scratch run of the lane bench in two segments of 128 compared bits (SEGMENT_WORDS = 8)
stopped in the far-end measure with "sampling times [...] fall outside the record [0,
5.71667e-08] s": the largest time asked for was the record's last point or a hair past it.

**Cause.** A segment's record stops at T0 + (n_end - 1 + LATENCY_MAX_UI + 1.5) UI, which for 144
bits of prefix and compared bits is T0 + 168.5 UI: a point of sampling phase 32 of the 64. Step 1
of the eye (txlane/measure.py, the first sampling point) samples every UI of each phase up to the
record's end, and took the last UI as floor((t_last - t_first) / UI - p / 64). Where the record's
last point lies one double short of the stop time, that quotient rounds up to exactly 168 at
phase 32, and the time of UI 168 at that phase, T0 + 168.5 UI computed again, lands 6.6e-24 s past
the record's last point, which sample() refuses, as it must. Four segments of 64 bits stop at
T0 + 104.5 UI, where the same rounding happens not to occur; the ends of the records and the phase
points were never kept apart by construction.

**Fix.** The first sampling point's times of a phase (measure.phase_times) are computed for one
UI more than the estimate and kept only where the time itself, by the same expression that is
sampled, lies inside the record; sample()'s check of the record's bounds is unchanged. The eye's
own compared bits were already chosen by the same expression as their samples (no change there).
tests/test_lane.py reproduces the case at the plan's own stop time, the record ending on it and
one and two doubles short of it (the old code raised the same error on the one-double case).
