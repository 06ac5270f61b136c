"""Decision records of the comparator model: the probability of dout = 1 against vin - vth."""

import math
import random


def probability(difference, threshold, sigma):
    """P(dout = 1) for vin - vth = difference, with Gaussian input-referred noise sigma."""
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    return 0.5 * (1 + math.erf((difference - threshold) / (sigma * math.sqrt(2))))


def record(differences, threshold, sigma, decisions, seed):
    """Count of dout = 1 out of decisions at each difference, each decision with its own noise."""
    if decisions < 1:
        raise ValueError("at least one decision per point is needed")
    if not sigma > 0:
        raise ValueError(f"sigma must be positive, not {sigma}")
    draw = random.Random(seed)
    return [sum(difference + draw.gauss(0.0, sigma) > threshold for _ in range(decisions))
            for difference in differences]
