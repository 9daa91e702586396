# De-emphasis presets from the model

The presets are chosen on the model's far-end eye for a long pattern, PRBS31, at the worst corner,
over every post setting 0..15 (setting k puts k of 32 legs on the post tap: -20 log10(1 - 2k/32)
dB, nominal). PRBS7 flatters the long channel: its longest run is 7 bits, and the long channel's
step response is still short of its final value 10 ns (30 UI) after it arrives, so the long runs
of PRBS31 (up to 31 bits) leave the line further from the level that the next short bits need.
At ss with the long preset 8, the model gives 182.7 mV / 0.44 UI for PRBS31 (below) where it gives
277.1 mV / 0.55 UI for PRBS7 in three idle-started segments of 96 bits (the lane's plan).

## The run

    signoff sim signoff/tx.toml modeldev --corner ss        # the model stage at ss (trial bench)
    .venv/bin/python -m model.preset_sweep FOLDER ss        # FOLDER: that run's stage folder, spec/modeldev/ss/model

2026-12-19, model at commit 6fbb776 (model/driver.py pooled lookup), on the five-bit trim (codes
0..31); the sweep ran on a copy of the stage's folder. The trial bench `modeldev` ran the same
model stage that bench `model` runs; it is no longer in signoff/tx.toml, and `make presets` runs
this sweep on the stage of bench `model` at ss. No rerun on the six-bit trim is recorded here.
The stage's DC tables and block transient are the ss corner's schematic (ss devices, high
resistors and capacitors, 1.71 V, 100 C), its codes those tx_logic found on the model there (pu
24, pd 25, comparator at +1 sigma of offset). Each line: PRBS31 from the all-ones seed, 1,500
bits of settling from idle, then 1,000,000 bits compared; noise and jitter zero; eye as the
specification's notes define it (height at the best delay, width the longest open span of
delays, 1/32 UI steps). Wall time 451 s for the 32 runs.

| setting | de-emphasis (nominal) | long: height | long: width | long: errors | short: height | short: width |
|---|---|---|---|---|---|---|
| 0 | 0.00 dB | -206.1 mV | 0 UI | 45887 | 864.6 mV | 0.688 UI |
| 1 | 0.56 dB | -158.2 mV | 0 UI | 34705 | 922.7 mV | 0.719 UI |
| 2 | 1.16 dB | -109.9 mV | 0 UI | 24426 | 945.2 mV | 0.719 UI |
| 3 | 1.80 dB | -62.2 mV | 0 UI | 14940 | 935.0 mV | 0.750 UI |
| 4 | 2.50 dB | -13.8 mV | 0 UI | 6345 | 958.7 mV | 0.750 UI |
| 5 | 3.25 dB | 35.1 mV | 0 UI | 1720 | 949.3 mV | 0.812 UI |
| 6 | 4.08 dB | 84.3 mV | 0 UI | 33 | 885.1 mV | 0.812 UI |
| 7 | 5.00 dB | 132.0 mV | 0.250 UI | 0 | 818.8 mV | 0.812 UI |
| 8 | 6.02 dB | 182.7 mV | 0.438 UI | 0 | 738.9 mV | 0.812 UI |
| 9 | 7.18 dB | 233.7 mV | 0.531 UI | 0 | 652.4 mV | 0.812 UI |
| 10 | 8.52 dB | 283.8 mV | 0.656 UI | 0 | 565.4 mV | 0.781 UI |
| 11 | 10.10 dB | 313.0 mV | 0.688 UI | 0 | 475.6 mV | 0.781 UI |
| 12 | 12.04 dB | 293.8 mV | 0.656 UI | 0 | 381.6 mV | 0.750 UI |
| 13 | 14.54 dB | 235.3 mV | 0.625 UI | 0 | 285.2 mV | 0.750 UI |
| 14 | 18.06 dB | 163.5 mV | 0.531 UI | 0 | 188.6 mV | 0.719 UI |
| 15 | 24.08 dB | 81.4 mV | 0.406 UI | 0 | 90.7 mV | 0.688 UI |

(Settings 5 and 6 of the long channel: the largest height is positive but no delay has every bit
on its own side of 0 V, so the width is 0 and some bits are in error.)

## The choice

The criterion: the largest eye at the worst corner, height times width (the eye's opening in both
directions), on PRBS31.

- **Long channel: setting 11 (10.1 dB nominal).** It has both the largest height and the largest
  width of the sixteen (313.0 mV, 0.688 UI); the present preset, 8, gives 182.7 mV and 0.438 UI on
  the same bits, under the specification's 0.55 UI for the lane's width (a row on PRBS7 on
  transistors, but a long pattern is what the channel will carry).
- **Short channel: setting 5 (3.25 dB nominal).** The largest height is setting 4's (958.7 mV,
  0.750 UI); setting 5 gives 949.3 mV (1 % less) and the widest eye (0.812 UI, shared with 6 to 9),
  the largest product; the present preset, 2, gives 945.2 mV and 0.719 UI.

These are the presets now: txlane/presets.py (LONG_POST = 11, SHORT_POST = 5) and tx_logic's reset
values (parameters PRESET_LONG = 11, PRESET_SHORT = 5), held equal by tests/test_presets.py. The
transistor lane confirms the long one at every corner (the README's results, from the sign-off run
that it names).

## The long channel at the other corners (for information)

The same sweep of the long channel on the tt and ff stages (`.venv/bin/python -m
model.preset_sweep FOLDER tt --channel long`, and ff; the stage folders of `signoff sim
signoff/tx.toml modeldev --corner tt` and `--corner ff`, 2026-12-19, same model and five-bit
trim; 210 s and 219 s):

| setting | tt: height | tt: width | ff: height | ff: width |
|---|---|---|---|---|
| 7 | 202.2 mV | 0.500 UI | 223.2 mV | 0.562 UI |
| 8 | 252.1 mV | 0.594 UI | 277.3 mV | 0.656 UI |
| 9 | 300.2 mV | 0.688 UI | 328.7 mV | 0.750 UI |
| 10 | 339.9 mV | 0.719 UI | 371.9 mV | 0.781 UI |
| 11 | 356.9 mV | 0.750 UI | 384.6 mV | 0.750 UI |
| 12 | 315.5 mV | 0.719 UI | 339.2 mV | 0.719 UI |
| 13 | 255.5 mV | 0.656 UI | 275.6 mV | 0.688 UI |

(Settings 0 to 3 have no open delay at tt, 0 to 3 at ff; the full lists are in the runs' output.)
Setting 11 is also the best at tt in both figures; at ff setting 10 is 0.03 UI wider and 3 %
lower. A linear estimate put the best long setting above 8 of 32 (docs/design.md); the model puts
it at 11 at every corner (within one setting at ff).

## 1.5 Gb/s (Gen1)

At 1.5 Gb/s tx_logic sends every bit of the word source twice through the 3 Gb/s lane with its own
preset (tx_logic's PRESET_GEN1). The post tap stays one 3 Gb/s UI late, so a setting
de-emphasises the second half of each doubled bit (and every later half of a run): a shorter,
weaker boost than the same setting at 3 Gb/s. The model simulates exactly that, the doubled
stream through the 3 Gb/s lane's model (model/gen1.py, docs/model.md section "1.5 Gb/s"). The
preset is chosen as the 3 Gb/s ones were: the far-end PRBS31 eye at ss over every post setting
0..15, on the long channel (the one that needs de-emphasis), by the largest height times width.

### The run

    make model CORNER=ss         # the model stage at ss (signoff sim signoff/tx.toml model --corner ss)
    .venv/bin/python -m model.preset_sweep build/signoff/tx.sim.model/spec/model/ss/model ss --gen1

2026-12-20: the stage folder of `make model CORNER=ss` at commit 68999e1 (five-bit trim; its codes
pu 24, pd 25 from tx_logic on the model at ss); the sweep with model/gen1.py and model/preset_sweep.py as at
commit 75b07d9 (run through a wrapper that only added periodic stack dumps to stderr). Model;
the stage's DC tables and block transient are the ss corner's schematic (1.71 V, 100 C). Each
line: PRBS31 from the all-ones seed at 1.5 Gb/s, each bit twice, 750 bits (500 ns) of settling
from idle, then 1,000,000 bits compared (counted at 1.5 Gb/s); noise and jitter zero; height at
the best delay; width the longest open span of delays in 1/64 of a 1.5 Gb/s UI, in 1.5 Gb/s UI.
Wall time 658 s for the 16 runs on the shared machine.

| setting | de-emphasis (nominal) | height | width (1.5 Gb/s UI) | errors | height x width |
|---|---|---|---|---|---|
| 0 | 0.00 dB | 426.3 mV | 0.578 UI | 0 | 246.4 mV UI |
| 1 | 0.56 dB | 410.7 mV | 0.609 UI | 0 | 250.3 mV UI |
| 2 | 1.16 dB | 397.5 mV | 0.625 UI | 0 | 248.4 mV UI |
| 3 | 1.80 dB | 387.2 mV | 0.656 UI | 0 | 254.1 mV UI |
| 4 | 2.50 dB | 380.0 mV | 0.688 UI | 0 | 261.2 mV UI |
| 5 | 3.25 dB | 376.3 mV | 0.719 UI | 0 | 270.5 mV UI |
| 6 | 4.08 dB | 376.4 mV | 0.734 UI | 0 | 276.4 mV UI |
| 7 | 5.00 dB | 380.2 mV | 0.750 UI | 0 | 285.1 mV UI |
| 8 | 6.02 dB | 388.0 mV | 0.781 UI | 0 | 303.1 mV UI |
| 9 | 7.18 dB | 400.0 mV | 0.812 UI | 0 | 325.0 mV UI |
| 10 | 8.52 dB | 407.1 mV | 0.844 UI | 0 | 343.5 mV UI |
| 11 | 10.10 dB | 356.7 mV | 0.891 UI | 0 | 317.7 mV UI |
| 12 | 12.04 dB | 306.4 mV | 0.906 UI | 0 | 277.7 mV UI |
| 13 | 14.54 dB | 250.6 mV | 0.891 UI | 0 | 223.2 mV UI |
| 14 | 18.06 dB | 169.8 mV | 0.875 UI | 0 | 148.6 mV UI |
| 15 | 24.08 dB | 84.7 mV | 0.828 UI | 0 | 70.1 mV UI |

Every setting leaves the 1.5 Gb/s eye open. The height falls from setting 0 to 5 and rises again
to 10. Each height is taken at the middle of that setting's open span (the specification's notes),
so the sixteen heights are not at one fixed phase of the bit; the sweep does not print the phases,
and why the height turns at 5 was not examined further.

### The choice

- **1.5 Gb/s, long channel: setting 10 (8.5 dB nominal).** The largest height times width of the
  sixteen (407.1 mV, 0.844 UI); only setting 0 is higher (426.3 mV) but 0.27 UI narrower, and
  settings 11 to 13 are 0.05 to 0.06 UI wider but 12 % to 38 % lower. The 3 Gb/s long preset, 11,
  gives 356.7 mV and 0.891 UI here.

It is txlane/presets.py GEN1_POST = 10, the value for tx_logic's PRESET_GEN1. The model bench
prints the 1.5 Gb/s figures with it at each corner (docs/model.md, section "Figures"; the
README's results give them at every corner of the sign-off run that it names).
