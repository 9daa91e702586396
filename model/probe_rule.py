#!/usr/bin/env python3
"""The watchdog's probe rule against the comparator's stated noise: the figures of docs/logic.md
("Drift watchdog", the probe rule and its bound), from model/replica.py's nominal replica and its
stated noise NOISE_RMS_V. Prints tables; writes nothing.

One comparator decision at code c answers s = 1 ("too strong") with probability

    p(d) = Phi(d / sigma),     d = level(c) - ref (pull-up; ref - pdn for the pull-down),

so a threshold d = 0 away from c is a coin toss. tx_cal's probe rule (rtl/tx_cal.sv): the h-1
probe passes (the code is held) only on HOLD_DECISIONS weak answers (s = 0) in a row; the h+1
probe fails (a search starts) only on MOVE_DECISIONS weak answers in a row; one strong answer
ends either probe. So

    P(h-1 passes) = (1 - p)^HOLD_DECISIONS,    P(h+1 fails) = (1 - p)^MOVE_DECISIONS.

The temperature row's out-of-step zone on the strong side is a threshold below h-1 (the noise-free
settled code h-2 or lower), where p > 1/2 at h-1: there each check passes with a probability
below 2^-HOLD_DECISIONS, whatever the distance. A run out of step lasts at most
(k + 1) WATCH_PERIOD + RECOVERY word clocks when k checks in a row pass wrongly (the run starts
just after a check; RECOVERY: the probes, the searches and the driver's steps), so a run beyond
the specification's 2,000 word clocks needs K_MIN checks in a row to pass.

Usage: .venv/bin/python model/probe_rule.py
"""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import replica   # noqa: E402

HOLD_DECISIONS = 4          # rtl/tx_cal.sv (tx_logic's defaults)
MOVE_DECISIONS = 8
WATCH_PERIOD = 512
DECISION_WCLK = 5
RESTORE_MAX = 2000          # the specification's word clocks
SIGMA = replica.NOISE_RMS_V


def phi(x):
    return 0.5 * (1.0 + math.erf(x / math.sqrt(2.0)))


def p_strong(d_v, sigma=SIGMA):
    """One decision's probability of s = 1 at a level d_v above ref."""
    return phi(d_v / sigma)


def recovery_wclk(search_steps=3):
    """Word clocks from a failed check to the driver in step: the check's probes (at most
    HOLD + MOVE decisions a side), the pull-up search from h (search_steps + 2 decisions), the
    pull-down search (search_steps + 2) and the driver's steps (4 word clocks a step)."""
    probes = 2 * (HOLD_DECISIONS + MOVE_DECISIONS) * DECISION_WCLK
    searches = 2 * (search_steps + 2) * DECISION_WCLK
    return probes + searches + 4 * search_steps


def k_min():
    """Fewest checks in a row that must pass wrongly for a run beyond RESTORE_MAX."""
    k = 0
    while (k + 1) * WATCH_PERIOD + recovery_wclk() <= RESTORE_MAX:
        k += 1
    return k


def main():
    print(f"stated noise {SIGMA * 1e3:.2f} mV rms; HOLD_DECISIONS {HOLD_DECISIONS}, "
          f"MOVE_DECISIONS {MOVE_DECISIONS}")
    print("\nOne decision and the probes against the distance of the level from ref "
          "(d > 0: the probe code is on the strong side of the threshold):")
    print(f"{'d (sigma)':>10} {'d (mV)':>7} {'P(s=1)':>8} {'h-1 passes, one':>16} "
          f"{'h-1 passes, rule':>17} {'h+1 fails, one':>15} {'h+1 fails, rule':>16}")
    for x in (-3.0, -2.0, -1.0, -0.5, 0.0, 0.38, 0.5, 1.0, 2.0, 3.0):
        p = phi(x)
        print(f"{x:10.2f} {x * SIGMA * 1e3:7.2f} {p:8.4f} {1 - p:16.4f} "
              f"{(1 - p) ** HOLD_DECISIONS:17.2e} {1 - p:15.4f} {(1 - p) ** MOVE_DECISIONS:16.2e}")

    model = replica.ReplicaModel.nominal()
    vdd, temp, rext = replica.NOMINAL_VDD, replica.NOMINAL_TEMP, replica.REXT_OHM
    ref = model.ref(vdd, temp)
    v = model.v_rext_all(vdd, temp, rext)
    pu, pd = model.settled_codes(vdd, temp, rext)
    vp = model.v_pdn_all(pu, vdd, temp)
    step_u = v[pu + 1] - v[pu]
    step_d = vp[pd] - vp[pd + 1]
    print(f"\nNominal replica at {vdd} V, {temp} C, {rext:g} ohm: settled ({pu}, {pd}); one step "
          f"of the rext level at {pu} {step_u * 1e3:.2f} mV ({step_u / SIGMA:.1f} sigma), of pdn at "
          f"{pd} {step_d * 1e3:.2f} mV ({step_d / SIGMA:.1f} sigma)")
    for name, step in (("tt pull-up", step_u), ("tt pull-down", step_d), ("ss pull-up 43", 2.3e-3)):
        # A threshold a whole step or more past h+1 (the weak side's out-of-step zone) and a code
        # held a whole step inside the band: the probes' failure and false-failure rates.
        p_hi_far = p_strong(-step)                    # at h+1 with the threshold a step beyond it
        fail_far = (1 - p_hi_far) ** MOVE_DECISIONS
        p_lo_in = p_strong(-step)                     # at h-1 with the threshold a step above it
        false_lo = 1 - (1 - p_lo_in) ** HOLD_DECISIONS
        print(f"  {name}: step {step * 1e3:.2f} mV; threshold one step beyond h+1: the h+1 probe "
              f"fails with {fail_far:.6f}; threshold one step above h-1: the h-1 probe fails "
              f"falsely with {false_lo:.2e} a check")

    k = k_min()
    print(f"\nRecovery after a failing check (3-step searches): {recovery_wclk()} word clocks; a run "
          f"beyond {RESTORE_MAX} needs {k} checks in a row to pass wrongly "
          f"((k + 1) x {WATCH_PERIOD} + recovery)")
    bound = 0.5 ** (HOLD_DECISIONS * k)
    print(f"Strong side: P(run > {RESTORE_MAX}) < (2^-{HOLD_DECISIONS})^{k} = {bound:.2e} for each "
          f"entry of the threshold into the out-of-step zone (single decisions: 2^-{k} = "
          f"{0.5 ** k:.3f})")
    # The case of the failure note: at 0 C the level at h-1 = 19 0.19 mV above ref.
    p = p_strong(0.19e-3)
    print(f"  at 0.19 mV (0.38 sigma, the temp_ramp case at 0 C): a check passes with "
          f"{1 - p:.3f} (one decision) -> {(1 - p) ** HOLD_DECISIONS:.4f} (rule); {k} in a row "
          f"{(1 - p) ** k:.4f} -> {(1 - p) ** (HOLD_DECISIONS * k):.2e}")
    # Weak side: a late one-step move of a settled code (the supply row's final value).
    print("Weak side, a threshold just inside h+1 (a late move by one step; the h+1 probe fails, "
          "then the search from h answers weak at h+1 once more):")
    for label, d in (("on the boundary", 0.0), ("0.25 mV (the ss supply step's pull-up 43)", 0.25e-3)):
        p = p_strong(d)
        one = (1 - p) * (1 - p)
        rule = (1 - p) ** MOVE_DECISIONS * (1 - p)
        checks = (8000 // WATCH_PERIOD)
        print(f"  {label}: a move per check {one:.4f} (one decision) -> {rule:.2e} (rule); over "
              f"{checks} checks {1 - (1 - one) ** checks:.3f} -> {1 - (1 - rule) ** checks:.4f}")


if __name__ == "__main__":
    main()
