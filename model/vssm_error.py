import math

# Comparator rising threshold less the reference, mean and sigma in mV over 40 fixed-seed
# samples of the comparator bench (schematic, make mc). Mismatch runs only at the four extreme
# corners, so tt takes ff_hot's, the widest of them.
COMPARATOR_OFFSET_MV = {
    "ss_cold": (-0.2, 1.8),
    "sf_cold": (-0.3, 1.8),
    "fs_hot": (-0.2, 1.9),
    "ff_hot": (-0.6, 2.0),
    "tt": (-0.6, 2.0),
}


class VssmErrorError(Exception):
    pass


def offset(corner):
    if corner not in COMPARATOR_OFFSET_MV:
        raise VssmErrorError(f"no comparator offset for corner {corner}")
    mean, sigma = COMPARATOR_OFFSET_MV[corner]
    return 1e-3 * mean, 1e-3 * sigma


def error(corner, noise):
    """Mean and sigma of the trimmed rail about its static level, in V.

    The search stops where the rail exceeds the reference plus the comparator's threshold, so the
    rail moves with the offset, and the sampled noise (an estimate from .noise, in V rms) adds in
    quadrature: sigma_e = sqrt(sigma_offset^2 + sigma_noise^2).
    """
    if not noise >= 0 or not math.isfinite(noise):
        raise VssmErrorError(f"noise {noise} V is not a valid rms figure")
    mean, sigma = offset(corner)
    return mean, math.hypot(sigma, noise)
