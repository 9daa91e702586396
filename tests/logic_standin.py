"""TEST STAND-IN comparator for the logic's own tests (not a model of the replica).

decide() answers from the code alone (the replica's codes, tx_logic's rpu and rpd, which the
harness passes as pu and pd) against a threshold in code units: a side's level crosses
vdd/2 between codes, at the real-valued code `t_pu` (pull-up) or `t_pd` (pull-down, which moves
with the pull-up code by `pd_per_pu`). Normalised decision s(c) = 1 ("too strong") when c > t;
cmp_out = s for the pull-up and NOT s for the pull-down, as the replica answers. Optional:
  noise   standard deviation of a Gaussian added to t at each decision, in code steps (seeded)
  steps   [[t_ns, t_pu, t_pd], ...]: thresholds that take effect from t_ns on
  stuck   0 or 1: cmp_out is that value whatever the codes (a comparator that never answers)
  random_after_ns  from this time on, cmp_out is a fair coin (seeded), whatever the codes
  fail_after  decide() raises at that call (to test that the harness fails the run)
The settled codes are floor(t_pu) and floor(t_pd) (the last code on the weak side).
"""
import random


class StandIn:
    def __init__(self, t_pu=10.5, t_pd=12.5, pd_per_pu=0.0, noise=0.0, seed=1, steps=(),
                 stuck=None, pu_ref=None, fail_after=None, random_after_ns=None):
        self.t_pu, self.t_pd, self.pd_per_pu = float(t_pu), float(t_pd), float(pd_per_pu)
        self.noise = float(noise)
        self.rng = random.Random(seed)
        self.steps = sorted((float(a), float(b), float(c)) for a, b, c in steps)
        self.stuck = stuck
        self.pu_ref = pu_ref
        self.calls = 0
        self.fail_after = fail_after
        self.random_after_ns = random_after_ns

    def thresholds(self, t_ns):
        t_pu, t_pd = self.t_pu, self.t_pd
        for t0, a, b in self.steps:
            if t_ns >= t0:
                t_pu, t_pd = a, b
        return t_pu, t_pd

    def decide(self, pu, pd, cal_pd, en, t_ns, t_change_ns):
        self.calls += 1
        if self.fail_after is not None and self.calls >= self.fail_after:
            raise RuntimeError(f"stand-in told to fail at decision {self.calls}")
        if not en:
            raise ValueError("decision requested with en = 0 (the replica is off)")
        if t_ns - t_change_ns < 21.0:
            raise ValueError(f"cmp_clk rose {t_ns - t_change_ns:.2f} ns after a code change "
                             "(the handshake asks for two word clocks)")
        if self.stuck is not None:
            return int(self.stuck)
        if self.random_after_ns is not None and t_ns >= self.random_after_ns:
            return self.rng.randrange(2)
        t_pu, t_pd = self.thresholds(t_ns)
        if cal_pd:
            ref = self.pu_ref if self.pu_ref is not None else int(t_pu)
            t = t_pd + self.pd_per_pu * (pu - ref)
            c = pd
        else:
            t, c = t_pu, pu
        if self.noise:
            t += self.rng.gauss(0.0, self.noise)
        s = 1 if c > t else 0
        return 1 - s if cal_pd else s


def make(**args):
    return StandIn(**args)
