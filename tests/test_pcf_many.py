# Equations over many candidates at once, against one at a time

import math

import numpy as np
import pytest

from boxsizer import pcf


def random_values(count, seed, delays=False):
    rng = np.random.default_rng(seed)
    extra = dict(input_delay=rng.uniform(0, 1e-10, count), driver_delay=rng.uniform(0, 1e-10, count)) if delays else {}
    return extra | dict(
        gm1=rng.uniform(0.5e-3, 3e-3, count), r1=rng.uniform(3e3, 30e3, count) * rng.choice([1, 1, 1, -1], count),
        c1=rng.uniform(50e-15, 300e-15, count), gm5=rng.uniform(50e-6, 400e-6, count),
        r2=rng.uniform(0.5e6, 5e6, count), c2=rng.uniform(0.2e-12, 2e-12, count), cc=rng.uniform(0.3e-12, 1.5e-12, count),
        cload=rng.choice([5e-12, 50e-12], count), cascode_pole=rng.uniform(1e9, 2e10, count))


@pytest.mark.parametrize("delays", [False, True])
def test_many_agree_with_one_at_a_time(delays):
    values = random_values(300, 1, delays)
    numerators, denominators = pcf.polynomials_many(**values)
    gbw, margin = pcf.loop_figures_many(numerators, denominators)
    print(f"300 random cases, {int(np.sum(values['r1'] < 0))} with R1 negative")
    for index in range(300):
        one = {name: float(value[index]) for name, value in values.items()}
        numerator, denominator = pcf.polynomials(**one)
        assert numerators[index][:len(numerator)] == pytest.approx(numerator)
        assert not np.any(numerators[index][len(numerator):])
        assert denominators[index] == pytest.approx(denominator)
        try:
            expected = pcf.loop_figures(numerator, denominator)
        except pcf.PcfError:
            expected = (0.0, -180.0)
        assert gbw[index] == pytest.approx(expected[0], rel=1e-6, abs=1e-3)
        assert margin[index] == pytest.approx(expected[1], abs=1e-4)


def test_gain_below_unity_has_no_crossing():
    gbw, margin = pcf.loop_figures_many(np.array([[0.5, 0.0, 0.0]]), np.array([[1.0, 1e-6, 0.0, 0.0]]))
    assert gbw[0] == 0.0 and margin[0] == -180.0


def test_many_refuses_values_that_are_not_finite():
    values = random_values(4, 2)
    values["c2"][2] = math.nan
    with pytest.raises(pcf.PcfError, match="c2 holds a value that is not finite"):
        pcf.polynomials_many(**values)
    values = random_values(4, 2)
    values["cc"][1] = -1e-12
    with pytest.raises(pcf.PcfError, match="cc holds a negative value"):
        pcf.polynomials_many(**values)


def test_roots_of_lower_degree():
    roots = pcf.roots_many(np.array([[2.0, -3.0, 1.0, 0.0], [-6.0, 11.0, -6.0, 1.0], [4.0, 2.0, 0.0, 0.0]]))
    assert sorted(roots[0][:2].real) == pytest.approx([1.0, 2.0]) and np.isinf(roots[0][2])
    assert sorted(roots[1].real) == pytest.approx([1.0, 2.0, 3.0])
    assert roots[2][0].real == pytest.approx(-2.0) and np.all(np.isinf(roots[2][1:]))


def test_transconductance_delays_against_the_node_equations():
    # Solve the three node equations of the differential half circuit directly, with the
    # drain currents of M1 and M5 taken as gm (1 - s Cdg/gm), and compare with the polynomials
    gm1, r1, c1, gm5, r2, c2, cc, cload, pole, t1, t5 = 1.5e-3, 16e3, 120e-15, 80e-6, 2e6, 0.5e-12, 0.24e-12, 5e-12, 2.1e9, 6e-11, 6e-11
    numerator, denominator = pcf.polynomials(gm1, r1, c1, gm5, r2, c2, cc, cload, pole, t1, t5)
    for frequency in np.logspace(3, 9, 10):
        s = 2j * np.pi * frequency
        drive = gm5 * (1 - s * t5) / (1 + s / pole)
        matrix = np.array([[1 / r1 + s * (c1 + cc), 0, s * cc],
                           [drive, 1, 0],
                           [s * cc, -1, 1 / r2 + s * (c2 + cload + cc)]], dtype=complex)
        v1, current, vo = np.linalg.solve(matrix, np.array([-gm1 * (1 - s * t1), 0, 0], dtype=complex))
        expected = vo / 1.0
        got = np.polynomial.polynomial.polyval(s, numerator) / np.polynomial.polynomial.polyval(s, denominator)
        print(f"{frequency:9.3g} Hz: {abs(got):.5g} against {abs(expected):.5g}")
        assert got == pytest.approx(expected, rel=1e-9)
