#!/usr/bin/env python3
"""The andeye flow bench"""
import glob
import hashlib
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARY = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
RESULTS = os.path.join("results", "ihp-sg13g2", "andeye", "base")
REPORTS = os.path.join("reports", "ihp-sg13g2", "andeye", "base")
LOGS = os.path.join("logs", "ihp-sg13g2", "andeye", "base")
KEY_FILE = "flow.key"
# half the machine, leaving the rest to the lanes beside it in CI
THREADS = os.environ.get("NUM_CORES") or str(max(1, (os.cpu_count() or 2) // 2))

# One session for each corner: the routed design, one Liberty, the project's SDC read after the
# tree, then the flow's extracted parasitics (read last, so that the SDC's loads are timed).
STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp {written_sdc}
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 > {paths}
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 3 >> {paths}
"""


def say(text):
    print(f"flow: {text}", flush=True)


def source_key():
    """Hash of the logic, the flow's files and the tools, as flow/run.sh stamps its run."""
    digest = hashlib.sha256()
    files = sorted(os.path.relpath(path, ROOT) for path in glob.glob(os.path.join(ROOT, "logic", "*.sv")))
    for name in files + ["flow/config.mk", "flow/constraint.sdc", "flow/run.sh"]:
        digest.update(name.encode() + b"\n")
        with open(os.path.join(ROOT, name), "rb") as f:
            digest.update(f.read())
    for command in (["openroad", "-version"], ["yosys", "-V"]):
        digest.update(subprocess.run(command, capture_output=True, check=True).stdout)
    return digest.hexdigest()


def finished(folder, key):
    """True when folder holds a complete run made from exactly these sources."""
    try:
        with open(os.path.join(folder, KEY_FILE)) as f:
            stored = f.read().strip()
    except OSError:
        return False
    needed = [os.path.join(RESULTS, name) for name in ("6_final.odb", "6_final.spef")]
    needed.append(os.path.join(LOGS, "5_2_route.log"))
    return stored == key and all(os.path.isfile(os.path.join(folder, path)) for path in needed)


def run_flow(folder):
    """Run flow/run.sh into folder, streaming its stage lines."""
    env = dict(os.environ, NUM_CORES=THREADS)
    process = subprocess.Popen(["bash", os.path.join(ROOT, "flow", "run.sh"), folder], cwd=ROOT, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print(line.rstrip(), flush=True)
    if process.wait() != 0:
        raise RuntimeError(f"the flow failed (exit code {process.returncode})")


def route_violations(folder):
    """Violations left by the last detailed-routing iteration."""
    with open(os.path.join(folder, LOGS, "5_2_route.log")) as f:
        counts = re.findall(r"Number of violations = (\d+)", f.read())
    if not counts:
        raise RuntimeError("detailed routing's log has no violation count")
    return int(counts[-1])


def corner_slack(folder, design, out, corner):
    """Worst setup and hold slack at one corner, and the derate as the timer holds it."""
    names = {name: os.path.join(out, f"{corner}.{name}") for name in ("tcl", "log", "sdc", "rpt")}
    with open(names["tcl"], "w") as f:
        f.write(STA_SCRIPT.format(lib=os.path.join(LIBRARY, CORNERS[corner]),
                                  odb=os.path.join(design, "6_final.odb"),
                                  sdc=os.path.join(ROOT, "flow", "constraint.sdc"),
                                  spef=os.path.join(design, "6_final.spef"),
                                  written_sdc=names["sdc"], paths=names["rpt"]))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", THREADS, names["tcl"]],
                            cwd=out, capture_output=True, text=True)
    with open(names["log"], "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"timing at {corner} failed, see {names['log']}")
    found = dict(re.findall(r"^worst slack (max|min) (\S+)$", result.stdout, re.M))
    if set(found) != {"max", "min"}:
        raise RuntimeError(f"no worst slack in {names['log']}")
    return float(found["max"]), float(found["min"]), derate_pct(names["sdc"])


def derate_pct(sdc):
    """The smallest early or late derate on cell and net delays, as the timer wrote them back."""
    smallest = {}
    with open(sdc) as f:
        for line in re.findall(r"^set_timing_derate\s.*$", f.read(), re.M):
            words = line.split()
            kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] or ["cell_delay", "net_delay"]
            sides = [side for side in ("early", "late") if f"-{side}" in words]
            pct = 100 * abs(float(words[-1]) - 1)
            for kind in kinds:
                for side in sides:
                    smallest[kind, side] = min(pct, smallest.get((kind, side), pct))
    if len(smallest) != 4:
        raise RuntimeError(f"{sdc} holds {len(smallest)} of the four early and late derates on cells and nets")
    return min(smallest.values())


def main():
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(out, exist_ok=True)
    start = time.time()

    # run the flow here; a run is never reused
    key = source_key()
    say(f"key {key[:16]}, running the flow in {out}")
    run_flow(out)
    if not finished(out, key):
        raise RuntimeError("the flow ended without a complete run of these sources")
    design = os.path.join(out, RESULTS)

    # read detailed routing's count
    violations = route_violations(out)
    say(f"detailed routing left {violations} violations")

    # time each corner on its own
    slack = {}
    derate = None
    for corner in CORNERS:
        corner_start = time.time()
        setup, hold, pct = corner_slack(out, design, out, corner)
        say(f"{corner}: worst setup slack {setup:.4f} ns, worst hold slack {hold:.4f} ns, derate {pct:.2f} % "
            f"({time.time() - corner_start:.0f} s)")
        derate = pct if derate is None else min(derate, pct)
        slack[corner] = min(setup, hold)

    say(f"done in {time.time() - start:.0f} s")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {round(derate, 6):g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        say(f"error: {error}")
        sys.exit(1)
