#!/usr/bin/env python3
"""Switch-level check of ip/dline.sp's decoder: for every code 0..63 (Gray-coded, c = k xor (k >> 1))
load k's bottom plate b<k> must be tied to vss exactly when k <= the step count.

Usage (from the project's root): python3 tools/check_dline_decoder.py [ip/dline.sp]
Each transistor is an ideal switch (NMOS on at a high gate, PMOS at a low gate); the static gates
are iterated to a fixed point. Prints the number of mismatches and exits non-zero on any mismatch,
on a contention, or when the netlist holds no transistors.
"""
import re
import sys

path = sys.argv[1] if len(sys.argv) > 1 else "ip/dline.sp"
devs = []
for line in open(path):
    m = re.match(r"X\S+ (\S+) (\S+) (\S+) (\S+) sg13_lv_(nmos|pmos)", line)
    if m:
        devs.append((m.group(5), m.group(1), m.group(2), m.group(3)))
if not devs:
    print("no transistors found in", path)
    sys.exit(2)
contentions = 0


def evaluate(code):
    global contentions
    g = code ^ (code >> 1)
    val = {"vdd": 1, "vss": 0}
    for i in range(6):
        val[f"c{i}"] = (g >> i) & 1
    nodes = set(d[1] for d in devs) | set(d[3] for d in devs)

    def on(d):
        gv = val.get(d[2])
        return gv is not None and ((d[0] == "nmos" and gv == 1) or (d[0] == "pmos" and gv == 0))

    for _ in range(40):  # static gates: iterate to a fixed point
        changed = False
        for nd in nodes:
            if nd in ("vdd", "vss") or (nd.startswith("c") and nd[1:].isdigit()):
                continue

            def reach(target):
                seen = {nd}
                stack = [nd]
                while stack:
                    x = stack.pop()
                    if x == target:
                        return True
                    for d in devs:
                        if on(d) and (d[1] == x or d[3] == x):
                            y = d[3] if d[1] == x else d[1]
                            if y in ("vdd", "vss") and y != target:
                                continue
                            if y not in seen:
                                seen.add(y)
                                stack.append(y)
                return False
            up, dn = reach("vdd"), reach("vss")
            if up and dn:
                print("contention at code", code, "node", nd)
                contentions += 1
                continue
            v = 1 if up else 0 if dn else None
            if v is not None and val.get(nd) != v:
                val[nd] = v
                changed = True
        if not changed:
            break
    return val


bad = 0
for code in range(64):
    val = evaluate(code)
    for k in range(1, 64):
        if (val.get(f"b{k}") == 0) != (code >= k):
            bad += 1
            print(f"code {code}: load {k} {'on' if val.get(f'b{k}') == 0 else 'off'}")
print("mismatches", bad, "contentions", contentions)
sys.exit(1 if bad or contentions else 0)
