#!/usr/bin/env python3
"""Input-referred noise estimate of the model from .noise of the amplifiers and the sampled kT/C."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iguzero.blocks import Rig, capacitor_run, small_signal_run  # noqa: E402
from iguzero.circuit import environment  # noqa: E402
from iguzero.latch_noise import measure as latch_noise  # noqa: E402
from iguzero.search import SearchError  # noqa: E402
from model import noise, threshold  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))

    # BLOCK RUNS
    rig = Rig(folder)
    capacitors = capacitor_run(rig)
    small = small_signal_run(rig, noise_runs=True)
    latch = latch_noise(folder / "latch", environment("SIGNOFF_HEADER"),
                        environment("SIGNOFF_NETLIST"), float(environment("SIGNOFF_VDD")))
    tau1 = 1 / (2 * 3.141592653589793 * small["bandwidth1_hz"])
    tau2 = 1 / (2 * 3.141592653589793 * small["bandwidth2_hz"])
    gain = small["gain1"] * small["gain2"] * threshold.cascade(threshold.COMPARE_TO_LATCH, tau1, tau2)
    for name, value in capacitors.items():
        print(f"capacitor {name}: {value * 1e15:.2f} fF")
    print(f"stages: gain {small['gain1']:.3f} and {small['gain2']:.3f}, "
          f"time constants {tau1 * 1e9:.2f} and {tau2 * 1e9:.2f} ns, {gain:.2f} at the latch")
    print(f"hold: out1 {small['compare_out1_v'] - small['reset_out1_v']:+.2e} V and "
          f"out2 {small['compare_out2_v'] - small['reset_out2_v']:+.2e} V from reset in compare")
    print(f"poly resistors: latch filter {small['latch_filter_resistor0_v'] * 1e6:.1f} uV of "
          f"{small['latch_filter_total_v'] * 1e6:.1f} uV at its node, bias "
          f"{small['bias_line_resistor0_v'] * 1e6:.1f} and {small['bias_line_resistor1_v'] * 1e6:.1f} uV "
          f"of {small['bias_line_total_v'] * 1e6:.1f} uV on vbn")

    # MODEL
    terms = noise.terms(temperature, capacitors, small["gain1"], small["gain2"], gain, tau1,
                        small["reset_ampin1_total_v"], small["frequencies"],
                        small["compare_out1_spectrum"], small["compare_out2_spectrum"],
                        small["transfer21_spectrum"], latch_sigma=latch["sigma"])
    for name, value in terms.items():
        print(f"term {name}: {value * 1e6:.1f} uV rms")
    print("This is an estimate: ngspice has no periodic noise analysis, so the terms combine "
          ".noise of the amplifiers in their reset and compare configurations with the sampled "
          "kT/C, and the latch's own noise comes from a seeded S-curve of the latch alone with its "
          ".noise density.")
    (folder / "noise.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "temperature": temperature,
        "capacitors_ff": {name: value * 1e15 for name, value in capacitors.items()},
        "gain_at_latch": gain, "latch": latch, "terms_uv": {name: value * 1e6 for name, value in terms.items()},
        "noise_uv": noise.total(terms) * 1e6}, indent=1))
    print(f"noise_uv = {noise.total(terms) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, ValueError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        sys.exit(1)
