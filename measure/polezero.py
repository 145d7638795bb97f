import numpy as np

from wrdata import MeasureError

FLOOR_DB = -20.0  # the fit reads the loop gain down to this level
ZEROS = 2
POLES = 3
ITERATIONS = 40
SCALE = 1e7  # Hz, keeps the polynomial columns near unity


class Roots:
    def __init__(self, zeros, poles, error_db, error_deg, top):
        self.zeros = zeros  # complex, in Hz as s / (2 pi); a left-half-plane root has a negative real part
        self.poles = poles
        self.error_db = error_db
        self.error_deg = error_deg
        self.top = top  # Hz, highest frequency fitted

    def figures(self):
        """p1, the next two poles as a pair (natural frequency and Q), and the nearest left-half-plane zero.

        A zero beyond the fitted band is not measured, and one that cancels a pole too closely for
        the fit to keep is lost; either leaves no z1, which is no fault.
        """
        poles = sorted(self.poles, key=abs)
        first, second, third = poles
        left = sorted((zero for zero in self.zeros if zero.real < 0 and abs(zero) <= self.top), key=abs)
        # second and third pole as one quadratic s^2 + b s + c
        b = -(second + third).real
        c = (second * third).real
        if b <= 0 or c <= 0:
            raise MeasureError("the fitted second and third poles are not both in the left half plane")
        result = {
            "p1_khz": abs(first) / 1e3,
            "p2_mhz": abs(second) / 1e6,
            "p3_mhz": abs(third) / 1e6,
            "p23_q": float(np.sqrt(c) / b),
        }
        if left:
            result["z1_mhz"] = abs(left[0]) / 1e6
        return result

    def detail(self):
        def text(root):
            plane = "lhp" if root.real < 0 else "rhp"
            if abs(root.imag) > 1e-6 * abs(root):
                return f"{-root.real / 1e6:.4g}{-root.imag / 1e6:+.4g}j MHz {plane}"
            return f"{abs(root) / 1e6:.4g} MHz {plane}"
        return (f"poles {', '.join(text(pole) for pole in sorted(self.poles, key=abs))}; "
                f"zeros {', '.join(text(zero) for zero in sorted(self.zeros, key=abs))}; "
                f"fit within {self.error_db:.2g} dB and {self.error_deg:.2g} deg up to {self.top / 1e6:.4g} MHz")


def fit(frequency, gain, zeros=ZEROS, poles=POLES, floor_db=FLOOR_DB):
    """Zeros and poles of a rational loop gain fitted to its response, by Sanathanan and Koerner.

    The denominator's constant term is one, so the DC gain sits in the numerator. Each pass
    divides by the last denominator, which weights every point alike in relative error.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise MeasureError("frequency and loop gain differ in shape")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies are not positive and increasing")
    magnitude_db = 20 * np.log10(np.maximum(np.abs(gain), 1e-300))
    below = np.flatnonzero(magnitude_db < floor_db)
    end = below[0] if below.size else frequency.size
    unknowns = zeros + 1 + poles
    if end < 2 * unknowns:
        raise MeasureError(f"{end} points above {floor_db:g} dB, fewer than twice the {unknowns} unknowns")
    f, measured = frequency[:end], gain[:end]

    s = 1j * f / SCALE
    weight = np.ones_like(measured)
    for _ in range(ITERATIONS):
        columns = [s**k for k in range(zeros + 1)] + [-measured * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = measured / weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.polyval(denominator[::-1], s)
    if not np.all(np.isfinite(solution)) or numerator[-1] == 0 or denominator[-1] == 0:
        raise MeasureError("the rational fit did not reach the stated order")

    model = np.polyval(numerator[::-1], s) / weight
    ratio = np.log(model / measured)
    return Roots(
        zeros=[complex(root) * SCALE for root in np.roots(numerator[::-1])],
        poles=[complex(root) * SCALE for root in np.roots(denominator[::-1])],
        error_db=float(np.max(np.abs(ratio.real)) * 20 / np.log(10)),
        error_deg=float(np.degrees(np.max(np.abs(ratio.imag)))),
        top=float(f[-1]),
    )
