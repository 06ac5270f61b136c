#!/usr/bin/env python3
"""Decision threshold of the model, from block runs, against the transistor bisection."""

import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iguzero.blocks import Rig, model_blocks, release_run, small_signal_run  # noqa: E402
from iguzero.circuit import environment, search_threshold  # noqa: E402
from iguzero.search import SearchError  # noqa: E402
from model import threshold  # noqa: E402


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # BLOCK RUNS
    rig = Rig(folder)
    release = release_run(rig)
    blocks = model_blocks(release, small_signal_run(rig, noise_runs=False))
    for name, value in vars(blocks).items():
        print(f"block {name}: {value:.6g}")

    # MODEL
    terms = threshold.terms(blocks)
    for name, value in terms.items():
        print(f"term {name}: {value * 1e3:+.5f} mV")
    model_mv = threshold.threshold(blocks) * 1e3
    gain = threshold.gain_at_latch(blocks)
    print(f"model: gain at the latch {gain:.2f}, threshold {model_mv:+.5f} mV")

    # the latch trips where the model puts out2 - vamp at the threshold, so with vin = vth
    # the model expects out2 - vamp below the trip point by the gain times the threshold
    expected = blocks.latch_offset - gain * model_mv * 1e-3
    print(f"out2 - vamp at the latch with vin = vth: model {expected * 1e3:+.4f} mV, "
          f"decision cycles of the release run {release['out2_at_latch'] * 1e3:+.4f} mV")

    # TRANSISTORS
    transistor_mv = search_threshold(folder, "search") * 1e3
    print(f"transistors: threshold {transistor_mv:+.5f} mV")

    # RECORD
    (folder / "model.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
        "blocks": vars(blocks), "terms_mv": {name: value * 1e3 for name, value in terms.items()},
        "gain_at_latch": gain, "model_threshold_mv": model_mv,
        "out2_at_latch_mv": {"model": expected * 1e3, "release_run": release["out2_at_latch"] * 1e3},
        "transistor_threshold_mv": transistor_mv}, indent=1))
    print(f"threshold_error_mv = {model_mv - transistor_mv:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (SearchError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
