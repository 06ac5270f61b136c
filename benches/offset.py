#!/usr/bin/env python3
"""Input-referred offset of one mismatch sample by bisection of the decision threshold."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iguzero.circuit import environment, search_threshold  # noqa: E402
from iguzero.search import SearchError  # noqa: E402


def main():
    threshold = search_threshold(Path(environment("SIGNOFF_DIR")), "offset")
    print(f"offset_mv = {threshold * 1e3:.5f}")


if __name__ == "__main__":
    try:
        main()
    except SearchError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        sys.exit(1)
