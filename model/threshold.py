"""Decision threshold of the two-stage auto-zero comparator from its block figures."""

import math
from dataclasses import dataclass

HALF_SLOT = 25e-9
RELEASE_GAP = HALF_SLOT              # res1 opens, res2 follows
RES2_TO_LATCH = 3 * HALF_SLOT
COMPARE_TO_LATCH = 2 * HALF_SLOT
RESET1_TIME = 3 * HALF_SLOT          # AMP1 in unity feedback before res1 opens


@dataclass
class Blocks:
    gain1: float          # cap to out1 in compare, closed loop
    gain2: float          # out1 to out2 in compare, closed loop
    tau1: float           # s, AMP1 in its compare loop, 1 / (2 pi crossover)
    tau2: float           # s, AMP2 in its compare loop
    tau1_reset: float     # s, AMP1 in its reset loop
    tau2_reset: float     # s, AMP2 in its reset loop
    open_loop1: float     # AMP1 DC gain
    open_loop2: float     # AMP2 DC gain
    release1: float       # V, out1 step when res1 opens, settled
    unsettled1: float     # V, what out1 still has to move 25 ns after res1 opens
    release2: float       # V, out2 step when res2 opens, settled
    compare_step: float   # V, out2 step from the mux's track-to-compare change, at the latch
    out2_reset: float     # V, out2 - vamp in reset: AMP2's offset and finite-gain residue
    latch_offset: float   # V, latch + input above vamp at its trip point


def cascade(time, tau_a, tau_b):
    """Step response of two first-order stages in series at the given time."""
    if math.isclose(tau_a, tau_b, rel_tol=1e-6):
        return 1 - (1 + time / tau_a) * math.exp(-time / tau_a)
    return 1 - (tau_a * math.exp(-time / tau_a) - tau_b * math.exp(-time / tau_b)) / (tau_a - tau_b)


def gain_at_latch(blocks):
    return blocks.gain1 * blocks.gain2 * cascade(COMPARE_TO_LATCH, blocks.tau1, blocks.tau2)


def terms(blocks, previous_out1=0.0):
    """Input-referred parts of the threshold (vin - vth at which dout turns to 1), in V.

    previous_out1 is out1's distance from its reset level when the reset begins, which
    AMP1 has not quite removed when res1 opens.
    """
    gain = gain_at_latch(blocks)
    if not gain > 0:
        raise ValueError(f"no gain at the latch ({gain})")

    # AMP1: what res1 leaves on out1 still has to settle when res2 opens, and AMP2, which
    # follows out1 in reset a time constant behind, passes it on
    # an error e left on ampin1 when res1 opens moves out1 by -e (1 + Cin1/Cfb1)
    reset_error = previous_out1 * math.exp(-RESET1_TIME / blocks.tau1_reset)
    reset_step = -reset_error * (1 + blocks.gain1)
    amp1_unsettled = blocks.unsettled1 + reset_step * math.exp(-RELEASE_GAP / blocks.tau1)
    amp1_unsettled *= 1 + blocks.tau2_reset / blocks.tau1
    amp1_at_out2 = -blocks.gain2 * amp1_unsettled * cascade(RES2_TO_LATCH, blocks.tau1, blocks.tau2)

    # AMP2: its reset level and its own release reach the latch undivided
    sfb2_at_out2 = blocks.release2 * (1 - math.exp(-RES2_TO_LATCH / blocks.tau2))

    # the latch trips when out2 - vamp reaches its offset
    return {
        "amp1_unsettled": -amp1_at_out2 / gain,
        "amp2_reset_level": -blocks.out2_reset / gain,
        "sfb2_release": -sfb2_at_out2 / gain,
        "compare_step": -blocks.compare_step / gain,
        "latch_offset": blocks.latch_offset / gain,
    }


def threshold(blocks, previous_out1=0.0):
    return sum(terms(blocks, previous_out1).values())
