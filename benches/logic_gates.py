#!/usr/bin/env python3
"""Delay pin check at gate level"""

import argparse
import glob
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BUILD = os.path.join(ROOT, "build", "logic_gates")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
LIBERTY = os.path.join(CELLS, "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")
CELL_MODELS = [os.path.join(CELLS, "verilog", name)
               for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
TOP = "andeye_logic"
PIN_PREFIX = "dly_"
MOST_BUFFERS = 1
PHASE_STEPS = 126
VERNIER_STEPS = 14

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def say(text):
    print(f"logic_gates: {text}", flush=True)


def liberty_cells(path):
    """Each cell's pins (direction, function) and whether it holds a flip-flop, from a Liberty
    file read group by group."""
    with open(path) as f:
        tokens = [t for t in TOKEN.findall(f.read())
                  if t.strip() and not t.startswith("/*") and t != "\\\n"]
    cells, stack, cell, k = {}, [], None, 0
    while k < len(tokens):
        token = tokens[k]
        following = tokens[k + 1] if k + 1 < len(tokens) else ""
        if token == "}":
            stack.pop()
            k += 1
        elif following == "(":
            end = tokens.index(")", k)
            name = tokens[k + 2].strip('"') if end > k + 2 else ""
            k = end + 1
            if k < len(tokens) and tokens[k] == "{":
                stack.append((token, name))
                kinds = [kind for kind, _ in stack]
                if kinds == ["library", "cell"]:
                    cell = cells[name] = {"pins": {}, "flop": False}
                elif kinds == ["library", "cell", "ff"]:
                    cell["flop"] = True
                elif kinds == ["library", "cell", "pin"]:
                    cell["pins"][name] = {}
                k += 1
        elif following == ":":
            kinds = [kind for kind, _ in stack]
            if kinds == ["library", "cell", "pin"] and token in ("direction", "function"):
                cell["pins"][stack[-1][1]][token] = tokens[k + 2].strip('"')
            k += 3
        else:
            k += 1
    return cells


def run(command, cwd, what):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode != 0:
        sys.stdout.write(done.stdout[-3000:] + done.stderr[-3000:])
        raise SystemExit(f"logic_gates: {what} failed (exit {done.returncode})")
    return done.stdout


def synthesise(out):
    """The logic mapped onto the kit's cells by yosys, as a Verilog netlist."""
    netlist = os.path.join(out, "netlist.v")
    sources = " ".join(sorted(glob.glob(os.path.join(ROOT, "logic", "*.sv"))))
    say(f"synthesising logic/ onto {os.path.basename(LIBERTY)}")
    run(["yosys", "-q", "-l", "synth.log", "-p",
         f"read_slang {sources} --top {TOP}; hierarchy -check -top {TOP}; "
         f"synth -flatten -top {TOP}; dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
         f"opt_clean -purge; hilomap -singleton -hicell sg13g2_tiehi L_HI "
         f"-locell sg13g2_tielo L_LO; opt_clean; write_verilog -noattr {netlist}"],
        out, "yosys synthesis")
    return netlist


def netlist_json(netlist, out):
    path = os.path.join(out, "netlist.json")
    run(["yosys", "-q", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {netlist}; "
         f"hierarchy -check -top {TOP}; write_json {path}"], out, "yosys netlist read")
    with open(path) as f:
        return json.load(f)["modules"][TOP]


def pin_drivers(module, cells):
    """For every bit of each dly_* output: the chain of cells back to its source, and whether
    that source is a flip-flop's output reached through at most MOST_BUFFERS buffers."""
    drivers = {}
    for name, cell in module["cells"].items():
        pins = cells.get(cell["type"], {}).get("pins", {})
        for port, bits in cell["connections"].items():
            if pins.get(port, {}).get("direction") == "output":
                for bit in bits:
                    drivers[bit] = (name, cell, port)
    found = {}
    for port, info in sorted(module["ports"].items()):
        if not port.startswith(PIN_PREFIX) or info["direction"] != "output":
            continue
        for index, bit in enumerate(info["bits"]):
            chain, ok = [], False
            while True:
                if bit not in drivers:
                    chain.append(f"constant {bit}" if isinstance(bit, str) else "no driver")
                    break
                name, cell, pin = drivers[bit]
                kind = cells[cell["type"]]
                chain.append(f"{cell['type']}.{pin}")
                inputs = [p for p, d in kind["pins"].items() if d.get("direction") == "input"]
                function = kind["pins"][pin].get("function", "").strip("() ")
                if kind["flop"] and function in ("IQ", "IQN"):
                    ok = len(chain) - 1 <= MOST_BUFFERS
                    break
                if len(inputs) == 1 and function == inputs[0]:
                    bit = cell["connections"][inputs[0]][0]
                    continue
                break
            found[f"{port}[{index}]"] = (ok, chain)
    return found


def write_pins(module, out):
    """Declare the netlist's outputs for the testbench, and name the delay pins."""
    lines, pins = [], []
    for port, info in module["ports"].items():
        if info["direction"] != "output":
            continue
        width = len(info["bits"])
        lines.append(f"wire [{width - 1}:0] {port};" if width > 1 else f"wire {port};")
        if port.startswith(PIN_PREFIX):
            pins.append((port, width))
    if not pins:
        raise SystemExit(f"logic_gates: the netlist has no output named {PIN_PREFIX}*")
    lines.append(f"`define DLY_PINS {{{', '.join(p for p, _ in pins)}}}")
    lines.append(f"`define DLY_WIDTH {sum(w for _, w in pins)}")
    if any(p == "dly_gray" for p, _ in pins):
        lines.append("`define HAS_GRAY")
    if any(p != "dly_gray" for p, _ in pins):
        lines.append("`define HAS_VERNIER")
    with open(os.path.join(out, "logic_gates_pins.svh"), "w") as f:
        f.write("// Generated by benches/logic_gates.py from the netlist's ports\n")
        f.write("\n".join(lines) + "\n")
    return pins


def simulate(netlist, out):
    image = os.path.join(out, "logic_gates.vvp")
    say("compiling the testbench, the netlist and the kit's cell models with iverilog")
    run(["iverilog", "-g2012", "-o", image, "-I", out, os.path.join(HERE, "logic_gates.sv"),
         netlist, *CELL_MODELS], out, "iverilog")
    say("running vvp")
    text = run(["vvp", "-n", image], out, "vvp")
    sys.stdout.write(text)
    return text


def main():
    parser = argparse.ArgumentParser(description="Delay pins: one toggle a step at gate level, "
                                     "each pin from a flip-flop.")
    parser.add_argument("--netlist", help="check this gate-level netlist (for example the "
                        "flow's 6_final.v) instead of synthesising logic/")
    parser.add_argument("--out", default=BUILD, help="work folder")
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    for path in [LIBERTY, *CELL_MODELS]:
        if not os.path.isfile(path):
            raise SystemExit(f"logic_gates: {path} is missing")
    netlist = os.path.abspath(args.netlist) if args.netlist else synthesise(out)

    # trace each delay pin back to its source
    cells = liberty_cells(LIBERTY)
    module = netlist_json(netlist, out)
    unknown = sorted({c["type"] for c in module["cells"].values()} - set(cells))
    if unknown:
        raise SystemExit(f"logic_gates: cells not in the Liberty file: {unknown}")
    drivers = pin_drivers(module, cells)
    for pin, (ok, chain) in drivers.items():
        say(f"{pin} {'from a flop' if ok else 'NOT from a flop'}: {' <- '.join(chain)}")
    from_flops = sum(ok for ok, _ in drivers.values())

    # count the pin toggles of every step
    pins = write_pins(module, out)
    say(f"delay pins {', '.join(f'{p}[{w - 1}:0]' for p, w in pins)}")
    text = simulate(netlist, out)
    phase = re.search(r"^phase steps (\d+) single (\d+)$", text, re.M)
    vernier = re.search(r"^vernier steps (\d+) single (\d+)$", text, re.M)
    unknowns = re.search(r"^unknown pins (\d+) wrong values (\d+)$", text, re.M)
    if phase is None or unknowns is None:
        raise SystemExit("logic_gates: the simulation gave no step count")
    has_vernier = any(p != "dly_gray" for p, _ in pins)
    if has_vernier and vernier is None:
        raise SystemExit("logic_gates: the vernier pins exist but gave no step count")
    steps, single = int(phase.group(1)), int(phase.group(2))
    results = [("phase steps with one pin toggle", single, steps, steps == PHASE_STEPS)]
    if vernier is not None:
        steps, single = int(vernier.group(1)), int(vernier.group(2))
        results.append(("vernier steps with one pin toggle", single, steps,
                        steps >= VERNIER_STEPS))
    results.append(("delay pins from a flop", from_flops, len(drivers), True))

    # report
    passed = int(unknowns.group(1)) == 0 and int(unknowns.group(2)) == 0
    for what, good, total, complete in results:
        ok = complete and good == total
        passed = passed and ok
        say(f"{'pass' if ok else 'FAIL'} {what}: {good} of {total}")
    if not has_vernier:
        say("no vernier pins in this netlist, so the vernier is not stepped")
    print(f"gate_single_toggle_steps = {sum(r[1] for r in results[:-1])} of "
          f"{sum(r[2] for r in results[:-1])}")
    print(f"gate_pins_from_flops = {from_flops} of {len(drivers)}")
    print(f"logic_gates = {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
