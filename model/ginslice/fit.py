# ==============================================================================
# fit.py  Rational transfer functions fitted to block responses
# ==============================================================================
import numpy as np

from ginslice import MeasureError, datafile
from ginslice.response import MIDBAND, decibels, first_fall

ITERATIONS = 20
COEFFICIENT_CHANGE = 1e-12
TOLERANCE = 0.05
POLE_SEPARATION = 1e-6
IMAGINARY_PART = 1e-9
CUTOFF_LIMIT = 100e9
CUTOFF_POINTS_PER_DECADE = 2000


# ------------------------------------------------------------------------------
# Transfer function
# ------------------------------------------------------------------------------
class Rational:
    """H(s) = gain * prod(s - zeros) / prod(s - poles), s in rad/s."""

    def __init__(self, zeros, poles, gain):
        self.zeros = np.atleast_1d(np.asarray(zeros, dtype=complex))
        self.poles = np.atleast_1d(np.asarray(poles, dtype=complex))
        self.gain = float(gain)
        self.error = None

    def __repr__(self):
        return f"Rational(zeros={self.zeros!r}, poles={self.poles!r}, gain={self.gain!r})"

    def __mul__(self, other):
        if not isinstance(other, Rational):
            return NotImplemented
        return Rational(np.concatenate((self.zeros, other.zeros)),
                        np.concatenate((self.poles, other.poles)), self.gain * other.gain)

    def scaled(self, factor):
        return Rational(self.zeros, self.poles, self.gain * factor)

    def response(self, frequency):
        """Complex H(j 2 pi f) for frequencies in Hz."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)[..., np.newaxis]
        return self.gain * np.prod(s - self.zeros, axis=-1) / np.prod(s - self.poles, axis=-1)

    @property
    def dc_gain(self):
        if np.any(self.zeros == 0):
            return 0.0
        if np.any(self.poles == 0):
            raise MeasureError("pole at the origin: no DC gain")
        return self.response(0.0).real

    # --------------------------------------------------------------------------
    # Time domain
    # --------------------------------------------------------------------------
    def residues(self):
        """Residues of H(s) at its poles, for a strictly proper H with distinct poles."""
        if len(self.poles) <= len(self.zeros):
            raise MeasureError(f"{len(self.zeros)} zeros and {len(self.poles)} poles: "
                               "H is not strictly proper")
        if np.any(self.poles == 0):
            raise MeasureError("pole at the origin: the step response is unbounded")
        spacing = np.abs(self.poles[:, np.newaxis] - self.poles)
        size = np.maximum(np.abs(self.poles[:, np.newaxis]), np.abs(self.poles))
        np.fill_diagonal(spacing, np.inf)
        if np.any(spacing <= POLE_SEPARATION * size):
            raise MeasureError("repeated pole: no partial fractions of distinct poles")

        difference = self.poles[:, np.newaxis] - self.poles
        np.fill_diagonal(difference, 1.0)
        numerator = np.prod(self.poles[:, np.newaxis] - self.zeros, axis=1)
        return self.gain * numerator / np.prod(difference, axis=1)

    def step_response(self, time):
        """Exact unit step response, zero before t = 0."""
        time = np.asarray(time, dtype=float)
        terms = self.residues() / self.poles
        after = np.maximum(time, 0.0)[..., np.newaxis]
        step = self.dc_gain + np.sum(terms * np.exp(self.poles * after), axis=-1)

        scale = abs(self.dc_gain) + np.sum(np.abs(terms))
        if np.any(np.abs(step.imag) > IMAGINARY_PART * scale):
            raise MeasureError("step response not real: poles or zeros without their conjugates")
        return np.where(time >= 0, step.real, 0.0)

    def pulse_response(self, width, time):
        """Response to a unit rectangular pulse of the given width in s."""
        if not width > 0:
            raise MeasureError(f"pulse width {width:.4g} s is not positive")
        time = np.asarray(time, dtype=float)
        return self.step_response(time) - self.step_response(time - width)

    # --------------------------------------------------------------------------
    # Frequency figures
    # --------------------------------------------------------------------------
    def upper_cutoff(self, reference=MIDBAND):
        """Frequency above reference where |H| first falls 3 dB under its value there."""
        if not 0 < reference < CUTOFF_LIMIT:
            raise MeasureError(f"reference {reference:.4g} Hz outside 0 to {CUTOFF_LIMIT:.4g} Hz")
        decades = np.log10(CUTOFF_LIMIT / reference)
        count = int(np.ceil(decades * CUTOFF_POINTS_PER_DECADE)) + 1
        log_frequency = np.linspace(np.log10(reference), np.log10(CUTOFF_LIMIT), count)
        level = decibels(np.abs(self.response(10**log_frequency)))

        # first_fall is the search that response.upper_cutoff runs from its
        # fixed midband; called directly it starts from any reference.
        crossing = first_fall(log_frequency, level, level[0] - 3)
        if crossing is None:
            raise MeasureError(f"no -3 dB point below {CUTOFF_LIMIT:.4g} Hz")
        return 10**crossing


# ------------------------------------------------------------------------------
# Sanathanan-Koerner fit
# ------------------------------------------------------------------------------
def fit(frequency, response, zeros, poles, weight=None, tolerance=TOLERANCE):
    """Rational of the given orders fitted to a DC-coupled complex response.

    The least-squares problem is linear in N - H D, so each pass divides by
    |H D| of the previous denominator and the error it minimises becomes the
    relative error (N/D - H)/H. Extra weights multiply that relative weight.
    """
    if zeros < 0 or poles < 0:
        raise ValueError("orders must not be negative")
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    weight = np.ones_like(frequency) if weight is None else np.asarray(weight, dtype=float)
    check_data(frequency, response, weight, zeros + 1 + poles)

    # Normalised s
    scale = np.sqrt(frequency[0] * frequency[-1])
    s = 1j * frequency / scale
    numerator_powers = s[:, np.newaxis] ** np.arange(zeros + 1)
    denominator_powers = s[:, np.newaxis] ** np.arange(1, poles + 1)
    basis = np.hstack((numerator_powers, -response[:, np.newaxis] * denominator_powers))

    # Iteration
    coefficients = np.zeros(zeros + 1 + poles)
    denominator = np.ones_like(s)
    for _ in range(ITERATIONS):
        row_weight = weight / np.abs(response * denominator)
        matrix = basis * row_weight[:, np.newaxis]
        matrix = np.vstack((matrix.real, matrix.imag))
        target = response * row_weight
        target = np.concatenate((target.real, target.imag))

        # Columns are brought to unit norm first, since powers of s span many
        # decades over a wide band.
        norms = np.linalg.norm(matrix, axis=0)
        norms[norms == 0] = 1.0
        solution = np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms

        change = np.max(np.abs(solution - coefficients)) / max(np.max(np.abs(solution)), 1e-300)
        coefficients = solution
        denominator = 1 + denominator_powers @ coefficients[zeros + 1:]
        if change < COEFFICIENT_CHANGE:
            break

    rational = from_coefficients(coefficients[:zeros + 1],
                                 np.concatenate(([1.0], coefficients[zeros + 1:])),
                                 2 * np.pi * scale)
    if np.any(rational.poles.real >= 0):
        raise MeasureError("fitted pole not in the left half-plane")
    rational.error = np.max(np.abs(rational.response(frequency) / response - 1))
    if rational.error > tolerance:
        raise MeasureError(f"fit with {zeros} zeros and {poles} poles misses the data by "
                           f"{rational.error:.3g}, more than {tolerance:.3g}")
    return rational


def check_data(frequency, response, weight, unknowns):
    if frequency.ndim != 1 or response.shape != frequency.shape or weight.shape != frequency.shape:
        raise MeasureError("frequency, response and weight differ in length")
    if len(frequency) < unknowns:
        raise MeasureError(f"{len(frequency)} points for {unknowns} unknowns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))
            and np.all(np.isfinite(weight))):
        raise MeasureError("NaN or infinite value in the data")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency not positive and increasing")
    if np.any(response == 0):
        raise MeasureError("response zero: no relative error")
    if np.any(weight < 0) or not np.any(weight > 0):
        raise MeasureError("weights negative or all zero")


def from_coefficients(numerator, denominator, angular_scale):
    """Rational in rad/s from ascending coefficients in s / angular_scale."""
    numerator = np.trim_zeros(numerator, "b")
    denominator = np.trim_zeros(denominator, "b")
    if len(numerator) == 0:
        raise MeasureError("fitted numerator is zero")
    zeros = np.roots(numerator[::-1]) * angular_scale
    poles = np.roots(denominator[::-1]) * angular_scale
    order_excess = (len(denominator) - 1) - (len(numerator) - 1)
    gain = numerator[-1] / denominator[-1] * angular_scale**order_excess
    return Rational(zeros, poles, gain)


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------
def read_response(path, real="zre", imag="zim"):
    """Frequency and complex response from a wrdata table."""
    data = datafile.read(path, [real, imag], scale="frequency")
    return data["frequency"], data[real] + 1j * data[imag]
