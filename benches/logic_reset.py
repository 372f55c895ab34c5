#!/usr/bin/env python3
"""Logic reset test"""

import glob
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def main():
    # use the folder given, so that benches started together do not share one image
    build = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "logic_reset")
    os.makedirs(build, exist_ok=True)
    sources = sorted(glob.glob(os.path.join(ROOT, "logic", "*.sv")))
    image = os.path.join(build, "logic_reset.vvp")

    # compile the logic and the testbench
    print(f"logic_reset: compiling {len(sources)} logic files with iverilog -g2012", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", image,
                           os.path.join(HERE, "logic_reset.sv"), *sources],
                          capture_output=True, text=True)
    sys.stdout.write(done.stdout + done.stderr)
    if done.returncode != 0:
        print("logic_reset: iverilog failed", flush=True)
        return 1

    # run it and read the count
    print("logic_reset: running vvp", flush=True)
    done = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=build)
    sys.stdout.write(done.stdout + done.stderr)
    found = re.search(r"^unknown bits (\d+)$", done.stdout, re.M)
    if done.returncode != 0 or found is None:
        print("logic_reset: the simulation gave no count", flush=True)
        return 1
    print(f"reset_unknowns = {int(found.group(1))}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
