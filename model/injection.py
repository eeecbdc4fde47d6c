import math

RANGE_SPLIT_HZ = 237e6
REFERENCE_POINTS_HZ = (200e6, 237e6, 280e6)


def injection_bandwidth(beta, reference_hz):
    """-3 dB frequency of beta / (1 - (1 - beta) z^-1) sampled at the reference rate."""
    if not 0 < beta < 1:
        raise ValueError(f"beta must lie between 0 and 1, not {beta}")
    if reference_hz <= 0:
        raise ValueError("reference frequency must be positive")
    keep = 1.0 - beta
    cosine = (1.0 + keep * keep - 2.0 * beta * beta) / (2.0 * keep)
    if cosine <= -1.0:
        raise ValueError(f"beta {beta} stays above -3 dB up to half the reference rate")
    return math.acos(cosine) / (2.0 * math.pi) * reference_hz


def beta_at(parameters, mode, strength, reference_hz):
    """beta at a reference frequency, linear between the 200 and 280 MHz measurements."""
    table = parameters["beta"][mode]
    low, high = table["200"][strength], table["280"][strength]
    fraction = (reference_hz - 200e6) / 80e6
    return low + fraction * (high - low)


def bandwidth_table(parameters, strength_low, strength_high):
    """Injection bandwidth in every mode at 200, 237 and 280 MHz.

    Below 237 MHz the strength for the low range applies, above it the one for
    the high range, and at 237 MHz both are taken because the range bit may be
    set either way there.
    """
    rows = []
    for mode in parameters["beta"]:
        for reference in REFERENCE_POINTS_HZ:
            strengths = []
            if reference <= RANGE_SPLIT_HZ:
                strengths.append(strength_low)
            if reference >= RANGE_SPLIT_HZ:
                strengths.append(strength_high)
            for strength in strengths:
                beta = beta_at(parameters, mode, strength, reference)
                rows.append({
                    "mode": mode,
                    "reference_hz": reference,
                    "strength": strength,
                    "beta": beta,
                    "bandwidth_hz": injection_bandwidth(beta, reference),
                })
    return rows


def bandwidth_range(rows):
    """Least and greatest bandwidth of a table."""
    if not rows:
        raise ValueError("bandwidth table is empty")
    values = [row["bandwidth_hz"] for row in rows]
    return min(values), max(values)
