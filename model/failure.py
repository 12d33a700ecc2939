import math

import numpy as np
from scipy.stats import norm

LN10 = math.log(10)


def spread(line, vssm, error_sigma, supply=None):
    """sigma_total^2 = sigma(V)^2 + (dmu/dV sigma_e)^2: the cell's own spread with the rail's."""
    return np.hypot(line.sigma(vssm, supply), line.mean_slope * error_sigma)


def sigma_count(line, vssm, error_mean=0.0, error_sigma=0.0, supply=None):
    """Margin mean over its spread, n = mu(V + e) / sigma_total."""
    return line.mean(np.asarray(vssm, float) + error_mean, supply) / spread(line, vssm, error_sigma, supply)


def log10_tail(count):
    """log10 P(margin < 0) = log10 Q(n) for a Gaussian margin n sigma above zero."""
    return norm.logsf(np.asarray(count, float)) / LN10


def log10_sum(*values):
    """log10 of a sum of probabilities given as log10."""
    return np.logaddexp.reduce([np.asarray(value, float) * LN10 for value in values], axis=0) / LN10


def at_rail(write_lines, hold_line, vssm, error_mean, error_sigma, supply=None):
    """Sigma counts and log10 probabilities per bit at one rail level: a write fails if either
    value fails, and an unselected cell flips if its hold margin falls below zero."""
    writes = [float(sigma_count(line, vssm, error_mean, error_sigma, supply)) for line in write_lines]
    hold = float(sigma_count(hold_line, vssm, error_mean, error_sigma, supply))
    return {
        "write_fail_sigma": min(writes),
        "write_fail_log10": float(log10_sum(*[log10_tail(count) for count in writes])),
        "hold_fail_sigma": hold,
        "hold_fail_log10": float(log10_tail(hold)),
    }
