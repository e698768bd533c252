import math

import numpy as np

from .trim import DEFAULT_PAIR, KELVIN, TAP_GAIN, TAP_NOMINAL, curve, r0_design


def typical_b(peak_c=40.0, peak_v=1.200, curvature=-0.7e-6, r0_ohm=None):
    """b coefficients whose curve at r0_ohm peaks at peak_c and peak_v with the given d2V/dT2 in V/K^2.

    The 1/R0 and ln R0 terms follow the core's equations with R4 = 129 kohm and
    R1 = 115 kohm, scaled so that one R0 code moves the inflection by about 3.6 C.
    C0 and C2 get small R0 terms of their own, so that every b_ij is non-zero.
    """
    if r0_ohm is None:
        r0_ohm = r0_design(DEFAULT_PAIR[0])
    peak_k = peak_c + KELVIN
    b = np.array([[0.0, 2.0, -1.0e-3],
                  [0.0, 26.2, -9.7e-5],
                  [0.0, 0.05, 2.0e-6]])

    c2 = curvature * peak_k
    c1 = -c2 * (math.log(peak_k) + 1.0)
    c0 = peak_v + c2 * peak_k
    for row, value in zip(b, (c0, c1, c2)):
        row[0] = value - row[1] / r0_ohm - row[2] * math.log(r0_ohm)
    return b


class SyntheticReference:
    """Measurement object with vref = (1 + (tap - 1024)*gain) * (C0 + C1*T + C2*T*ln T + offset[code])."""

    def __init__(self, b=None, tap_gain=TAP_GAIN, offsets=None):
        self.b = np.array(typical_b() if b is None else b, dtype=float)
        self.tap_gain = tap_gain
        self.offsets = dict(offsets or {})
        self.calls = 0

    def coefficients(self, r0_code):
        r0_ohm = r0_design(r0_code)
        return self.b[:, 0] + self.b[:, 1] / r0_ohm + self.b[:, 2] * math.log(r0_ohm)

    def level(self, r0_code, temp_c):
        return float(curve(self.coefficients(r0_code), temp_c)) + self.offsets.get(r0_code, 0.0)

    def scale(self, tap_position):
        return 1.0 + (tap_position - TAP_NOMINAL) * self.tap_gain

    def vref(self, r0_code, tap_code, temp_c):
        self.calls += 1
        return self.scale(tap_code) * self.level(r0_code, temp_c)

    def position_for(self, r0_code, temp_c, volts):
        """Unrounded tap position at which the curve of r0_code passes through volts at temp_c."""
        return TAP_NOMINAL + (volts / self.level(r0_code, temp_c) - 1.0) / self.tap_gain
