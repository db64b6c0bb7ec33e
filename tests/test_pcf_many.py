# Equations over many candidates at once, against one at a time

import math

import numpy as np
import pytest

from boxsizer import pcf


def random_values(count, seed):
    rng = np.random.default_rng(seed)
    return dict(
        gm1=rng.uniform(0.5e-3, 3e-3, count), r1=rng.uniform(3e3, 30e3, count) * rng.choice([1, 1, 1, -1], count),
        c1=rng.uniform(50e-15, 300e-15, count), gm5=rng.uniform(50e-6, 400e-6, count),
        r2=rng.uniform(0.5e6, 5e6, count), c2=rng.uniform(0.2e-12, 2e-12, count), cc=rng.uniform(0.3e-12, 1.5e-12, count),
        cload=rng.choice([5e-12, 50e-12], count), cascode_pole=rng.uniform(1e9, 2e10, count))


def test_many_agree_with_one_at_a_time():
    values = random_values(300, 1)
    numerators, denominators = pcf.polynomials_many(**values)
    gbw, margin = pcf.loop_figures_many(numerators, denominators)
    print(f"300 random cases, {int(np.sum(values['r1'] < 0))} with R1 negative")
    for index in range(300):
        one = {name: float(value[index]) for name, value in values.items()}
        numerator, denominator = pcf.polynomials(**one)
        assert numerators[index] == pytest.approx(numerator)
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
