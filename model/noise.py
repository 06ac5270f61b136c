"""Input-referred noise of the comparator: the sampled kT/C, the .noise of its amplifiers and
the decision noise of its latch.

ngspice has no periodic noise analysis, so each term is an estimate. A noise that is
sampled twice, once when AMP2 stores out1 at res2 and once at the latch 75 ns later, is
weighted by the transfer of that difference, |1 - exp(-j w T)|^2 = 4 sin^2(pi f T).
"""

import math

from model.threshold import RELEASE_GAP

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
SAMPLE_INTERVAL = 75e-9      # res2 to the latch


def integrate(frequencies, densities):
    """Trapezoidal integral of a density sampled at rising frequencies."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ValueError("a spectrum needs two or more points, as many densities as frequencies")
    total = 0.0
    for index in range(1, len(frequencies)):
        width = frequencies[index] - frequencies[index - 1]
        if width <= 0:
            raise ValueError("frequencies must rise")
        total += width * (densities[index] + densities[index - 1]) / 2
    return total


def double_sampling(frequency, interval=SAMPLE_INTERVAL):
    return 4 * math.sin(math.pi * frequency * interval) ** 2


def terms(temperature, capacitors, gain1, gain2, gain, tau1, ampin1_reset_rms,
          frequencies, out1_density, out2_density, transfer21, latch_sigma=None):
    """Input-referred rms terms in V.

    capacitors holds cin1, cfb1, cin2 and cfb2 in F.
    out1_density and out2_density are the compare-phase output noise densities (V/rtHz)
    with cap at ac ground, transfer21 the magnitude of out2/out1, all on frequencies.
    gain1 and gain2 are the closed-loop gains of the stages and gain the gain at the latch.
    latch_sigma is the StrongARM latch's own decision noise at its input (V rms), from the
    seeded S-curve of the latch alone; it adds the term latch = latch_sigma / gain, and without
    it the terms leave the latch out.
    """
    kt = BOLTZMANN * (temperature + KELVIN)
    cin1, cfb1, cin2, cfb2 = (capacitors[name] for name in ("cin1", "cfb1", "cin2", "cfb2"))
    checked = [*capacitors.items(), ("gain1", gain1), ("gain2", gain2), ("gain", gain), ("tau1", tau1)]
    if latch_sigma is not None:
        checked.append(("latch_sigma", latch_sigma))
    for name, value in checked:
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value}")

    # cap: tracked from vth until res2 and from vin at the latch
    cap = math.sqrt(2 * kt / cin1)

    # AMP1 in compare as the latch sees it through AMP2, sampled at res2 and at the latch
    amp1_at_out2 = [(h * s) ** 2 for h, s in zip(transfer21, out1_density)]
    weighted = [d * double_sampling(f) for f, d in zip(frequencies, amp1_at_out2)]
    amp1 = math.sqrt(integrate(frequencies, weighted)) / (gain1 * gain2)

    # AMP2's own noise at the latch input, sampled once
    own = [max(s ** 2 - a, 0.0) for s, a in zip(out2_density, amp1_at_out2)]
    amp2 = math.sqrt(integrate(frequencies, own)) / gain

    # ampin1's reset noise, frozen at res1 and stored by AMP2 but for what is unsettled;
    # an error e on ampin1 moves out1 by e (Cin1 + Cfb1) / Cfb1
    ampin1 = ampin1_reset_rms * (cin1 + cfb1) / cfb1 * math.exp(-RELEASE_GAP / tau1) / gain1

    # Cin2's kT/C frozen at res2 moves out2 the same way
    cin2_term = math.sqrt(kt / cin2) * (cin2 + cfb2) / cfb2 / gain

    found = {"cap": cap, "amp1_compare": amp1, "amp2_compare": amp2,
             "ampin1_reset": ampin1, "cin2_reset": cin2_term}

    # the latch's own noise, sampled once at its decision
    if latch_sigma is not None:
        found["latch"] = latch_sigma / gain
    return found


def total(noise_terms):
    return math.sqrt(sum(value ** 2 for value in noise_terms.values()))
