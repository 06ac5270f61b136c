#!/usr/bin/env python3
"""Figures of a whole-circuit run, from the record that its deck writes."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iguzero.decisions import RecordError, decisions, read_record, wake_up  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def count(path):
    result = decisions(read_record(path))
    for number, decision in enumerate(result, 1):
        state = "WRONG" if decision.wrong else "ok"
        print(f"decision {number} at {decision.time * 1e9:.1f} ns: expected {decision.expected} "
              f"dout {decision.dout} valid {int(decision.valid)} {state}")
    print(f"decisions = {len(result)}")
    print(f"wrong = {sum(decision.wrong for decision in result)}")


def wake(path):
    delay, correct = wake_up(read_record(path))
    if not correct:
        raise RecordError(f"the first decision flagged valid, {delay * 1e6:.3f} us after release, is wrong")
    print(f"wake_us = {delay * 1e6:.4f}")


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise RecordError(f"{log}: cannot read '{line.strip()}'") from None
    return found


def worst(log, groups):
    found = figures(log)
    for name, parts in groups:
        values = []
        for part in parts:
            if part not in found:
                raise RecordError(f"{log}: no figure {part}")
            values.extend(found[part])
        print(f"{name} = {max(values):.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["count", "wake", "worst"])
    parser.add_argument("--record", help="default: decisions.txt in the run folder")
    parser.add_argument("--log", help="default: run.log in the run folder")
    parser.add_argument("--name", action="append", default=[], help="worst: a figure to print")
    parser.add_argument("--of", nargs="+", action="append", default=[],
                        help="worst: the figures to compare, once for each --name")
    args = parser.parse_args(argv)
    try:
        if args.mode == "worst":
            if not args.name or len(args.name) != len(args.of):
                raise RecordError("worst needs one --of for each --name")
            if any(len(parts) < 2 for parts in args.of):
                raise RecordError("worst needs at least two figures in each --of")
            worst(args.log or run_folder() / "run.log", zip(args.name, args.of))
        else:
            record = args.record or run_folder() / "decisions.txt"
            (count if args.mode == "count" else wake)(record)
    except RecordError as error:
        print(f"decisions.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
