import numpy as np

DEGREE = 3
FLOOR = 0.03  # V, below this the follower no longer sources the replica load


class LawError(Exception):
    pass


class Law:
    """VSSM(n) = a0 + a1 n + a2 n^2 + a3 n^3 over the codes where the follower regulates."""

    def __init__(self, coefficients, first, last):
        self.coefficients = [float(value) for value in coefficients]
        self.first = int(first)
        self.last = int(last)

    def __call__(self, code):
        code = np.asarray(code, float)
        return sum(a * code ** power for power, a in enumerate(self.coefficients))

    def to_dict(self):
        return {"coefficients": self.coefficients, "first": self.first, "last": self.last}

    @classmethod
    def from_dict(cls, data):
        return cls(data["coefficients"], data["first"], data["last"])


def regulating(vssm, floor=FLOOR):
    return np.asarray(vssm, float) > floor


def fit(codes, vssm, degree=DEGREE, floor=FLOOR):
    codes = np.asarray(codes, float)
    vssm = np.asarray(vssm, float)
    if codes.shape != vssm.shape or codes.ndim != 1:
        raise LawError("codes and rail levels differ in length")
    if not np.all(np.isfinite(vssm)):
        raise LawError("a rail level is not finite")
    inside = regulating(vssm, floor)
    if inside.sum() < degree + 3:
        raise LawError(f"only {int(inside.sum())} codes regulate, the law needs {degree + 3}")
    coefficients = np.polynomial.polynomial.polyfit(codes[inside], vssm[inside], degree)
    return Law(coefficients, codes[inside].min(), codes[inside].max())


def trimmed_code(codes, vssm, reference):
    """First code whose rail lies above the reference, as the search stops."""
    for code, level in zip(codes, vssm):
        if level > reference:
            return int(code)
    raise LawError(f"no code puts the rail above {1e3 * reference:.0f} mV")
