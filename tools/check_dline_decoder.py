#!/usr/bin/env python3
"""Delay line decoder check at switch level"""
import re
import sys

RAILS = "ab"
LOADS = 63


def read_netlist(path):
    devices, plates = [], set()
    for line in open(path):
        device = re.match(r"X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_(nmos|pmos)", line)
        if device:
            drain, gate, source, kind = device.groups()
            devices.append((kind, drain, gate, source))
        capacitor = re.match(r"X\S+ \S+ (p[ab]\d+) cap_cmim", line)
        if capacitor:
            plates.add(capacitor.group(1))
    return devices, plates


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def evaluate(devices, step):
    """Levels of every net at a step count; None for a floating net. Returns (levels, shorted)."""
    gray = step ^ (step >> 1)
    fixed = {"vdd": 1, "vss": 0}
    for bit in range(6):
        fixed[f"c{bit}"] = (gray >> bit) & 1
    levels = dict(fixed)

    # Iterate the static gates to a fixed point
    for _ in range(60):
        nets = Nets()
        for kind, drain, gate, source in devices:
            level = levels.get(gate)
            if level is not None and level == (1 if kind == "nmos" else 0):
                nets.join(drain, source)
        high, low = nets.find("vdd"), nets.find("vss")
        if high == low:
            return levels, True
        updated = dict(fixed)
        for kind, drain, gate, source in devices:
            for net in (drain, source):
                if net in fixed:
                    continue
                root = nets.find(net)
                if root == high:
                    updated[net] = 1
                elif root == low:
                    updated[net] = 0
        if updated == levels:
            return levels, False
        levels = updated
    return levels, True


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "ip/dline.sp"
    devices, plates = read_netlist(path)
    expected = {f"p{rail}{k}" for rail in RAILS for k in range(1, LOADS + 1)}
    if not devices or plates != expected:
        print(f"check_dline_decoder: {path}: {len(devices)} transistors, {len(plates)} load plates "
              f"(want {len(expected)}); nothing checked")
        sys.exit(2)

    print(f"check_dline_decoder: {path}: {len(devices)} transistors, {len(plates)} load plates")
    mismatches = shorts = 0
    for step in range(64):
        levels, shorted = evaluate(devices, step)
        if shorted:
            shorts += 1
            print(f"step {step}: vdd and vss joined, or no fixed point")
            continue
        for plate in sorted(expected):
            load = int(plate[2:])
            tied = levels.get(plate) == 0
            if tied != (load <= step):
                mismatches += 1
                print(f"step {step}: load {plate} {'on' if tied else 'off'}")
        if step % 16 == 15:
            print(f"steps 0 to {step} checked")
    print(f"check_dline_decoder: mismatches {mismatches}, shorts {shorts}")
    sys.exit(1 if mismatches or shorts else 0)


if __name__ == "__main__":
    main()
