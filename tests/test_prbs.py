"""Tests of txlane.prbs: the generators against a bit-by-bit register, their periods, and words."""

import numpy as np
import pytest

from txlane.prbs import bits_from_words16, prbs7, prbs31, words16


def register_reference(n, order, tap, seed):
    """The register of the prbs module docstring, one step at a time."""
    state = [(seed >> i) & 1 for i in range(order)]  # state[i] = s[i], s[0] the newest
    out = []
    for _ in range(n):
        new = state[order - 1] ^ state[tap - 1]
        state = [new] + state[:-1]
        out.append(new)
    return out


def polynomial_mod_power(exponent, modulus):
    """x ** exponent mod modulus over GF(2), polynomials held as integers (bit i = x^i)."""
    degree = modulus.bit_length() - 1

    def times_mod(a, b):
        product = 0
        while b:
            if b & 1:
                product ^= a
            b >>= 1
            a <<= 1
            if a >> degree & 1:
                a ^= modulus
        return product

    result, base = 1, 0b10
    while exponent:
        if exponent & 1:
            result = times_mod(result, base)
        base = times_mod(base, base)
        exponent >>= 1
    return result


def test_prbs7_starts_as_derived_by_hand():
    # From all ones, s[6] XOR s[5] stays 0 until the first 0 reaches s[5], on the seventh step.
    assert list(prbs7(7)) == [0, 0, 0, 0, 0, 0, 1]


def test_prbs7_matches_register():
    assert list(prbs7(300)) == register_reference(300, 7, 6, 0x7F)
    assert list(prbs7(300, seed=0x15)) == register_reference(300, 7, 6, 0x15)


def test_prbs7_period_is_127():
    bits = prbs7(127 * 3)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for shift in range(1, 127):
        assert not np.array_equal(bits[:127], bits[shift:shift + 127]), shift


def test_prbs7_is_balanced_with_maximal_runs():
    one_period = prbs7(127)
    assert one_period.sum() == 64  # 64 ones, 63 zeros
    text = "".join(map(str, np.concatenate([one_period, one_period])))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_prbs31_starts_as_derived_by_hand():
    # From all ones, s[30] XOR s[27] stays 0 until the first 0 reaches s[27], on step 29.
    assert list(prbs31(29)) == [0] * 28 + [1]


def test_prbs31_matches_register():
    assert list(prbs31(2000)) == register_reference(2000, 31, 28, 0x7FFFFFFF)
    assert list(prbs31(2000, seed=0x1234567)) == register_reference(2000, 31, 28, 0x1234567)


def test_prbs31_obeys_its_recurrence_over_many_bits():
    bits = prbs31(200_000)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 0.01


@pytest.mark.parametrize("order, tap", [(7, 6), (31, 28)])
def test_polynomial_is_primitive(order, tap):
    """b[k] = b[k-n] ^ b[k-m] has characteristic polynomial x^n + x^(n-m) + 1 (the reciprocal of
    x^n + x^m + 1, of the same order). 2^n - 1 is prime for n = 7 and 31, so x^(2^n - 1) = 1 and
    x != 1 prove the order, hence the period, is 2^n - 1 (and the polynomial irreducible)."""
    modulus = (1 << order) | (1 << (order - tap)) | 1
    assert polynomial_mod_power(2**order - 1, modulus) == 1
    assert polynomial_mod_power(1, modulus) != 1


@pytest.mark.parametrize("generator, seed", [(prbs7, 0), (prbs7, 0x80), (prbs31, 0),
                                             (prbs31, 1 << 31)])
def test_bad_seed_fails(generator, seed):
    with pytest.raises(ValueError):
        generator(10, seed=seed)


def test_words16_bit_order():
    first_only = [1] + [0] * 15
    last_only = [0] * 15 + [1]
    assert words16(first_only + last_only) == [0x0001, 0x8000]
    assert words16([1, 1, 0, 0] + [0] * 12) == [0x0003]


def test_words16_round_trip():
    bits = prbs7(16 * 20)
    words = words16(bits)
    assert len(words) == 20 and all(0 <= w <= 0xFFFF for w in words)
    assert np.array_equal(bits_from_words16(words), bits)
    assert list(bits_from_words16([0x0001, 0x8000])) == [1] + [0] * 15 + [0] * 15 + [1]


@pytest.mark.parametrize("bits", [[1] * 15, [0] * 15 + [2]])
def test_words16_refuses_bad_bits(bits):
    with pytest.raises(ValueError):
        words16(bits)


@pytest.mark.parametrize("word", [-1, 0x10000])
def test_bits_from_words16_refuses_bad_word(word):
    with pytest.raises(ValueError):
        bits_from_words16([word])
