"""Readers of the long records made outside CI, and their summary."""

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from model import scurve

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
OFFSET_SAMPLES = 300
TEMPERATURES = (-40.0, 27.0, 85.0, 125.0)

MODEL_KEYS = ("corner", "blocks", "terms_mv", "gain_at_latch", "model_threshold_mv",
              "transistor_threshold_mv")
NOISE_KEYS = ("corner", "temperature", "capacitors_ff", "gain_at_latch", "terms_uv", "noise_uv")

# S-CURVES
SCURVE_SPAN = 4.0        # sigma either side of the threshold
SCURVE_POINTS = 41
SCURVE_DECISIONS = 2000
SCURVE_SEED = 1          # corner k draws with SCURVE_SEED + k

# WAKE-UP WAVEFORM
WAVE_RECORD = "wakeup.txt"
WAVE_DECK = "wakeup.sp"
WAVE_SIGNALS = ("v(pd)", "v(valid)", "v(dout)", "v(dvdd)", "v(xbench.xdut.xcore.out2)",
                "v(vamp)", "v(xbench.xdut.xcore.latch_g)")

SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
SWEEP_FOLDER = re.compile(r"^(\w+?)_temp_([-+0-9.eE]+)$")
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RecordError(ValueError):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not finite")
    return value


# OFFSET SAMPLES
def offset_of(log):
    """offset_mv from the last line of a sample's command.log."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no log")
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{log}: empty log")
    match = PRINTED.match(lines[-1])
    if match is None or match.group(1) != "offset_mv":
        raise RecordError(f"{log}: the last line is '{lines[-1]}', not offset_mv = X")
    return number(match.group(2), log)


def offset_samples(folder, corner="tt", count=OFFSET_SAMPLES):
    """Offsets in mV of samples 1 to count, in order. Every sample must be there, and no other."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no offset runs")
    found = set()
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and match.group(1) == corner:
            found.add(int(match.group(2)))
    wanted = set(range(1, count + 1))
    if found != wanted:
        missing = sorted(wanted - found)
        extra = sorted(found - wanted)
        raise RecordError(f"{folder}: {len(found)} samples at {corner}, not {count}"
                          f" (missing {missing[:5]}, extra {extra[:5]})")
    return [offset_of(folder / f"{corner}_sample_{index}" / "command.log")
            for index in range(1, count + 1)]


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float          # sample standard deviation, as signoff takes it
    bound: float          # |mean| + 3 sigma
    largest: float        # the sample of largest magnitude, sign kept
    largest_sample: int   # numbered from 1


def spread(values):
    if len(values) < 2:
        raise RecordError(f"a spread needs two or more samples, not {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    index = max(range(len(values)), key=lambda position: abs(values[position]))
    return Spread(len(values), mean, sigma, abs(mean) + 3 * sigma, values[index], index + 1)


# MODEL AND NOISE RUNS
def _no_constant(word):
    raise ValueError(f"{word} is not a JSON number")


def read_json(path, keys):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no record")
    try:
        data = json.loads(path.read_text(), parse_constant=_no_constant)
    except ValueError as error:
        raise RecordError(f"{path}: unreadable ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: not a JSON object")
    missing = [key for key in keys if key not in data]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return data


def json_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{where}: {value!r} is not a number")
    return number(value, where)


def _run(folder, bench, corner, keys):
    path = Path(folder) / "spec" / bench / corner / f"{bench}.json"
    data = read_json(path, keys)
    if data["corner"] != corner:
        raise RecordError(f"{path}: corner is {data['corner']}, not {corner}")
    return path, data


def model_run(folder, corner):
    path, data = _run(folder, "model", corner, MODEL_KEYS)
    for key in ("gain_at_latch", "model_threshold_mv", "transistor_threshold_mv"):
        data[key] = json_number(data[key], f"{path} {key}")
    if not data["gain_at_latch"] > 0:
        raise RecordError(f"{path}: gain_at_latch is {data['gain_at_latch']}")
    return data


def noise_run(folder, corner):
    path, data = _run(folder, "noise", corner, NOISE_KEYS)
    for key in ("temperature", "gain_at_latch", "noise_uv"):
        data[key] = json_number(data[key], f"{path} {key}")
    if not data["noise_uv"] > 0:
        raise RecordError(f"{path}: noise_uv is {data['noise_uv']}")
    return data


# S-CURVES
@dataclass
class Curve:
    corner: str
    threshold_mv: float
    transistor_mv: float
    gain_at_latch: float
    sigma_mv: float
    differences_mv: list
    probabilities: list   # analytic
    fractions: list       # recorded, ones over decisions


def curve(corner, model, noise, seed, decisions=SCURVE_DECISIONS, points=SCURVE_POINTS,
          span=SCURVE_SPAN):
    """P(dout = 1) against vin - vth in mV, from the model threshold and the noise estimate."""
    threshold = model["model_threshold_mv"]
    sigma = noise["noise_uv"] * 1e-3
    step = 2 * span / (points - 1)
    differences = [threshold + sigma * (-span + index * step) for index in range(points)]
    probabilities = [scurve.probability(difference, threshold, sigma) for difference in differences]
    ones = scurve.record(differences, threshold, sigma, decisions, seed)
    return Curve(corner, threshold, model["transistor_threshold_mv"], model["gain_at_latch"],
                 sigma, differences, probabilities,
                 [count / decisions for count in ones])


def curves(folder, corners=CORNERS):
    return [curve(corner, model_run(folder, corner), noise_run(folder, corner), SCURVE_SEED + index)
            for index, corner in enumerate(corners)]


# SUPPLY CURRENTS
def printed(log, name):
    """The value of 'name = number' in a log, which must print it exactly once."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no log")
    values = [match.group(2) for match in map(PRINTED.match, log.read_text(errors="replace").splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise RecordError(f"{log}: {name} printed {len(values)} times, not once")
    return number(values[0], f"{log} {name}")


def sweep(folder, bench, corner, log, names, temperatures=TEMPERATURES):
    """{temperature: {name: value}} from the runs of signoff sim --at temp=..."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise RecordError(f"{runs}: no runs")
    found = {}
    for entry in runs.iterdir():
        match = SWEEP_FOLDER.match(entry.name)
        if match and match.group(1) == corner:
            found[number(match.group(2), entry)] = entry
    if sorted(found) != sorted(temperatures):
        raise RecordError(f"{runs}: temperatures {sorted(found)} at {corner}, not {sorted(temperatures)}")
    return {temperature: {name: printed(found[temperature] / log, name) for name in names}
            for temperature in sorted(temperatures)}


# WAKE-UP WAVEFORM
def wave_deck(text, signals=WAVE_SIGNALS, record=WAVE_RECORD):
    """The run's deck with the signals saved and written to record in place of its own wrdata."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not starts[0] < ends[0]:
        raise RecordError("the deck needs exactly one .control ... .endc section")
    start, end = starts[0], ends[0]
    body = [line for line in lines[start + 1:end] if not line.strip().lower().startswith("wrdata")]
    added = [f"save {' '.join(signals)}"]
    written = ["set wr_singlescale", "set wr_vecnames", f"wrdata {record} {' '.join(signals)}"]
    return "\n".join(lines[:start + 1] + added + body + written + lines[end:]) + "\n"


def run_wave(run, spice_folder):
    """Rerun a wake run's deck in its own folder, with the waveform written to WAVE_RECORD."""
    run = Path(run).resolve()
    deck = run / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{deck}: no deck")
    if not (Path(spice_folder) / ".spiceinit").is_file():
        raise RecordError(f"{spice_folder}: no .spiceinit")
    (run / WAVE_DECK).write_text(wave_deck(deck.read_text()))
    record = run / WAVE_RECORD
    record.unlink(missing_ok=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(spice_folder).resolve()))
    with open(run / "wakeup.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", WAVE_DECK], cwd=run, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not record.is_file():
        raise RecordError(f"ngspice failed on {run / WAVE_DECK}, see {run / 'wakeup.log'}")
    return record


# SUMMARY
def status_of(path):
    """Exit status of a signoff sim, and the lines of its log that judge a row."""
    path = Path(path)
    status = path.with_suffix(".status")
    if not status.is_file():
        raise RecordError(f"{status}: the run has no status")
    verdicts = [line.strip() for line in path.with_suffix(".log").read_text().splitlines()
                if line.startswith("row ")]
    return int(number(status.read_text().strip(), status)), verdicts


def summary(records):
    records = Path(records)
    lines = []

    # OFFSET
    values = offset_samples(records / "offset" / "spec" / "offset")
    result = spread(values)
    status, verdicts = status_of(records / "offset.log")
    with open(records / "offset.csv", "w") as stream:
        stream.write("sample,offset_mv\n")
        stream.writelines(f"{index},{value}\n" for index, value in enumerate(values, 1))
    lines += ["## Offset at tt", "",
              "| Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) | Largest (mV) |",
              "|---|---|---|---|---|",
              f"| {result.count} | {result.mean:+.4f} | {result.sigma:.4f} | {result.bound:.4f} "
              f"| {result.largest:+.4f} (sample {result.largest_sample}) |", "",
              f"signoff sim exit status {status}", *(f"- {line}" for line in verdicts), ""]

    # MODEL AND NOISE
    runs = records / "model"
    found = curves(runs)
    status, verdicts = status_of(records / "model.log")
    with open(records / "scurve.csv", "w") as stream:
        stream.write("corner,difference_mv,probability,fraction\n")
        for item in found:
            stream.writelines(f"{item.corner},{difference:.6f},{probability:.6f},{fraction:.6f}\n"
                              for difference, probability, fraction
                              in zip(item.differences_mv, item.probabilities, item.fractions))
    lines += ["## Model and noise", "",
              "| Corner | Model threshold (mV) | Transistor threshold (mV) | Gain at the latch "
              "| Noise (uV rms) |", "|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.corner} | {item.threshold_mv:+.4f} | {item.transistor_mv:+.4f} "
                     f"| {item.gain_at_latch:.1f} | {item.sigma_mv * 1e3:.1f} |")
    lines += ["", f"signoff sim exit status {status}", *(f"- {line}" for line in verdicts), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguzero.records")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("summary")
    command.add_argument("records")
    command = commands.add_parser("wave")
    command.add_argument("run")
    command.add_argument("spice")
    args = parser.parse_args(argv)
    try:
        if args.command == "summary":
            text = summary(args.records)
            (Path(args.records) / "summary.md").write_text(text + "\n")
            print(text)
        else:
            print(run_wave(args.run, args.spice))
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
