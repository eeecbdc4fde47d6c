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


def bandwidth_table(parameters, strength_low, strength_high):
    """Injection bandwidth in every mode at 200, 237 and 280 MHz.

    Below 237 MHz the strength for the low range applies, above it the one for
    the high range, and at 237 MHz both are taken because the range bit may be
    set either way there. Each range takes the beta measured at its own end,
    held over the range, since the block runs measure each strength only at
    the end where the logic sets it.
    """
    rows = []
    for mode in parameters["beta"]:
        table = parameters["beta"][mode]
        for reference in REFERENCE_POINTS_HZ:
            ranges = []
            if reference <= RANGE_SPLIT_HZ:
                ranges.append(("200", strength_low))
            if reference >= RANGE_SPLIT_HZ:
                ranges.append(("280", strength_high))
            for end, strength in ranges:
                beta = table[end][strength]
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
