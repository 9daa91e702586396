"""model/link.py, model/driver.py and model/channel.py on inputs of known answer: the far-end eye
(against txlane.measure.compare_bits and against answers worked out in the tests), the error-rate estimate, the convolution, the
driver's segment lookup and its tap weights, and bad input."""
import numpy as np
import pytest
from scipy import special

from model import channel, driver, link
from txlane import measure, prbs

UI = 1 / 3e9
S = 32


def nrz(bits, ramp_ui=0.25, delay_samples=0):
    """+-1 V NRZ on the model's grid: bit k's centre at sample (k + 1) S + delay_samples, linear
    ramps of ramp_ui centred on the boundaries."""
    n = (len(bits) + 3) * S
    t = (np.arange(n) - delay_samples) / S - 1.0          # in UI, bit k centred at t = k
    k = np.floor(t + 0.5).astype(int)
    level = lambda j: 2.0 * np.asarray(bits)[np.clip(j, 0, len(bits) - 1)] - 1.0
    v = level(k)
    # ramp into bit k + 1 around t = k + 0.5
    frac = t - k                                            # -0.5 .. 0.5
    into = frac > 0.5 - ramp_ui / 2
    x = (frac - (0.5 - ramp_ui / 2)) / ramp_ui             # 0 .. 0.5 over the second half-ramp
    nxt = level(k + 1)
    v = np.where(into, v + (nxt - v) * x, v)
    outof = frac < -0.5 + ramp_ui / 2
    prv = level(k - 1)
    y = (frac + 0.5 + ramp_ui / 2) / ramp_ui                # 0.5 .. 1 over the first half-ramp
    v = np.where(outof, prv + (v - prv) * y, v)
    return v


def test_eye_known_nrz():
    bits = prbs.prbs7(400)
    v = nrz(bits, ramp_ui=0.25, delay_samples=5 * S + 3)
    e = link.eye(v, bits, S, 10, 390)
    assert e["height_v"] == pytest.approx(2.0, abs=1e-9)
    assert e["errors"] == 0
    # every delay but the one on the crossing is open
    assert e["width_ui"] == pytest.approx((S - 1) / S)
    assert e["delay"] % S == 3


def test_eye_agrees_with_compare_bits():
    bits = prbs.prbs7(300)
    rng = np.random.default_rng(1)
    v = np.convolve(nrz(bits, 0.25, 7 * S), np.ones(24) / 24, mode="same") + 0.02 * np.sin(np.arange(len(bits) * S + 3 * S) / 37)
    e = link.eye(v, bits, S, 20, 280)
    t = (np.arange(len(v)) - S) * UI / S                  # bit k launched at k UI: centre (k+1) S
    r = measure.compare_bits(t, v, bits[:280], t_first=0.0, ui=UI, skip_bits=20)
    assert r.eye_height_mv == pytest.approx(e["height_v"] * 1e3, rel=0.02)
    assert abs(r.eye_width_ui - e["width_ui"]) <= 1 / S + 1e-9


def test_eye_sign_swapped_fails():
    bits = prbs.prbs7(300)
    v = -nrz(bits, 0.25, 3 * S)
    with pytest.raises(link.LinkError):
        link.eye(v, bits, S, 10, 280)


def test_eye_unequal_worst_cases_both_orders():
    bits = prbs.prbs7(300).astype(int)
    ones = np.flatnonzero(bits == 1)
    a, b = ones[50], ones[120]
    for dips in ((0.3, 0.5), (0.5, 0.3)):
        v = nrz(bits, 0.25, 2 * S)
        for k, dip in zip((a, b), dips):
            v[(k + 1) * S + 2 * S - 6:(k + 1) * S + 2 * S + 7] -= dip
        e = link.eye(v, bits, S, 10, 280)
        assert e["height_v"] == pytest.approx(2.0 - 0.5, abs=1e-9)


def test_ber_estimate_known():
    bits = prbs.prbs7(300)
    # a flat record: every sample at +-1 V, no slope: BER = Q(1 V / 0.25 V) = Q(4)
    v = np.concatenate([np.zeros(S), np.repeat(2.0 * bits - 1.0, S), np.zeros(4 * S)])
    log_ber, terms = link.ber_estimate(v, bits, S, 0, 0, 0.25, 0.0, UI / S)
    assert log_ber == pytest.approx(np.log10(special.ndtr(-4.0)), abs=1e-9)
    assert terms["worst_margin_v"] == pytest.approx(1.0)
    # jitter on a slope of 3e9 V/s (1 V a UI) with 0.04 V of margin: 1 % of a UI rms of jitter
    # and no noise gives sigma = 0.01 V, and Q(4) again
    sign = 2.0 * bits - 1.0
    rec = np.zeros((len(bits) + 5) * S)
    idx = (np.arange(len(bits)) + 1) * S + 10
    step = (UI / S) * 3e9
    rec[idx], rec[idx + 1], rec[idx - 1] = 0.04 * sign, 0.04 * sign + step, 0.04 * sign - step
    log_ber, _ = link.ber_estimate(rec, bits, S, 0, 10, 0.0, 0.01 * UI, UI / S)
    assert log_ber == pytest.approx(np.log10(special.ndtr(-4.0)), abs=1e-6)
    # a bit on the wrong side counts as 1 - Q: one of 300 bits at -0.04 V gives about 1 / 300
    rec[idx[7]] = -rec[idx[7]]
    log_ber, _ = link.ber_estimate(rec, bits, S, 0, 10, 1e-3, 0.0, UI / S)
    assert log_ber == pytest.approx(np.log10(1 / 300), abs=1e-3)
    with pytest.raises(link.LinkError):
        link.ber_estimate(v, bits, S, 0, 0, 0.0, 0.0, UI / S)


def test_noisy_errors_rate():
    bits = prbs.prbs31(200_000).astype(int)
    v = np.concatenate([np.zeros(S), np.repeat(2.0 * bits - 1.0, S), np.zeros(4 * S)])
    rng = np.random.default_rng(5)
    errors = link.noisy_errors(v, bits, S, 0, 0, 1.0, rng)
    assert errors / len(bits) == pytest.approx(special.ndtr(-1.0), rel=0.03)
    assert link.noisy_errors(v, bits, S, 0, 0, 0.01, np.random.default_rng(5)) == 0


def test_far_end_known_convolution():
    dt = UI / S
    tau = 100e-12
    h = np.exp(-np.arange(4000) * dt / tau) / tau          # a one-pole low-pass, unit DC gain
    step = np.ones(3000)
    far = link.far_end(step, h, dt)
    expect = np.cumsum(np.exp(-np.arange(3000) * dt / tau)) * dt / tau
    assert far == pytest.approx(expect, rel=1e-9, abs=1e-12)
    assert far[-1] == pytest.approx(1.0, rel=0.06)
    # a factor of 2 in dt is caught
    assert not np.allclose(link.far_end(step, h, 2 * dt), expect, rtol=0.1)


def test_step_from_impulse_of_a_smooth_pulse():
    # h: a Gaussian pulse of unit area at 1 ns, sigma 60 ps; the deck's step is a 20 ps ramp from
    # 100 ps, so the response is the Gaussian's integral averaged over the ramp
    from scipy.stats import norm
    n = np.arange(channel.NFFT) * channel.DT
    h = norm.pdf(n, loc=1e-9, scale=60e-12)
    t = np.linspace(0.9e-9, 1.4e-9, 51)
    s = channel.step_from_impulse(h, t)
    taus = np.linspace(0, channel.STEP_RISE, 201)
    expect = np.array([np.mean(norm.cdf(x - 100e-12 - taus, loc=1e-9, scale=60e-12)) for x in t])
    assert np.max(np.abs(s - expect)) < 6e-3       # linear between samples 10.4 ps apart
    # the step check of a record equal to the model is zero, and catches a 10 % gain error
    assert channel.step_check(h, t, expect)["max_rel_diff"] < 6e-3
    assert channel.step_check(h, t, 1.1 * expect)["max_rel_diff"] > 0.05


def synthetic_record(bits, t0, delay_slow=30e-12, delay_fast=10e-12, rise=40e-12, window_late=0.0):
    """A pad record whose edge into bit k is late by delay_slow after a single bit (b[k-2] != b[k-1])
    and by delay_fast otherwise, rising edges in window 2 (k mod 4 = 2) window_late more, with
    linear edges; 1 ps grid."""
    t = np.arange(0, t0 + (len(bits) + 3) * UI, 1e-12)
    v = np.full(len(t), 2.0 * bits[0] - 1.0)
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        d = delay_slow if (k >= 2 and bits[k - 2] != bits[k - 1]) else delay_fast
        if k % 4 == 2 and bits[k] == 1:
            d += window_late
        tc = t0 + k * UI + 0.5e-9 + d
        a = 2.0 * bits[k] - 1.0
        x = np.clip((t - tc) / rise + 0.5, 0, 1)
        x = 0.5 - 0.5 * np.cos(np.pi * x)              # a raised-cosine edge
        sel = t >= tc - rise / 2
        v[sel] = -a + 2 * a * x[sel]
    return t, v


def test_lookup_reproduces_history_dependent_edges():
    from model import drivertran
    bits, first, stop = drivertran.pattern_bits()
    t0 = 1e-9
    t, v = synthetic_record(bits, t0, rise=80e-12, window_late=8e-12)
    lk = driver.build_lookup(t, v, bits, t0, first, stop)
    start, pad = driver.synthesize(lk, bits, 1.0, 0.0, idle_start=False)
    tt = t0 + start + np.arange(len(pad)) * UI / S
    sel = (tt > t0 + (first + 1) * UI + lk["d_pad"]) & (tt < t0 + (stop - 1) * UI)
    # the edges at the right times (within 2 % of the 2 V swing: the pooled shapes are shifted
    # by linear interpolation between samples 10.4 ps apart)
    err = pad[sel] - np.interp(tt[sel], t, v)
    assert np.max(np.abs(err)) < 0.04 and np.sqrt(np.mean(err ** 2)) < 0.01
    # the history's two delays are in the lookup (20 ps apart) and window 2's rising edges are
    # 8 ps later than the other windows' (the offsets sum to zero over the windows: 6 ps above
    # their mean); its falling edges are not moved
    assert lk["edge_delay_rms_ps"] > 5
    assert lk["timing_ps"]["w2_rise"] == pytest.approx(6.0, abs=0.5)
    assert lk["timing_ps"]["w2_fall"] == pytest.approx(0.0, abs=0.5)


def test_lookup_missing_key_fails():
    bits = np.array([0, 1] * 60)                     # alternating: most keys never occur
    t, v = synthetic_record(bits, 1e-9)
    with pytest.raises(driver.DriverError):
        driver.build_lookup(t, v, bits, 1e-9, 4, 110)


def test_lookup_inverted_record_fails():
    from model import drivertran
    bits, first, stop = drivertran.pattern_bits()
    t, v = synthetic_record(bits, 1e-9)
    with pytest.raises(driver.DriverError):
        driver.build_lookup(t, -v, bits, 1e-9, first, stop)


def test_steady_ratio_of_ideal_legs():
    # legs as ideal resistors (four legs 400 ohm): r_k = 1 - 2 k / 32 exactly, so a factor 2 on k
    # or a swapped tap is caught; legs more resistive with more voltage across raise r_k
    from model.replica import ReplicaModel
    conds = {"corner": (1.8, 27), "vdd_lo": (1.71, 27), "vdd_hi": (1.89, 27), "t_hi": (1.8, 100)}
    flat = {side: {n: (lambda code, u: 400.0 + 0 * u) for n in conds} for side in ("pu", "pd")}
    m = ReplicaModel(conds, flat, {n: 0.5 for n in conds}, None, "resistors")
    for k in (0, 2, 8, 15):
        assert driver.steady_ratio(m, 1.8, 27, (10, 10), k, 100.0) == pytest.approx(1 - 2 * k / 32, abs=1e-9)
    rising = {side: {n: (lambda code, u: 400.0 * (1 + 0.1 * u)) for n in conds} for side in ("pu", "pd")}
    m2 = ReplicaModel(conds, rising, {n: 0.5 for n in conds}, None, "nonlinear")
    assert driver.steady_ratio(m2, 1.8, 27, (10, 10), 8, 100.0) > 0.5
    with pytest.raises(driver.DriverError):
        driver.steady_ratio(m, 1.8, 27, (10, 10), 16, 100.0)


def test_move_pad_filter_identity_and_direction():
    f = np.array([1e8, 1e9])
    zs = np.array([100.0, 100.0])
    same = link.move_pad_filter(f, zs, np.array([100.0, 90.0]), np.array([100.0, 90.0]), 6)
    assert np.allclose(same, 1.0)
    up = link.move_pad_filter(f, zs, np.array([100.0, 100.0]), np.array([120.0, 120.0]), 6)
    # a larger load impedance takes a larger share of the source: 120 / 220 over 100 / 200
    assert up[1] == pytest.approx((120 / 220) / (100 / 200))


@pytest.mark.parametrize("parts", [1, 2, 4])
def test_parts_hold_every_key_and_window_after_the_same_bits(parts):
    # every (key, window) of the lookup falls in the parts, each segment after the same eight
    # bits as in one record sending the cycle four times over, so that the parts' lookup is the
    # one record's; the stage's own split (drivertran.PARTS) is one of those checked here
    from model import drivertran
    assert drivertran.PARTS in (1, 2, 4)
    one, one_first, one_stop = drivertran.pattern_bits()
    seen = {}
    per = drivertran.REPEATS // parts
    for j, (bits, first, stop) in enumerate(drivertran.pattern_parts(parts)):
        assert first - drivertran.LEAD == per * j                # its first cycle's window
        assert stop - first == per * len(drivertran.CYCLE)
        for k in range(first, stop):
            seen.setdefault((driver.keys_of(bits, k), (k + 1) % 4, tuple(bits[k - 7:k + 2])), 0)
            seen[(driver.keys_of(bits, k), (k + 1) % 4, tuple(bits[k - 7:k + 2]))] += 1
    whole = {}
    for k in range(one_first, one_stop):
        key = (driver.keys_of(one, k), (k + 1) % 4, tuple(one[k - 7:k + 2]))
        whole[key] = whole.get(key, 0) + 1
    assert seen == whole
    assert {(key, w) for key, w, _ in seen} == {(key, w) for key in range(16) for w in range(4)}
    t0 = 1e-9
    records = [(*synthetic_record(bits, t0, rise=80e-12, window_late=8e-12), bits, first, stop)
               for bits, first, stop in drivertran.pattern_parts(parts)]
    t, v = synthetic_record(one, t0, rise=80e-12, window_late=8e-12)
    a = driver.build_lookup(t, v, one, t0, one_first, one_stop)
    b = driver.build_lookup_parts(records, t0)
    assert np.array_equal(a["counts"], b["counts"])
    assert b["d_pad"] == pytest.approx(a["d_pad"], abs=1e-15)
    # the same segments but for the record's 1 ps grid, sampled at other places in each part
    assert np.max(np.abs(a["seg"] - b["seg"])) < 1e-4
    if parts == 1:
        # one part is the one record itself
        assert np.array_equal(drivertran.pattern_parts(1)[0][0], one)
        assert np.array_equal(a["seg"], b["seg"])
    else:
        with pytest.raises(driver.DriverError):
            driver.build_lookup_parts(records[:1], t0)              # a window's keys missing
    with pytest.raises(ValueError):
        drivertran.part_bits(0, parts=3)
