#!/usr/bin/env python3
"""Vernier table into a model fixture"""

import argparse
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import blocks, params  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Add the vernier deck's table to a fixture.")
    parser.add_argument("fixture", help="tests/cases/model_params_CORNER.json")
    parser.add_argument("log", help="run.log of `signoff sim signoff/andeye.toml vernier`")
    parser.add_argument("--how", required=True,
                        help="how the log was made, for the fixture's generated line")
    args = parser.parse_args()

    # read the table and put it after the clock path's
    with open(args.log) as f:
        table = blocks.vernier_table(f.read())
    with open(args.fixture) as f:
        raw = json.load(f)
    out = {}
    for key, value in raw.items():
        if key != "vernier":
            out[key] = value
        if key == "clock":
            out["vernier"] = table
    out["runs"]["vernier"] = {"deck": "benches/vernier.sp", "added_by": "tools/fixture_vernier.py"}

    # say where the table came from
    generated = out["generated"].split("; the vernier table")[0]
    out["generated"] = (f"{generated}; the vernier table (delay to ck_e at codes 0 to 7) added by "
                        f"tools/fixture_vernier.py from {args.how}")
    params.check(out)
    with open(args.fixture, "w") as f:
        json.dump(out, f, indent=1)
    steps = [b - a for a, b in zip(table["rise_ps"], table["rise_ps"][1:])]
    print(f"fixture_vernier: {args.fixture} holds the vernier table, {min(steps):.2f} to "
          f"{max(steps):.2f} ps a code at ck_e rising")


if __name__ == "__main__":
    main()
