#!/usr/bin/env python3
"""Datasheet plots from the long records in build/records."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iguzero import records  # noqa: E402
from iguzero.decisions import RecordError as WaveError, column, crossings, read_record  # noqa: E402

SIZE = (6, 4)     # inches at DPI, 600 x 400 px
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)


def scurve(folder, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for item in records.curves(folder / "model"):
        colour = COLOURS.get(item.corner)
        axes.plot(item.differences_mv, item.probabilities, color=colour, linewidth=1.2,
                  label=f"{item.corner}: {item.threshold_mv:+.3f} mV, {item.sigma_mv * 1e3:.0f} uV rms")
        axes.plot(item.differences_mv, item.fractions, "o", color=colour, markersize=2.5)
    axes.set_xlabel("vin - vth (mV)")
    axes.set_ylabel("P(dout = 1)")
    axes.set_ylim(-0.02, 1.02)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, title=f"model, lines analytic, dots {records.SCURVE_DECISIONS} decisions",
                title_fontsize=8, loc="upper left")
    save(figure, path)


def offset_histogram(folder, path):
    values = records.offset_samples(folder / "offset" / "spec" / "offset")
    result = records.spread(values)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=30, color="tab:blue", alpha=0.8)
    axes.axvline(result.mean, color="black", linewidth=1)
    for side in (-3, 3):
        axes.axvline(result.mean + side * result.sigma, color="black", linewidth=1, linestyle="--")
    axes.text(0.02, 0.97, f"{result.count} samples at tt\nmean {result.mean:+.3f} mV\n"
              f"sigma {result.sigma:.3f} mV\n|mean| + 3 sigma {result.bound:.3f} mV\n"
              "dashed: mean \u00b1 3 sigma",
              transform=axes.transAxes, va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes.set_xlabel("input-referred offset (mV)")
    axes.set_ylabel("samples")
    save(figure, path)


def wakeup(folder, path):
    record = read_record(folder / "wake" / "spec" / "wake" / "tt_polarity_1" / records.WAVE_RECORD)
    time = record["time"] * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                           gridspec_kw={"height_ratios": [1, 1.3]})

    # LOGIC
    for offset, name in enumerate(("pd", "valid", "dout")):
        logic.plot(time, column(record, name) + 2.2 * (2 - offset), linewidth=1)
        logic.text(time[0], 2.2 * (2 - offset) + 0.9, name, fontsize=8, va="center")
    logic.set_yticks([])
    logic.set_ylabel("1.8 V logic")

    # WAKE-UP TIME
    supply = column(record, "dvdd")
    release = crossings(record["time"], column(record, "pd") - supply / 2, 0.0, rising=False)
    rise = crossings(record["time"], column(record, "valid") - supply / 2, 0.0)
    if len(release) != 1 or len(rise) != 1:
        raise WaveError(f"pd falls {len(release)} times and valid rises {len(rise)} times, not once each")
    start, end = release[0] * 1e6, rise[0] * 1e6
    logic.annotate("", xy=(end, 5.2), xytext=(start, 5.2), arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    logic.text((start + end) / 2, 5.4, f"{end - start:.4f} us", fontsize=8, ha="center", va="bottom")

    # LATCH INPUTS
    analog.plot(time, column(record, "xbench.xdut.xcore.out2"), linewidth=1, label="out2")
    analog.plot(time, column(record, "vamp"), linewidth=1, label="vamp")
    analog.set_ylabel("latch inputs (V)")
    analog.set_xlabel("time (us)")
    analog.legend(fontsize=8, loc="lower right")
    for axes in (logic, analog):
        axes.grid(alpha=0.3)
    save(figure, path)


def supply_current(folder, path):
    active = records.sweep(folder / "active", "active", "tt", "run.log", ["avdd_ua", "dvdd_ua"])
    down = records.sweep(folder / "pd", "pd", "ff_hot", "post.log", ["avdd_na", "dvdd_na"])
    temperatures = list(active)
    figure, (running, stopped) = plt.subplots(1, 2, figsize=SIZE)
    for name, label in (("avdd_ua", "avdd"), ("dvdd_ua", "dvdd")):
        running.plot(temperatures, [active[temperature][name] for temperature in temperatures],
                     "o-", label=label)
    running.set_title("active, tt, 1.8 V, 5 MHz", fontsize=10)
    running.set_ylabel("supply current (uA)")
    running.set_ylim(bottom=0)
    running.legend(fontsize=8)
    for name, label in (("avdd_na", "avdd"), ("dvdd_na", "dvdd")):
        stopped.semilogy(temperatures, [down[temperature][name] for temperature in temperatures],
                         "o-", label=label)
    stopped.set_title("power-down, ff, 1.98 V", fontsize=10)
    stopped.set_ylabel("supply current (nA)")
    stopped.legend(fontsize=8)
    for axes in (running, stopped):
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3, which="both")
    save(figure, path)


PLOTS = {"scurve": scurve, "offset_histogram": offset_histogram, "wakeup": wakeup,
         "supply_current": supply_current}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("records", type=Path, help="the folder of the runs, build/records")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.records, args.out)
    except (records.RecordError, WaveError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
