import math

import numpy as np

MIN_SAMPLES = 3


class MarginError(Exception):
    pass


class Line:
    """Margin against rail and supply:
    mu(V, VDD) = mu0 + mu1 (V - V0) + muS (VDD - VDD0)
    sigma(V, VDD) = s0 + s1 (V - V0) + sS (VDD - VDD0)
    """

    def __init__(self, vssm0, mean0, mean_slope, sigma0, sigma_slope, supply0,
                 mean_supply=0.0, sigma_supply=0.0):
        self.vssm0 = float(vssm0)
        self.mean0 = float(mean0)
        self.mean_slope = float(mean_slope)
        self.sigma0 = float(sigma0)
        self.sigma_slope = float(sigma_slope)
        self.supply0 = float(supply0)
        self.mean_supply = float(mean_supply)
        self.sigma_supply = float(sigma_supply)

    def mean(self, vssm, supply=None):
        supply = self.supply0 if supply is None else supply
        return (self.mean0 + self.mean_slope * (np.asarray(vssm, float) - self.vssm0)
                + self.mean_supply * (supply - self.supply0))

    def sigma(self, vssm, supply=None):
        supply = self.supply0 if supply is None else supply
        value = (self.sigma0 + self.sigma_slope * (np.asarray(vssm, float) - self.vssm0)
                 + self.sigma_supply * (supply - self.supply0))
        # A straight line can cross zero far from the fitted codes; sigma never does.
        return np.maximum(value, 1e-6)

    def to_dict(self):
        return dict(vars(self))

    @classmethod
    def from_dict(cls, data):
        return cls(**data)


def samples(values):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < MIN_SAMPLES:
        raise MarginError(f"{values.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise MarginError("a margin sample is not finite")
    return values


def fit(vssm_low, margins_low, vssm_high, margins_high, supply):
    """Straight line through the mean and the sigma of the samples at two rail levels."""
    low = samples(margins_low)
    high = samples(margins_high)
    span = float(vssm_high) - float(vssm_low)
    if not abs(span) > 1e-4:
        raise MarginError("the two codes give the same rail")
    mean_slope = (high.mean() - low.mean()) / span
    sigma_slope = (high.std(ddof=1) - low.std(ddof=1)) / span
    return Line(vssm_low, low.mean(), mean_slope, low.std(ddof=1), sigma_slope, supply)


def agreement(vssm_low, vssm_high, vssm_predicted, margins_low, margins_trim, margins_high):
    """Error of the mean margin predicted at the trimmed code against the mean of the same cells
    there, in percent, with its standard error from the paired samples.

    Cell by cell the line predicts (1 - t) w_low + t w_high, t = (V - V_low) / (V_high - V_low).
    """
    low = samples(margins_low)
    trim = samples(margins_trim)
    high = samples(margins_high)
    if not low.size == trim.size == high.size:
        raise MarginError("the samples at the three codes are not paired")
    span = float(vssm_high) - float(vssm_low)
    if not abs(span) > 1e-4:
        raise MarginError("the two codes give the same rail")
    t = (float(vssm_predicted) - float(vssm_low)) / span
    predicted = (1 - t) * low + t * high
    transistors = trim.mean()
    if not abs(transistors) > 0:
        raise MarginError("the mean margin at the trimmed code is zero")
    difference = predicted - trim
    error = 100 * float(difference.mean()) / transistors
    standard_error = 100 * float(difference.std(ddof=1)) / math.sqrt(difference.size) / abs(transistors)
    return float(predicted.mean()), error, standard_error
