# ---------------------------------------------------------------------------
#  statistics.py           sample sigma, its interval and moments
# ---------------------------------------------------------------------------

import math

import numpy as np
from scipy import stats


class StatisticsError(RuntimeError):
    pass


def _sample(values, least):
    sample = np.asarray(values, dtype=float)
    if sample.ndim != 1:
        raise StatisticsError(f"a sample must be one row of values, not shape {sample.shape}")
    if sample.size < least:
        raise StatisticsError(f"a sample of {sample.size} values is too small, at least {least}")
    if not np.all(np.isfinite(sample)):
        raise StatisticsError("a sample holds a value that is not finite")
    return sample


# ===========================================================================
#  Sigma and its interval
# ===========================================================================

def sample_sigma(values):
    return float(np.std(_sample(values, 2), ddof=1))


def sigma_interval_factors(count, confidence):
    # (n - 1) s² / sigma² is chi-square with n - 1 degrees of freedom.
    if count < 2:
        raise StatisticsError(f"an interval needs at least 2 samples, not {count}")
    if not 0.0 < confidence < 1.0:
        raise StatisticsError(f"confidence {confidence} is not between 0 and 1")
    freedom = count - 1
    tail = (1.0 - confidence) / 2.0
    low = math.sqrt(freedom / stats.chi2.ppf(1.0 - tail, freedom))
    high = math.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return low, high


# ===========================================================================
#  Moments
# ===========================================================================

def mean(values):
    return float(np.mean(_sample(values, 1)))


def skewness(values):
    # adjusted Fisher-Pearson coefficient G1
    sample = _sample(values, 3)
    if np.ptp(sample) == 0.0:
        raise StatisticsError("a sample with no spread has no skewness")
    return float(stats.skew(sample, bias=False))


# ===========================================================================
#  Proof criterion
# ===========================================================================

def bound_ns(sigma_mc_ns, share, floor_ps):
    return max(share * sigma_mc_ns, floor_ps * 1e-3)


def passes(sigma_pov_ns, sigma_mc_ns, share, floor_ps):
    return abs(sigma_pov_ns - sigma_mc_ns) <= bound_ns(sigma_mc_ns, share, floor_ps)
