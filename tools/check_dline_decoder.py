#!/usr/bin/env python3
"""Vernier decoder check at switch level"""
import re
import sys

LOADS = 7
CODE_PINS = ("c0", "c1", "c2")
X = "x"
FLOATING = "z"

DEVICE = re.compile(r"X(\S+) (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos)( [^$]*)?(\$.*)?$")
CAPACITOR = re.compile(r"C\S+ \S+ \S+ [\d.]+[fp]( +\$.*)?$")
LOAD = re.compile(r"L(\d+)([a-z])$")


class NetlistError(Exception):
    pass


def read_netlist(path):
    """Devices of the dline subcircuit as (name, kind, drain, gate, source); every line must parse."""
    devices, ports, inside = [], None, False
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith(".subckt "):
                words = text.split()
                if words[1] != "dline" or inside:
                    raise NetlistError(f"line {number}: unexpected subcircuit: {text}")
                ports, inside = words[2:], True
                continue
            if text.startswith(".ends"):
                inside = False
                continue
            device = DEVICE.match(text)
            if inside and device:
                name, drain, gate, source, _, kind = device.groups()[:6]
                devices.append((name, kind, drain, gate, source))
                continue
            if inside and CAPACITOR.match(text):
                continue
            raise NetlistError(f"line {number}: not parsed: {text}")
    if ports is None:
        raise NetlistError("no .subckt dline")
    if ports != ["in", "out", *CODE_PINS, "vdd", "vss"]:
        raise NetlistError(f"ports are {' '.join(ports)}")
    return devices


def conducts(kind, gate):
    """1 when the switch is on, 0 when off, X when its gate is unknown."""
    if gate == X:
        return X
    return int(gate == (1 if kind == "nmos" else 0))


def evaluate(devices, sources, levels):
    """Each net's level from the sources it may reach through switches that may conduct."""
    definite, possible = {}, {}
    for kind, drain, gate, source in devices:
        state = conducts(kind, levels.get(gate, X))
        if state == 0:
            continue
        for graph in ((possible, definite) if state == 1 else (possible,)):
            graph.setdefault(drain, set()).add(source)
            graph.setdefault(source, set()).add(drain)

    def reach(graph, net):
        """Sources reached from net; a path ends at the first source it meets."""
        seen, todo = {net}, [net]
        while todo:
            for other in graph.get(todo.pop(), ()):
                if other not in seen:
                    seen.add(other)
                    if other not in sources:
                        todo.append(other)
        return {sources[n] for n in seen if n in sources}

    result = dict(sources)
    for net in {n for _, d, _, s in devices for n in (d, s)} - set(sources):
        if {0, 1} <= reach(definite, net):
            raise NetlistError(f"{net} joins vdd and vss")
        found = reach(possible, net)
        result[net] = found.pop() if len(found) == 1 else X if found else FLOATING
    return result


def settle(devices, sources, start=None):
    """Ternary settling at switch level; a net cut off from every source keeps its charge.

    From every net unknown it gives the settled state. From a settled state with one source at
    X, levels may only move toward X, and every net left at X may glitch while that source
    changes. Returns the levels and the nets left floating."""
    nets = {n for _, d, _, s in devices for n in (d, s)}
    levels = dict(start) if start else {n: X for n in nets}
    levels.update(sources)
    for _ in range(len(nets) + 2):
        found = evaluate(devices, sources, levels)
        floating = {n for n, v in found.items() if v == FLOATING}
        updated = {n: levels[n] if v == FLOATING else v for n, v in found.items()}
        if start:
            updated = {n: X if levels.get(n, v) != v else v for n, v in updated.items()}
        if updated == levels:
            return levels, floating
        levels = updated
    raise NetlistError("no settled state")


def pins(code):
    gray = code ^ (code >> 1)
    return {pin: (gray >> bit) & 1 for bit, pin in enumerate(CODE_PINS)}


def load_state(kind, level):
    """1 when a gate load is on (its channel inverted while the clock node is on its side)."""
    if level == X:
        return X
    return int(level == (0 if kind == "nmos" else 1))


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "ip/dline.sp"
    try:
        devices = read_netlist(path)
    except (OSError, NetlistError) as error:
        print(f"check_dline_decoder: {path}: {error}; nothing checked")
        sys.exit(2)

    loads = {}
    for name, kind, drain, gate, source in devices:
        label = LOAD.match(name)
        if (drain == source) != bool(label):
            problem = "a gate load not named L<k><half>" if drain == source else "named as a load but no gate load"
            print(f"check_dline_decoder: {path}: X{name} is {problem}; nothing checked")
            sys.exit(2)
        if label:
            loads.setdefault(int(label.group(1)), []).append((name, kind, drain))
    if not devices or sorted(loads) != list(range(1, LOADS + 1)):
        print(f"check_dline_decoder: {path}: {len(devices)} transistors, loads {sorted(loads)} "
              f"(want 1 to {LOADS}); nothing checked")
        sys.exit(2)
    switches = [(kind, drain, gate, source) for name, kind, drain, gate, source in devices if drain != source]
    print(f"check_dline_decoder: {path}: {len(devices)} transistors, "
          f"{sum(len(v) for v in loads.values())} gate loads in {LOADS} loads")

    # Hold every net that drives a gate or a load channel, and out, to a level
    driven = ({gate for _, _, gate, _ in switches} | {c for v in loads.values() for _, _, c in v} | {"out"})
    driven -= {"in", "vdd", "vss", *CODE_PINS}
    failures = 0

    def fail(message):
        nonlocal failures
        failures += 1
        print(f"  FAIL {message}")

    # Decode every code with the clock input at either level
    settled = {}
    for code in range(LOADS + 1):
        for clock in (0, 1):
            sources = {"vdd": 1, "vss": 0, "in": clock, **pins(code)}
            try:
                levels, floating = settle(switches, sources)
            except NetlistError as error:
                fail(f"code {code}, in {clock}: {error}")
                continue
            unknown = sorted(n for n in driven if levels.get(n) == X or n in floating)
            if unknown:
                fail(f"code {code}, in {clock}: {' '.join(unknown)} not driven to a level")
            if levels.get("out") != clock:
                fail(f"code {code}: out is {levels.get('out')} with in {clock}")
            for k, halves in sorted(loads.items()):
                for name, kind, channel in halves:
                    state = load_state(kind, levels.get(channel, X))
                    if state != int(k <= code):
                        word = {1: "on", 0: "off"}.get(state, "unknown")
                        fail(f"code {code}: load X{name} is {word}")
            if clock == 0:
                settled[code] = levels
        on = [k for k in sorted(loads) if k <= code]
        print(f"code {code} (c2 c1 c0 = {pins(code)['c2']}{pins(code)['c1']}{pins(code)['c0']}): "
              f"loads {on[0] if on else '-'}{' to ' + str(on[-1]) if len(on) > 1 else ''} on")

    # Step the code by one each way with the changing pin at X
    for code in range(LOADS):
        if code not in settled or code + 1 not in settled:
            continue
        before, after = settled[code], settled[code + 1]
        changed = [pin for pin in CODE_PINS if pins(code)[pin] != pins(code + 1)[pin]]
        if len(changed) != 1:
            fail(f"step {code} to {code + 1} changes {len(changed)} pins")
            continue
        before_step = failures
        for start, end in ((code, code + 1), (code + 1, code)):
            sources = {"vdd": 1, "vss": 0, "in": 0, **pins(start), changed[0]: X}
            try:
                levels, _ = settle(switches, sources, settled[start])
            except NetlistError as error:
                fail(f"step {start} to {end}: {error}")
                continue
            moving = sorted(n for n in driven if levels.get(n) == X)
            glitches = [n for n in moving if before.get(n) == after.get(n)]
            if glitches:
                fail(f"step {start} to {end}: {' '.join(glitches)} may glitch")
            moved = sorted({k for k, halves in loads.items() for _, _, channel in halves if channel in moving})
            if moved != [code + 1]:
                fail(f"step {start} to {end}: loads {moved} move, want [{code + 1}]")
        if failures == before_step:
            print(f"step {code} <-> {code + 1}: {changed[0]} changes, load {code + 1} moves, nothing else")

    print(f"check_dline_decoder: {failures} failure(s)")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
