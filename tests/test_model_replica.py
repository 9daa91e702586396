"""model/replica.py: the replica's levels, the driver's impedance and the comparator, with known
answers (pure resistors give a divider), signs, interpolation and bad input."""
import numpy as np
import pytest

from model import replica
from model.replica import Comparator, ReplicaError, ReplicaModel

CONDS = {"corner": (1.8, 27), "vdd_lo": (1.71, 27), "vdd_hi": (1.89, 27), "t_lo": (1.8, 0),
         "t_hi": (1.8, 100)}


def resistor_model(r_pu, r_pd, ref_ratio=0.5):
    """A replica of plain resistors: R4 = r_pu(code) and r_pd(code), at every condition."""
    r4 = {"pu": {n: (lambda code, u: r_pu(code)) for n in CONDS},
          "pd": {n: (lambda code, u: r_pd(code)) for n in CONDS}}
    return ReplicaModel(CONDS, r4, {n: ref_ratio for n in CONDS}, None, "resistors")


def test_known_divider():
    m = resistor_model(lambda c: 2000.0 - 40 * c, lambda c: 3000.0 - 60 * c)
    # rext level: vdd rext / (rext + R4)
    assert m.v_rext(5, 1.8, 27, 422) == pytest.approx(1.8 * 422 / (422 + 1800), rel=1e-7)
    # pdn: vdd R4pd / (R4pu + R4pd)
    assert m.v_pdn(5, 10, 1.8, 27) == pytest.approx(1.8 * 2400 / (1800 + 2400), rel=1e-7)
    # zout of one half: R4 / 8 (resistors do not depend on the drop)
    zpu, zpd = m.zout(5, 10, 1.8, 27)
    assert zpu == pytest.approx(1800 / 8, rel=1e-7) and zpd == pytest.approx(2400 / 8, rel=1e-7)


def test_settled_codes_known():
    # R4 reaches 422 ohm (= rext, level vdd/2) at code 24.8: codes 0..24 stay below ref, 25 is
    # above (5 ohm a code keeps every code of 0..63 a positive resistance).
    m = resistor_model(lambda c: 422 + 5 * (24.8 - c), lambda c: 422 + 5 * (19.2 - c))
    pu, pd = m.settled_codes(1.8, 27, 422)
    assert pu == 24
    # at pu 24 the pull-up is 426 ohm; pdn above vdd/2 while R4pd > 426: codes up to 18
    assert pd == 18


def test_settled_codes_order_of_sides():
    # swap which side is stronger: the result must follow, not stay
    m = resistor_model(lambda c: 422 + 5 * (10.8 - c), lambda c: 422 + 5 * (41.2 - c))
    pu, pd = m.settled_codes(1.8, 27, 422)
    assert (pu, pd) == (10, 40)


def test_condition_weights():
    c = replica.Conditions(CONDS)
    assert c.weights(1.8, 27) == {"corner": 1.0}
    w = c.weights(1.71, 27)
    assert w == pytest.approx({"vdd_lo": 1.0})
    w = c.weights(1.755, 63.5)
    assert w["vdd_lo"] == pytest.approx(0.5) and w["t_hi"] == pytest.approx(0.5)
    assert sum(w.values()) == pytest.approx(1.0)
    with pytest.raises(ReplicaError):
        c.weights(1.5, 27)
    with pytest.raises(ReplicaError):
        c.weights(1.8, 150)


def test_condition_at_hot_corner():
    # a corner at 100 C: the corner stands for the hot end
    conds = {"corner": (1.71, 100), "vdd_lo": (1.6245, 100), "vdd_hi": (1.7955, 100), "t_lo": (1.71, 0)}
    c = replica.Conditions(conds)
    assert c.weights(1.71, 50) == pytest.approx({"corner": 0.5, "t_lo": 0.5})


def test_nominal_typical_codes():
    m = ReplicaModel.nominal()
    # on the five-bit trim the transistor lane's own search at tt found 10 / 8 (whole units); the
    # six-bit codes of the same units are about twice those: 20 (10 units) and 17 (8.5 units)
    assert m.settled_codes(1.8, 27, 422) == (20, 17)
    zpu, zpd = m.zout(20, 17, 1.8, 27)
    assert 45 < zpu < 55 and 45 < zpd < 55
    # a larger code is a stronger side, the half unit included: the rext level rises with pu at
    # every one of the 64 codes, pdn falls with pd
    v = [m.v_rext(c, 1.8, 27, 422) for c in range(replica.NCODES)]
    assert replica.NCODES == 64 and np.all(np.diff(v) > 0)
    p = [m.v_pdn(20, c, 1.8, 27) for c in range(replica.NCODES)]
    assert np.all(np.diff(p) < 0)
    # the half unit is about half a unit: code 2k + 1 lies about half way between 2k and 2k + 2
    for k in (4, 10, 20):
        frac = (v[2 * k + 1] - v[2 * k]) / (v[2 * k + 2] - v[2 * k])
        assert 0.4 < frac < 0.6
    # a larger resistor moves the codes down, a smaller one up
    assert m.settled_codes(1.8, 27, 560)[0] < 20 < m.settled_codes(1.8, 27, 360)[0]


def test_comparator_sign_offset_and_noise():
    m = resistor_model(lambda c: 422 + 10 * (12.4 - c), lambda c: 422 + 10 * (9.6 - c))
    args = dict(rext_ohm=422, noise_v=0.0, seed=1, vdd=1.8, temp=27)
    c = Comparator(m, offset_v=0.0, **args)
    assert c.decide(12, 0, 0, 1, 100.0, 0.0) == 0      # below ref
    assert c.decide(13, 0, 0, 1, 100.0, 0.0) == 1      # above ref
    assert c.decide(12, 9, 1, 1, 100.0, 0.0) == 1      # pdn above ref: pull-down too weak
    assert c.decide(12, 10, 1, 1, 100.0, 0.0) == 0
    # level at code 12 is 0.9 V - 0.9 * 4 / (422 + 426) ~ 4.2 mV below ref: 5 mV of offset flips it
    below = m.ref(1.8, 27) - m.v_rext(12, 1.8, 27, 422)
    assert 3e-3 < below < 6e-3
    assert Comparator(m, offset_v=below + 1e-4, **args).decide(12, 0, 0, 1, 100.0, 0.0) == 1
    assert Comparator(m, offset_v=-below - 1e-4, **args).decide(13, 0, 0, 1, 100.0, 0.0) == 1
    # noise: seeded, repeatable, and about half of the decisions flip at the threshold
    def run(seed):
        k = Comparator(m, offset_v=below, rext_ohm=422, noise_v=1e-3, seed=seed, vdd=1.8, temp=27)
        return [k.decide(12, 0, 0, 1, 100.0 + i, 0.0) for i in range(400)]
    assert run(3) == run(3)
    assert run(3) != run(4)
    assert 150 < sum(run(3)) < 250


def test_comparator_profiles_and_handshake():
    m = resistor_model(lambda c: 422 + 10 * (12.4 - c), lambda c: 422 + 10 * (9.6 - c))
    # the reference is vdd/2 and the level vdd rext / (rext + R): both scale with vdd, so use a
    # temperature-free check of the profile itself
    prof = replica._profile([[0, 1.8], [1000, 1.89]], "vdd")
    assert prof(500) == pytest.approx(1.845) and prof(-5) == 1.8 and prof(2000) == 1.89
    c = Comparator(m, rext_ohm=422, offset_v=0, noise_v=0, seed=1, vdd=[[0, 1.8], [1000, 1.89]], temp=27)
    assert c.decide(12, 0, 0, 1, 500.0, 0.0) == 0
    with pytest.raises(ReplicaError):
        c.decide(12, 0, 0, 1, 100.0, 98.0)              # clocked 2 ns after a change
    for bad in (dict(pu=64), dict(pu=-1), dict(pd=64), dict(pu=2.5), dict(cal_pd=2), dict(en=3)):
        kw = dict(pu=12, pd=0, cal_pd=0, en=1, t_ns=100.0, t_change_ns=0.0) | bad
        with pytest.raises(ReplicaError):
            c.decide(**kw)
    with pytest.raises(ReplicaError):
        Comparator(m, rext_ohm=-1, offset_v=0, noise_v=0, seed=1, vdd=1.8, temp=27)
    with pytest.raises(ReplicaError):
        Comparator(m, rext_ohm=422, offset_v=0, noise_v=0, seed=1, vdd=[[5, 1.8], [1, 1.9]], temp=27)
    with pytest.raises(TypeError):
        replica.nominal_comparator(offset_v=0, noise_v=0, seed=1, vdd=1.8, temp=27)   # no rext


def test_nominal_comparator_factory():
    c = replica.nominal_comparator(rext_ohm=replica.REXT_OHM, offset_v=0.0, noise_v=0.0, seed=7,
                                   vdd=1.8, temp=27)
    assert c.decide(20, 0, 0, 1, 50.0, None) == 0 and c.decide(21, 0, 0, 1, 50.0, None) == 1
    assert c.decide(20, 17, 1, 1, 50.0, None) == 1 and c.decide(20, 18, 1, 1, 50.0, None) == 0


def test_tables_refused_when_garbled(tmp_path):
    bad = tmp_path / "t.json"
    bad.write_text('{"conditions": {}')
    with pytest.raises(Exception):
        ReplicaModel.from_tables(bad)
    with pytest.raises(Exception):
        ReplicaModel.from_tables(tmp_path / "missing.json")
    with pytest.raises(ReplicaError):
        ReplicaModel.from_tables({"conditions": CONDS, "half": {}, "replica": {}, "pdn_check": []})


def test_comparator_models_the_replica_waking():
    # A pull-up code one step weak of the threshold answers "weak" (0) once awake long enough;
    # right after the wake the input is still far below its operating point (the reference
    # charging): a level above ref reads as below it.
    m = ReplicaModel.nominal()
    pu, _ = m.settled_codes(1.8, 27.0, replica.REXT_OHM)
    c = replica.nominal_comparator(rext_ohm=replica.REXT_OHM, offset_v=0.0, noise_v=0.0, seed=1,
                                   vdd=1.8, temp=27.0)
    strong = pu + 1                      # above the threshold: answers 1 when settled
    c.replica_enable(1000.0, 1)
    assert c.wake_error_v(1000.0) == pytest.approx(replica.WAKE_ERROR_V)
    assert c.decide(strong, 0, 0, 1, 1000.0 + 21.0, 1000.0) == 0          # too soon after the wake
    assert c.decide(strong, 0, 0, 1, 1000.0 + 448.0, 1000.0) == 1         # the check's first decision
    assert abs(c.wake_error_v(1000.0 + 448.0)) < 2e-6                     # 42 word clocks: under 2 uV
    # asleep: a decision with en = 1 is refused (the harness would have reported the rise)
    c.replica_enable(2000.0, 0)
    with pytest.raises(ReplicaError, match="reported 0"):
        c.decide(strong, 0, 0, 1, 2100.0, 2000.0)
    # the next wake starts the settling again
    c.replica_enable(3000.0, 1)
    assert c.decide(strong, 0, 0, 1, 3000.0 + 21.0, 3000.0) == 0
    with pytest.raises(ReplicaError):
        c.replica_enable(3100.0, 2)
