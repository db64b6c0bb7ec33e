# Equations of pcf_ota

import functools
import inspect
import math
import re
from dataclasses import dataclass, fields

import numpy as np


class PcfError(ValueError):
    """A small-signal value that is missing, not a number, not finite or out of its range."""


# Names of values that can't be negative: conductances, transconductances and capacitances
NON_NEGATIVE = re.compile(r"(gm|gmb|gds)\w*|c\d|cc|cload|cgs\w*|cgd\w*|cdb\w*")


def _number(name, value):
    if isinstance(value, np.ndarray):
        return _array(name, value)
    if value is None:
        raise PcfError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise PcfError(f"{name} is not a number: {value!r}")
    number = float(value)

    # Only the cascode pole may be infinite, which leaves the cascode node out
    if not math.isfinite(number) and not (name == "cascode_pole" and number == math.inf):
        raise PcfError(f"{name} is not finite: {value!r}")

    # Resistances, gains and poles carry a sign, because mismatch can turn R1 and R2 negative
    if NON_NEGATIVE.fullmatch(name) and number < 0:
        raise PcfError(f"{name} is negative: {value!r}")
    return number


def _array(name, value):
    if value.dtype.kind not in "fiu":
        raise PcfError(f"{name} is not an array of numbers")
    array = value.astype(float)
    infinite = np.isinf(array) & (array > 0) if name == "cascode_pole" else np.zeros(array.shape, dtype=bool)
    if not np.all(np.isfinite(array) | infinite):
        raise PcfError(f"{name} holds a value that is not finite")
    if NON_NEGATIVE.fullmatch(name) and np.any(array < 0):
        raise PcfError(f"{name} holds a negative value")
    return array


def checked(function):
    """Turn a missing, non-numeric, non-finite or negative argument into PcfError, named."""
    signature = inspect.signature(function)

    @functools.wraps(function)
    def wrapper(*args, **kwargs):
        try:
            bound = signature.bind(*args, **kwargs)
        except TypeError as error:
            raise PcfError(f"{function.__name__}: {error}") from None
        bound.apply_defaults()
        values = {name: _number(name, value) for name, value in bound.arguments.items()}
        return function(**values)

    return wrapper


# Output resistance of each stage, (1), (2), (11) and (12)

@checked
def r1(gds1, gds3a, gds3b, gm3a, gm3b):
    """First-stage output resistance with the load mismatch term gm3a - gm3b, (1)."""
    conductance = gds1 + gds3a + gds3b + gm3a - gm3b
    if np.any(conductance == 0):
        raise PcfError("R1 is infinite, because gm3b cancels the other conductances of (1)")
    return 1 / conductance


@checked
def r1_nominal(gds1, gds3a):
    """First-stage output resistance with equal loads, ro1 || ro3a/2, (11)."""
    return 1 / (gds1 + 2 * gds3a)


@checked
def cascode_resistance(gds5, gm7, gmb7, gds7):
    """Resistance into the drain of M7, ro7 + ro5 (1 + (gm7 + gmb7) ro7), the cascode term of (2) and (12)."""
    if np.any(gds5 == 0) or np.any(gds7 == 0):
        raise PcfError("gds5 and gds7 must be above zero for a finite cascode resistance")
    return 1 / gds7 + (1 + (gm7 + gmb7) / gds7) / gds5


@checked
def r2(gds5, gm7, gmb7, gds7, gds9a, gds9b, gm9a, gm9b):
    """Second-stage output resistance with the load mismatch term gm9a - gm9b, (2)."""
    conductance = 1 / cascode_resistance(gds5, gm7, gmb7, gds7) + gds9a + gds9b + gm9a - gm9b
    if np.any(conductance == 0):
        raise PcfError("R2 is infinite, because gm9b cancels the other conductances of (2)")
    return 1 / conductance


@checked
def r2_nominal(gds5, gm7, gmb7, gds7, gds9a):
    """Second-stage output resistance with equal loads, ro9a/2 || cascode, (12)."""
    return 1 / (2 * gds9a + 1 / cascode_resistance(gds5, gm7, gmb7, gds7))


@checked
def cascode_pole(gm7, gmb7, c3):
    """Pole of the cascode node N3, (gm7 + gmb7)/C3 in rad/s, infinite where C3 is zero."""
    if isinstance(c3, np.ndarray):
        return np.where(c3 > 0, (gm7 + gmb7) / np.where(c3 > 0, c3, 1.0), np.inf)
    return math.inf if c3 == 0 else (gm7 + gmb7) / c3


# Node capacitances, (8) to (10)

@checked
def c1(cgs3a, cdb3a, cgs3b, cdb3b, cgd3b, cgs5, cgd5, cdb1, cgd1, n3_gain=-1.0):
    """Capacitance at N1 from (8), with M4b the same as M3b.

    The gain from N2 to N1 is -1 in differential mode, and the gain from the
    input to N1 is taken as infinite. n3_gain is Ab, the gain from N1 to N3,
    which the paper takes as -1. With equal load halves this is (9).
    """
    load = cgs3a + cdb3a + cdb3b + cgs3b + 4 * cgd3b
    return load + cgs5 + (1 - n3_gain) * cgd5 + cdb1 + cgd1


@checked
def c2(cgs9a, cdb9a, cgs9b, cdb9b, cgd9b, cdb7, cgd7):
    """Capacitance at OUTP from (10), with M10b the same as M9b."""
    return cgs9a + cdb9a + cgs9b + cdb9b + 4 * cgd9b + cdb7 + cgd7


# Low-frequency gains, (3), (5), (6) and (7)

@checked
def dc_gain(gm1, r1, gm5, r2):
    """Signed differential DC gain gm1 R1 gm5 R2, (3) with R1 and R2 from (1) and (2)."""
    return gm1 * r1 * gm5 * r2


@checked
def cm_gain(gm1, gmb1, gds1, gm3a, gds_tail1, gm5, gmb5, gds5, gm9a, gds_tail2):
    """Common-mode gain from the inputs to each output, (5)."""
    # Multiplied through by rOt, so that an ideal tail gives zero
    first = (gm1 / (2 * gm3a)) * gds_tail1 / (gds_tail1 + 2 * gds1 + 2 * (gm1 + gmb1))
    second = (gm5 / (2 * gm9a)) * gds_tail2 / (gds_tail2 + 2 * gds5 + 2 * (gm5 + gmb5))
    return first * second


@checked
def psrr_plus(gain, common_mode_gain, resistance_m7, gm9a):
    """PSRR+ as the differential gain over the supply gain of (6), (7)."""
    supply_gain = -common_mode_gain + resistance_m7 / (resistance_m7 + 1 / (2 * gm9a))
    return gain / supply_gain


# Coefficients, poles, zero and bound, (16) to (25)

@checked
def net_output_capacitance(c2, cload, cc, gm5, r1):
    """C2 + CL + Cc (1 - gm5 R1), the bracket of (17), (22) and (23)."""
    return c2 + cload + cc * (1 - gm5 * r1)


@checked
def alpha(gm5, r1, c1, r2, c2, cc, cload):
    """Coefficient of s in the denominator of (16), (17)."""
    return r2 * net_output_capacitance(c2, cload, cc, gm5, r1) + (cc + c1) * r1


@checked
def beta(r1, c1, r2, c2, cc, cload):
    """Coefficient of s squared in the denominator of (16), (18)."""
    return r1 * r2 * ((c2 + cload) * (c1 + cc) + c1 * cc)


@checked
def zero(gm5, cc):
    """Location of the left-half-plane zero, -gm5/Cc in rad/s."""
    if cc == 0:
        raise PcfError("cc must be above zero for a finite zero")
    return -gm5 / cc


@checked
def p1(gm5, r1, r2, c2, cc, cload):
    """Location of the dominant pole in rad/s, (22). It is negative in the left half plane."""
    return -1 / (r2 * net_output_capacitance(c2, cload, cc, gm5, r1))


@checked
def p2(gm5, r1, c1, r2, c2, cc, cload):
    """Location of the non-dominant pole in rad/s, -alpha/beta, the first form of (25)."""
    return -alpha(gm5, r1, c1, r2, c2, cc, cload) / beta(r1, c1, r2, c2, cc, cload)


@checked
def stability_slack(c2, cload, cc, gm5, r1):
    """Left side less right side of bound (24), (C2 + CL)/Cc - (gm5 R1 - 1). The bound is met above zero."""
    if np.any(cc == 0):
        raise PcfError("cc must be above zero for bound (24)")
    return (c2 + cload) / cc - (gm5 * r1 - 1)


def meets_bound(c2, cload, cc, gm5, r1):
    """True where bound (24) holds."""
    return stability_slack(c2, cload, cc, gm5, r1) > 0


# Transfer function (16) with the cascode node

@checked
def polynomials(gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole=math.inf, input_delay=0.0, driver_delay=0.0):
    """Numerator and denominator of (16) in ascending powers of s, with the cascode node added.

    The cascode node N3 delays the current of M5 by 1/(1 + s tau), tau being
    1/cascode_pole, but the current fed back through Cc bypasses it. So gm5 is
    replaced by gm5/(1 + s tau) in node equation (14), which gives
    N(s) = A0 (1 + (s/z)(1 + s tau)) and
    D(s) = (1 + s tau)(1 + alpha s + beta s^2) + tau gm5 R1 R2 Cc s^2,
    with z = gm5/Cc. With no cascode pole this is exactly (16).

    input_delay and driver_delay are the transcapacitances of M1 and M5 over their gm (Cdg/gm).
    The drain current of each then follows gm (1 - s Cdg/gm), a right-half-plane zero that
    (16) leaves out. Both default to zero, which gives the form above.
    """
    numerator, denominator = coefficients(gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole, input_delay, driver_delay)
    return np.trim_zeros(np.array(numerator), "b"), np.trim_zeros(np.array(denominator), "b")


def coefficients(gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole, input_delay=0.0, driver_delay=0.0):
    """Coefficients of the numerator and denominator of (16) with the cascode node, as lists."""
    if np.any(np.asarray(cascode_pole) <= 0):
        raise PcfError(f"cascode_pole must be above zero, not {cascode_pole!r}")
    if np.any(np.asarray(gm5) == 0):
        raise PcfError("gm5 must be above zero")
    if np.any(np.asarray(input_delay) < 0) or np.any(np.asarray(driver_delay) < 0):
        raise PcfError("input_delay and driver_delay can't be negative")
    tau = 1 / cascode_pole
    gain = dc_gain(gm1, r1, gm5, r2)
    a = alpha(gm5, r1, c1, r2, c2, cc, cload)
    b = beta(r1, c1, r2, c2, cc, cload)

    # gm5 (1 - s t5)/(1 + s tau) in place of gm5 in (14), multiplied through by (1 + s tau)
    numerator = [gain, gain * (cc / gm5 - driver_delay), gain * tau * cc / gm5, 0.0 * gain]
    denominator = [1.0 + 0 * a, a + tau, b + tau * a + tau * gm5 * r1 * r2 * cc + gm5 * r1 * r2 * cc * driver_delay, tau * b]

    # gm1 (1 - s t1) scales the whole gain
    numerator = [numerator[0]] + [numerator[i] - input_delay * numerator[i - 1] for i in range(1, 4)]
    return numerator, denominator


def transfer(s, gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole=math.inf, input_delay=0.0, driver_delay=0.0):
    """Differential gain Vod/Vid at the complex frequency s in rad/s, (16) with the cascode node."""
    numerator, denominator = polynomials(gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole, input_delay, driver_delay)
    s = np.asarray(s, dtype=complex)
    return np.polynomial.polynomial.polyval(s, numerator) / np.polynomial.polynomial.polyval(s, denominator)


# Unity-gain crossings of a rational gain

def unity_crossings(numerator, denominator):
    """Every angular frequency at which |N(jw)/D(jw)| crosses 1, rising or falling, in ascending order.

    Returns (omega, falling) pairs. The crossings are the positive roots of
    |N(jw)|^2 - |D(jw)|^2, a polynomial in w squared, solved after scaling w so
    that the coefficients stay well conditioned.
    """
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    if not (np.all(np.isfinite(numerator)) and np.all(np.isfinite(denominator))):
        raise PcfError("the transfer function has a coefficient that is not finite")
    if not numerator.size or numerator[0] == 0 or not denominator.size or denominator[0] == 0:
        raise PcfError("the transfer function has no finite, nonzero DC gain")

    # Scale omega by the geometric mean of the root magnitudes
    magnitudes = [abs(root) for root in np.concatenate([np.roots(numerator[::-1]), np.roots(denominator[::-1])])]
    scale = math.exp(np.mean(np.log(magnitudes))) if magnitudes else 1.0
    powers = scale ** np.arange(max(len(numerator), len(denominator)))
    scaled_numerator = numerator * powers[:len(numerator)]
    scaled_denominator = denominator * powers[:len(denominator)]

    # Square magnitudes as polynomials in x = omega/scale
    def squared(coefficients):
        along_axis = coefficients * (1j) ** np.arange(len(coefficients))
        return np.polynomial.polynomial.polymul(along_axis, np.conj(along_axis)).real

    difference = np.polynomial.polynomial.polysub(squared(scaled_numerator), squared(scaled_denominator))
    difference = difference[::2]
    difference = difference / np.max(np.abs(difference))
    crossings = []
    for root in np.roots(difference[::-1]):
        if abs(root.imag) > 1e-9 * abs(root) or root.real <= 0:
            continue

        # Classify by the slope of |N|^2 - |D|^2 in x squared
        slope = np.polynomial.polynomial.polyval(root.real, np.polynomial.polynomial.polyder(difference))
        crossings.append((scale * math.sqrt(root.real), slope < 0))
    return sorted(crossings)


def phase(numerator, denominator, omega):
    """Phase in degrees at omega, counted continuously from the low-frequency gain.

    Each first-order factor 1 - jw/r moves along a straight line from 1, so its
    principal angle is continuous for any root off the imaginary axis.
    """
    numerator = np.asarray(numerator, dtype=float)
    denominator = np.asarray(denominator, dtype=float)
    zeros = np.roots(numerator[::-1])
    poles = np.roots(denominator[::-1])
    turned = sum(np.angle(1 - 1j * omega / root) for root in zeros)
    turned -= sum(np.angle(1 - 1j * omega / root) for root in poles)
    return math.degrees(turned)


def loop_figures(numerator, denominator):
    """GBW in Hz and phase margin in degrees of a rational gain.

    GBW is the first falling crossing of unity, as the ac bench reads it. The
    margin is the least over every crossing, because a gain that comes back
    above unity can lose its margin there. An inverted gain (negative at DC)
    starts from positive feedback, so its margin is counted from zero, as in
    the ac bench.
    """
    crossings = unity_crossings(numerator, denominator)
    falling = [omega for omega, down in crossings if down]
    if not falling:
        raise PcfError(f"the gain never falls through unity (DC gain {numerator[0] / denominator[0]:.4g})")
    start = 180.0 if numerator[0] / denominator[0] > 0 else 0.0
    margin = min(start + phase(numerator, denominator, omega) for omega, _ in crossings)
    return falling[0] / (2 * math.pi), margin


# Small-signal values of one sizing at one corner

@dataclass(frozen=True)
class SmallSignal:
    """Small-signal values of pcf_ota at one corner, in siemens and farads.

    c3 is the capacitance at the cascode node N3. Zero leaves the cascode
    node out, as the paper does.
    """

    gm1: float = None
    gds1: float = None
    gm3a: float = None
    gds3a: float = None
    gm3b: float = None
    gds3b: float = None
    gm5: float = None
    gds5: float = None
    gm7: float = None
    gmb7: float = None
    gds7: float = None
    gm9a: float = None
    gds9a: float = None
    gm9b: float = None
    gds9b: float = None
    c1: float = None
    c2: float = None
    cc: float = None
    c3: float = None

    def __post_init__(self):
        for field in fields(self):
            object.__setattr__(self, field.name, _number(field.name, getattr(self, field.name)))

    @classmethod
    def from_mapping(cls, values):
        """Build from a mapping, refusing names that are not fields."""
        names = {field.name for field in fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise PcfError(f"unknown small-signal values: {', '.join(unknown)}")
        return cls(**values)

    @property
    def r1(self):
        return r1(self.gds1, self.gds3a, self.gds3b, self.gm3a, self.gm3b)

    @property
    def r2(self):
        return r2(self.gds5, self.gm7, self.gmb7, self.gds7, self.gds9a, self.gds9b, self.gm9a, self.gm9b)

    @property
    def cascode_pole(self):
        """(gm7 + gmb7)/C3 in rad/s, infinite where C3 is zero."""
        return cascode_pole(self.gm7, self.gmb7, self.c3)

    @property
    def dc_gain(self):
        return dc_gain(self.gm1, self.r1, self.gm5, self.r2)

    def stage(self, cload):
        """Arguments of the transfer-function helpers at the load cload."""
        return dict(gm1=self.gm1, r1=self.r1, c1=self.c1, gm5=self.gm5, r2=self.r2, c2=self.c2,
                    cc=self.cc, cload=cload)


def response(values, cload, frequency):
    """Complex differential gain at frequency in Hz (scalar or array), with the cascode node."""
    frequency = np.asarray(frequency, dtype=float)
    return transfer(2j * math.pi * frequency, cascode_pole=values.cascode_pole, **values.stage(cload))


def gbw(values, cload):
    """Unity-gain frequency in Hz from the full transfer function at the load cload."""
    return loop_figures(*polynomials(cascode_pole=values.cascode_pole, **values.stage(cload)))[0]


def phase_margin(values, cload):
    """Phase margin in degrees from the full transfer function at the load cload."""
    return loop_figures(*polynomials(cascode_pole=values.cascode_pole, **values.stage(cload)))[1]


def poles(values, cload):
    """Every pole of the full transfer function at the load cload, in rad/s."""
    _, denominator = polynomials(cascode_pole=values.cascode_pole, **values.stage(cload))
    return np.roots(denominator[::-1])


def is_stable(values, cload):
    """True where every pole of the full transfer function lies in the left half plane."""
    return bool(np.all(poles(values, cload).real < 0))


# Many candidates at once

def polynomials_many(gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole, input_delay=0.0, driver_delay=0.0):
    """Numerators (N, 4) and denominators (N, 4) of (16) with the cascode node, for arrays of values."""
    values = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in
                                   (gm1, r1, c1, gm5, r2, c2, cc, cload, cascode_pole, input_delay, driver_delay)))
    numerator, denominator = coefficients(*(np.array(v) for v in values))
    return np.stack(numerator, axis=-1), np.stack(denominator, axis=-1)


def roots_many(coefficients):
    """Roots of polynomials given in ascending powers along the last axis, as (N, degree) complex.

    Where the top coefficients are zero the degree drops, and the missing roots are infinite.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    degree = coefficients.shape[-1] - 1
    flat = coefficients.reshape(-1, degree + 1)
    roots = np.full((flat.shape[0], degree), np.inf, dtype=complex)
    nonzero = flat != 0
    effective = np.where(nonzero.any(axis=-1), degree - np.argmax(nonzero[:, ::-1], axis=-1), 0)
    for order in range(1, degree + 1):
        rows = np.nonzero(effective == order)[0]
        if not rows.size:
            continue
        companion = np.zeros((rows.size, order, order))
        companion[:, 0, :] = -flat[rows, order - 1::-1] / flat[rows, order, None]
        companion[:, np.arange(1, order), np.arange(order - 1)] = 1.0
        roots[rows, :order] = np.linalg.eigvals(companion)
    return roots.reshape(coefficients.shape[:-1] + (degree,))


def loop_figures_many(numerator, denominator):
    """GBW in Hz and phase margin in degrees for arrays of gains, as loop_figures reads them.

    A gain that never falls through unity gets a GBW of zero and a margin of -180 degrees.
    """
    numerator, denominator = np.asarray(numerator, dtype=float), np.asarray(denominator, dtype=float)
    numerator = np.concatenate([numerator, np.zeros(numerator.shape[:-1] + (4 - numerator.shape[-1],))], axis=-1)
    n0, n1, n2, n3 = (numerator[..., i] for i in range(4))
    d0, d1, d2, d3 = (denominator[..., i] for i in range(4))

    # |N(jw)|^2 - |D(jw)|^2 in u = (w/k)^2, with k near the crossing so the cubic is well conditioned
    k = np.abs(n0) / np.where(d1 > 0, d1, 1.0)
    k = np.where(np.isfinite(k) & (k > 0), k, 1.0)
    k2 = k ** 2
    cubic = np.stack([n0 ** 2 - d0 ** 2,
                      (n1 ** 2 - 2 * n0 * n2 - d1 ** 2 + 2 * d0 * d2) * k2,
                      (n2 ** 2 - 2 * n1 * n3 - d2 ** 2 + 2 * d1 * d3) * k2 ** 2,
                      (n3 ** 2 - d3 ** 2) * k2 ** 3], axis=-1)
    cubic = cubic / np.max(np.abs(cubic), axis=-1, keepdims=True)
    # Take only finite, positive, real roots. A cubic whose top coefficient is zero (no cascode
    # pole) has a root at infinity, which is no crossing.
    roots = roots_many(cubic)
    real = np.isfinite(roots) & (np.abs(roots.imag) <= 1e-9 * np.abs(roots))
    u = np.where(real & (roots.real > 0), roots.real, np.nan)
    with np.errstate(invalid="ignore"):
        slope = cubic[..., 1, None] + 2 * cubic[..., 2, None] * u + 3 * cubic[..., 3, None] * u ** 2
    omega = k[..., None] * np.sqrt(u)
    falling = np.where(slope < 0, omega, np.nan)
    with np.errstate(invalid="ignore"):
        gbw = np.where(np.all(np.isnan(falling), axis=-1), 0.0, np.nanmin(np.where(np.isnan(falling), np.inf, falling), axis=-1))

    # Phase at every crossing, counted from the low-frequency gain. Trailing zero coefficients
    # of the numerator give infinite roots, which turn no phase.
    zeros = roots_many(numerator)
    poles = roots_many(denominator)

    def phase_at(w):
        turned = np.sum(np.where(np.isfinite(zeros), np.angle(1 - 1j * w[..., None] / np.where(np.isfinite(zeros), zeros, 1.0)), 0.0), axis=-1)
        turned -= np.sum(np.angle(1 - 1j * w[..., None] / poles), axis=-1)
        return np.degrees(turned)

    start = np.where(n0 / d0 > 0, 180.0, 0.0)
    margins = np.stack([np.where(np.isnan(omega[..., i]), np.inf, start + phase_at(np.where(np.isnan(omega[..., i]), 0.0, omega[..., i])))
                        for i in range(omega.shape[-1])], axis=-1)
    margin = np.min(margins, axis=-1)
    margin = np.where(gbw > 0, margin, -180.0)
    return gbw / (2 * np.pi), margin
