# Unity crossings of the loop figures against a frequency sweep

import math

import numpy as np
import pytest

from boxsizer import pcf

NAMES = ("gm1", "r1", "c1", "gm5", "r2", "c2", "cc", "cload")
CENTRE = dict(gm1=1e-3, r1=30e3, c1=0.2e-12, gm5=150e-6, r2=2e6, c2=0.3e-12, cc=1e-12, cload=5e-12)
SEED = 20261225


def log_uniform(rng, centre, count, low=0.3, high=3.0):
    return centre * np.exp(rng.uniform(math.log(low), math.log(high), count))


def population(count, seed, delays):
    """Small-signal sets spread log-uniformly from 0.3 to 3 times the centre values."""
    rng = np.random.default_rng(seed)
    values = {name: log_uniform(rng, CENTRE[name], count) for name in NAMES}
    if delays:
        values["input_delay"] = log_uniform(rng, 0.02e-9, count)
        values["driver_delay"] = log_uniform(rng, 0.05e-9, count)
    return values


def swept_figures(numerator, denominator, low=1.0, high=1e15, per_decade=100):
    """GBW in Hz and margin in degrees from a logarithmic sweep of the gain, each crossing refined by bisection.

    This reads the gain as a function of frequency only, so it shares nothing with the
    cubic in |N|^2 - |D|^2 that loop_figures_many solves.
    """
    def gain(omega):
        s = 1j * np.asarray(omega, dtype=float)
        return np.polynomial.polynomial.polyval(s, numerator) / np.polynomial.polynomial.polyval(s, denominator)

    # Sweep from DC, so that the unwrapped phase starts at the sign of the DC gain
    omega = np.concatenate([[0.0], np.logspace(math.log10(low), math.log10(high), int(per_decade * math.log10(high / low)) + 1)])
    response = gain(omega)
    turned = np.unwrap(np.angle(response))
    turned = turned - turned[0]
    above = np.abs(response) > 1.0
    start = 180.0 if numerator[0] / denominator[0] > 0 else 0.0

    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        lower, upper = omega[index], omega[index + 1]
        falling = above[index]
        for _ in range(80):
            middle = math.sqrt(lower * upper) if lower > 0 else upper / 2
            if (abs(gain(middle)) > 1.0) == falling:
                lower = middle
            else:
                upper = middle
        crossing = math.sqrt(lower * upper)

        # Carry the phase from the last swept point, a step too small to wrap
        step = np.angle(gain(crossing) / response[index])
        crossings.append((crossing, falling, start + math.degrees(turned[index] + step)))

    falling = [crossing for crossing, down, _ in crossings if down]
    if not falling:
        return 0.0, -180.0
    return falling[0] / (2 * math.pi), min(margin for _, _, margin in crossings)


@pytest.mark.parametrize("delays", [False, True])
def test_population_against_a_sweep(delays):
    count = 400
    values = population(count, SEED, delays)

    # Half the sets have no cascode pole, the other half one from 0.3 to 3 GHz
    rng = np.random.default_rng(SEED + 1)
    pole = 2 * math.pi * log_uniform(rng, 1e9, count)
    pole[: count // 2] = math.inf
    numerators, denominators = pcf.polynomials_many(**values, cascode_pole=pole)
    gbw, margin = pcf.loop_figures_many(numerators, denominators)

    worst_gbw = worst_margin = 0.0
    for index in range(count):
        expected_gbw, expected_margin = swept_figures(numerators[index], denominators[index])
        assert gbw[index] == pytest.approx(expected_gbw, rel=1e-3), f"set {index}: GBW"
        assert margin[index] == pytest.approx(expected_margin, abs=0.1), f"set {index}: margin"
        worst_gbw = max(worst_gbw, abs(gbw[index] / expected_gbw - 1))
        worst_margin = max(worst_margin, abs(margin[index] - expected_margin))
    print(f"{count} sets, delays {delays}: GBW within {100 * worst_gbw:.2g} %, margin within {worst_margin:.2g} degrees "
          f"of the sweep, least margin {margin.min():.1f} degrees")


@pytest.mark.parametrize("delays", [False, True])
def test_no_cascode_pole_equals_a_far_one(delays):
    # A pole at 1e16 rad/s turns no phase below a few GHz, so the figures must agree
    count = 400
    values = population(count, SEED, delays)
    none = pcf.loop_figures_many(*pcf.polynomials_many(**values, cascode_pole=np.full(count, math.inf)))
    far = pcf.loop_figures_many(*pcf.polynomials_many(**values, cascode_pole=np.full(count, 1e16)))
    print(f"delays {delays}: margins differ by {np.max(np.abs(none[1] - far[1])):.3g} degrees at most")
    assert none[0] == pytest.approx(far[0], rel=1e-6)
    assert none[1] == pytest.approx(far[1], abs=1e-3)


# Single cases that a random draw can miss

def never_unity():
    return np.array([0.5, 0.0, 0.0, 0.0]), np.array([1.0, 1e-6, 0.0, 0.0])


def two_falling():
    """10 (1 + s/20)^2 over (1 + s)(1 + s/200)(1 + s/2000): falls near 18 rad/s, rises near 23, falls near 1e4."""
    numerator = 10 * np.polynomial.polynomial.polypow([1.0, 1 / 20], 2)
    denominator = np.polynomial.polynomial.polyfromroots([-1.0, -200.0, -2000.0])
    denominator = denominator / denominator[0]
    return np.concatenate([numerator, [0.0]]), denominator


def top_coefficient_zero():
    """100 over (1 + s)(1 + s/1000), a denominator of degree 2 in the four-coefficient form."""
    return np.array([100.0, 0.0, 0.0, 0.0]), np.array([1.0, 1.001, 1e-3, 0.0])


def no_cascode_pole_high_margin():
    """A low R1 with C3 = 0, so the zero gm5/Cc lies below the crossing and the margin is above 90 degrees."""
    return pcf.polynomials(gm1=1e-3, r1=3e3, c1=0.2e-12, gm5=150e-6, r2=2e6, c2=0.3e-12, cc=1e-12, cload=5e-12)


def padded(numerator, denominator):
    return (np.concatenate([numerator, np.zeros(4 - len(numerator))])[None, :],
            np.concatenate([denominator, np.zeros(4 - len(denominator))])[None, :])


def test_gain_that_never_reaches_unity():
    gbw, margin = pcf.loop_figures_many(*padded(*never_unity()))
    print(f"never unity: GBW {gbw[0]} Hz, margin {margin[0]} degrees")
    assert gbw[0] == 0.0 and margin[0] == -180.0
    assert pcf.unity_crossings(*never_unity()) == []
    with pytest.raises(pcf.PcfError, match="never falls through unity"):
        pcf.loop_figures(*never_unity())


def test_gain_with_two_falling_crossings():
    numerator, denominator = two_falling()
    expected_gbw, expected_margin = swept_figures(numerator, denominator, low=1e-3, high=1e7)
    gbw, margin = pcf.loop_figures_many(*padded(numerator, denominator))
    crossings = pcf.unity_crossings(numerator, denominator)
    print(f"two falling: crossings {[(round(omega, 2), down) for omega, down in crossings]}, "
          f"margin {margin[0]:.3f} against {expected_margin:.3f} degrees")
    assert [down for _, down in crossings] == [True, False, True]
    assert gbw[0] == pytest.approx(expected_gbw, rel=1e-6)
    assert gbw[0] == pytest.approx(crossings[0][0] / (2 * math.pi), rel=1e-6)
    assert margin[0] == pytest.approx(expected_margin, abs=1e-3)
    assert pcf.loop_figures(numerator, denominator) == pytest.approx((expected_gbw, expected_margin), rel=1e-6, abs=1e-3)

    # The second falling crossing sets the margin here, not the first
    first = 180.0 + pcf.phase(numerator, denominator, crossings[0][0])
    assert margin[0] < first - 10


def test_top_coefficient_exactly_zero():
    numerator, denominator = top_coefficient_zero()
    expected_gbw, expected_margin = swept_figures(numerator, denominator, low=1e-3, high=1e9)
    gbw, margin = pcf.loop_figures_many(numerator[None, :], denominator[None, :])
    print(f"top coefficient zero: GBW {gbw[0]:.5g} Hz, margin {margin[0]:.4f} against {expected_margin:.4f} degrees")
    assert np.all(np.isfinite([gbw[0], margin[0]]))
    assert gbw[0] == pytest.approx(expected_gbw, rel=1e-6)
    assert margin[0] == pytest.approx(expected_margin, abs=1e-3)
    assert pcf.loop_figures(numerator, denominator) == pytest.approx((expected_gbw, expected_margin), rel=1e-6, abs=1e-3)
    assert all(math.isfinite(omega) for omega, _ in pcf.unity_crossings(numerator, denominator))


def test_no_cascode_pole_with_margin_above_90_degrees():
    numerator, denominator = no_cascode_pole_high_margin()
    expected_gbw, expected_margin = swept_figures(numerator, denominator)
    gbw, margin = pcf.loop_figures_many(*padded(numerator, denominator))
    print(f"C3 = 0: GBW {gbw[0] / 1e6:.3f} MHz, margin {margin[0]:.3f} against {expected_margin:.3f} degrees")
    assert expected_margin > 90
    assert gbw[0] == pytest.approx(expected_gbw, rel=1e-6)
    assert margin[0] == pytest.approx(expected_margin, abs=1e-3)
    assert pcf.loop_figures(numerator, denominator) == pytest.approx((expected_gbw, expected_margin), rel=1e-6, abs=1e-3)
