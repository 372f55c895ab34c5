#!/usr/bin/env python3
"""Phase rotator steering check at switch level"""
import math
import re
import sys

PINS = [f"c{bit}" for bit in range(6)]
INPUTS = {"ip": ("I", 1), "im": ("I", -1), "qp": ("Q", 1), "qm": ("Q", -1)}
UNITS = ["q", "i"] + [str(j) for j in range(1, 16)]
X = "X"


class NetlistError(Exception):
    pass


def read_netlist(path):
    """MOS devices and resistors as dicts, and the subcircuit's ports; any line not understood is an error."""
    devices, resistors, ports = [], [], None
    number = re.compile(r"([0-9.eE+-]+)u")
    for count, raw in enumerate(open(path), 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            pass
        elif words[0][0] in "xX" and len(words) >= 6 and words[5].startswith("sg13_lv_"):
            kind = words[5][len("sg13_lv_"):]
            width = dict(w.split("=", 1) for w in words[6:] if "=" in w).get("w", "")
            match = number.fullmatch(width)
            if kind not in ("nmos", "pmos") or not match:
                raise NetlistError(f"{path}:{count}: unparsed device: {line}")
            devices.append(dict(name=words[0], kind=kind, drain=words[1], gate=words[2],
                                source=words[3], width=float(match.group(1))))
        elif words[0][0] in "xX" and len(words) >= 5 and words[4] == "rppd":
            resistors.append(dict(name=words[0], kind="rppd", drain=words[1], gate=None, source=words[2]))
        elif words[0][0] in "xX" and len(words) >= 4 and words[3] == "cap_cmim":
            pass
        elif words[0][0] in "cC" and len(words) == 4:
            pass
        else:
            raise NetlistError(f"{path}:{count}: unparsed line: {line}")
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    return devices, resistors, ports


def gray_value(bits):
    value, acc = 0, 0
    for bit in reversed(bits):
        acc ^= bit
        value = 2 * value + acc
    return value


def pin_levels(code):
    gray = code ^ (code >> 1)
    return {f"c{bit}": (gray >> bit) & 1 for bit in range(6)}


def expected_tails(code):
    """(side, sign) each unit must reach at a code: the quadrant value f steers, c4 and c5 sign."""
    levels = pin_levels(code)
    f = gray_value([levels[f"c{bit}"] for bit in range(4)])
    signs = {"I": -1 if levels["c4"] else 1, "Q": -1 if levels["c5"] else 1}
    want = {}
    for unit in UNITS:
        if unit in ("q", "i"):
            side = unit.upper()
        else:
            side = "Q" if f >= int(unit) else "I"
        want[unit] = (side, signs[side])
    return want


class Circuit:
    def __init__(self, devices, resistors, ports):
        missing = [port for port in PINS + list(INPUTS) + ["op", "om", "vbn", "vdd", "vss"] if port not in ports]
        if missing:
            raise NetlistError(f"ports missing: {' '.join(missing)}")
        self.devices = devices
        self.pairs = [d for d in devices if d["gate"] in INPUTS]
        self.units = {}
        for d in devices:
            if d["gate"] == "vbn" and d["source"] == "vss" and d["kind"] == "nmos":
                name = d["name"][2:] if d["name"][:2] in ("XU", "xu") else None
                if name is None or name in self.units:
                    raise NetlistError(f"{d['name']}: a current source that is not one named unit")
                self.units[name] = d
        if sorted(self.units) != sorted(UNITS):
            raise NetlistError(f"units found: {' '.join(sorted(self.units))}; want q, i and 1 to 15")
        self.logic = [d for d in devices if d not in self.pairs and d not in self.units.values()]

        # tails: each pair's common source, with its side and sign from the drains
        self.tails = {}
        for d in self.pairs:
            side, polarity = INPUTS[d["gate"]]
            if d["drain"] not in ("op", "om"):
                raise NetlistError(f"{d['name']}: pair drain {d['drain']} is not op or om")
            sign = polarity * (1 if d["drain"] == "om" else -1)
            tail = self.tails.setdefault(d["source"], (side, sign))
            if tail != (side, sign):
                raise NetlistError(f"{d['name']}: tail {d['source']} mixes sides or signs")
        if sorted(self.tails.values()) != sorted([("I", 1), ("I", -1), ("Q", 1), ("Q", -1)]):
            raise NetlistError(f"tails found: {self.tails}")
        self.tail_of = {value: net for net, value in self.tails.items()}

        # steering network: the channels reached from the unit drains and the tails
        analog = set(self.tails) | {d["drain"] for d in self.units.values()}
        grown = True
        while grown:
            grown = False
            for d in self.logic:
                ends = {d["drain"], d["source"]}
                if ends & analog and not ends <= analog:
                    analog |= ends
                    grown = True
        gates = {d["gate"] for d in self.logic}
        bad = analog & ({"vdd", "vss"} | gates | set(PINS))
        if bad:
            raise NetlistError(f"steering nets touch rails or logic: {' '.join(sorted(bad))}")
        self.switches = [d for d in self.logic if d["drain"] in analog]
        for d in self.switches:
            if d["kind"] != "nmos":
                raise NetlistError(f"{d['name']}: steering switch is not an NMOS")
        self.gates = [d for d in self.logic if d not in self.switches]
        self.analog = analog
        # a resistor between logic nets only slows an edge: for the logic it is a wire
        self.wires = [r for r in resistors if not {r["drain"], r["source"]} & (analog | {"vdd", "vss", "op", "om"})]

    def conducts(self, device, levels):
        if device["kind"] == "rppd":
            return True
        level = levels.get(device["gate"], X)
        if level == X:
            return X
        return level == (1 if device["kind"] == "nmos" else 0)

    def reach(self, sources, levels, definite):
        """Nets joined to the sources through channels that are on (or maybe on); rails and pins end a path."""
        seen, todo = set(sources), list(sources)
        ends = {"vdd", "vss"} | set(PINS)
        while todo:
            net = todo.pop()
            if net in ends and net not in sources:
                continue
            for d in self.gates + self.wires:
                state = self.conducts(d, levels)
                if state is False or (definite and state == X):
                    continue
                for one, other in ((d["drain"], d["source"]), (d["source"], d["drain"])):
                    if one == net and other not in seen:
                        seen.add(other)
                        todo.append(other)
        return seen

    def evaluate_once(self, levels):
        pins = {pin: levels.get(pin, X) for pin in PINS}
        high = ["vdd"] + [pin for pin, level in pins.items() if level == 1]
        low = ["vss"] + [pin for pin, level in pins.items() if level == 0]
        unknown = [pin for pin, level in pins.items() if level == X]
        up_def, up_pos = self.reach(high, levels, True), self.reach(high + unknown, levels, False)
        dn_def, dn_pos = self.reach(low, levels, True), self.reach(low + unknown, levels, False)
        result = {}
        nets = {d["drain"] for d in self.gates + self.wires} | {d["source"] for d in self.gates + self.wires}
        for net in nets:
            if net in ("vdd", "vss") or net in PINS:
                continue
            if net in up_def and net in dn_def:
                raise NetlistError(f"vdd and vss joined through {net}")
            if net in up_def and net not in dn_pos:
                result[net] = 1
            elif net in dn_def and net not in up_pos:
                result[net] = 0
            elif net in up_pos or net in dn_pos:
                result[net] = X
            else:
                result[net] = None
        return result

    def settle(self, pins, start=None, monotone=False):
        """Iterate the logic to a fixed point; monotone keeps every change as X (Eichelberger's A)."""
        levels = {"vdd": 1, "vss": 0}
        levels.update(pins)
        if start:
            levels.update({k: v for k, v in start.items() if k not in pins})
        for _ in range(100):
            new = self.evaluate_once(levels)
            changed = False
            for net, value in new.items():
                if value is None:
                    value = levels.get(net, X)
                if monotone and net in levels and levels[net] != value:
                    value = X
                if levels.get(net) != value:
                    levels[net] = value
                    changed = True
            if not changed:
                return levels
        raise NetlistError("the logic does not settle")

    def tails_reached(self, unit_net, levels, definite, blocked=None):
        """Tails reached from a unit's drain through steering switches; a tail ends a path."""
        seen, todo, found = {unit_net}, [unit_net], set()
        while todo:
            net = todo.pop()
            if net in self.tails:
                found.add(net)
                continue
            for d in self.switches:
                state = self.conducts(d, levels)
                if state is False or (definite and state == X):
                    continue
                for a, b in ((d["drain"], d["source"]), (d["source"], d["drain"])):
                    if a == net and b not in seen and b != blocked:
                        seen.add(b)
                        todo.append(b)
        return found

    def paths(self, net, target, levels, visited):
        """Simple paths from net to a tail over switches that are on; parallel devices count once."""
        if net == target:
            return 1
        if net in self.tails:
            return 0
        neighbours = set()
        for d in self.switches:
            if self.conducts(d, levels) is True:
                if d["drain"] == net:
                    neighbours.add(d["source"])
                elif d["source"] == net:
                    neighbours.add(d["drain"])
        return sum(self.paths(n, target, levels, visited | {n}) for n in neighbours - visited)


def check(path):
    devices, resistors, ports = read_netlist(path)
    if not devices:
        raise NetlistError(f"{path}: no devices")
    circuit = Circuit(devices, resistors, ports)
    print(f"check_rotator_decoder: {path}: {len(devices)} MOS, {len(circuit.switches)} steering switches, "
          f"{len(circuit.gates)} logic devices, {len(circuit.units)} units, {len(circuit.tails)} tails")
    failures = []

    # every code: each unit reaches its own tail through exactly one path
    states, reached = {}, {}
    for code in range(64):
        pins = pin_levels(code)
        levels = circuit.settle(pins)
        states[code] = levels
        for d in circuit.switches:
            if levels.get(d["gate"]) not in (0, 1):
                failures.append(f"code {code}: switch {d['name']} gate {d['gate']} is {levels.get(d['gate'])}")
        want = expected_tails(code)
        reached[code] = {}
        for unit, d in circuit.units.items():
            tails = circuit.tails_reached(d["drain"], levels, True)
            reached[code][unit] = tails
            target = circuit.tail_of[want[unit]]
            if tails != {target}:
                failures.append(f"code {code}: unit {unit} reaches {sorted(tails)}, want {target}")
            elif circuit.paths(d["drain"], target, levels, {d["drain"]}) != 1:
                failures.append(f"code {code}: unit {unit} has more than one path to {target}")
        if code % 16 == 15:
            print(f"codes 0 to {code}: static steering checked")

    # the weights: the phase of a I + b Q rises every code, once round in 64 codes
    total = 0.0
    previous = None
    for code in range(64):
        a = b = 0.0
        for unit, d in circuit.units.items():
            side, sign = expected_tails(code)[unit]
            if side == "I":
                a += sign * d["width"]
            else:
                b += sign * d["width"]
        phase = math.degrees(math.atan2(b, a))
        if previous is not None:
            step = (phase - previous) % 360
            if not 0 < step < 45:
                failures.append(f"code {code}: drawn weights turn the phase by {step:.1f} degrees")
            total += step
        previous = phase
    print(f"codes 0 to 63: drawn weights turn the phase by {total:.1f} degrees")

    # every one-code step, both ways: the changing pin at X moves one unit and nothing else
    steps = 0
    for code in range(63):
        for first, second in ((code, code + 1), (code + 1, code)):
            before, after = pin_levels(first), pin_levels(second)
            pin = [p for p in PINS if before[p] != after[p]]
            if len(pin) != 1:
                failures.append(f"step {first} to {second}: {len(pin)} pins change")
                continue
            pin = pin[0]
            mid = circuit.settle({**before, pin: X}, start=states[first], monotone=True)
            end = circuit.settle(after, start=mid)
            for net, value in states[second].items():
                if end.get(net) != value:
                    failures.append(f"step {first} to {second}: {net} ends at {end.get(net)}, want {value}")
            for d in circuit.switches:
                gate = d["gate"]
                if states[first].get(gate) == states[second].get(gate) and mid.get(gate) == X:
                    failures.append(f"step {first} to {second}: static hazard on {gate}, gate of {d['name']}")
            moving = [u for u in UNITS if reached[first][u] != reached[second][u]]
            if len(moving) != 1:
                failures.append(f"step {first} to {second}: units {moving} change tail, want exactly one")
                continue
            mover = moving[0]
            mover_net = circuit.units[mover]["drain"]
            allowed = reached[first][mover] | reached[second][mover]
            maybe = circuit.tails_reached(mover_net, mid, False)
            if not maybe <= allowed:
                failures.append(f"step {first} to {second}: moving unit {mover} may reach {sorted(maybe)}")
            # the mover's own switches bridge the sides while it moves, so paths through its drain are its
            for unit, d in circuit.units.items():
                if unit == mover:
                    continue
                maybe = circuit.tails_reached(d["drain"], mid, False, blocked=mover_net)
                sure = circuit.tails_reached(d["drain"], mid, True, blocked=mover_net)
                if maybe != reached[first][unit] or sure != reached[first][unit]:
                    failures.append(f"step {first} to {second} (pin {pin} at X): unit {unit} reaches "
                                    f"{sorted(sure)} surely and {sorted(maybe)} maybe, want {sorted(reached[first][unit])}")
            steps += 1
        if code % 16 == 15:
            print(f"steps up to code {code + 1}: ternary check done, both ways")
    print(f"steps up to code 63: ternary check done, both ways")
    return failures, steps


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "ip/rotator.sp"
    try:
        failures, steps = check(path)
    except (NetlistError, OSError) as error:
        print(f"check_rotator_decoder: {error}; nothing checked")
        sys.exit(2)
    for failure in failures[:40]:
        print(failure)
    if len(failures) > 40:
        print(f"... and {len(failures) - 40} more")
    print(f"check_rotator_decoder: 64 codes and {steps} steps, {len(failures)} failures")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
