#!/usr/bin/env python3
"""Write the channel's ngspice ladders from the route table."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "channel" / "route.toml"


def load(path=TABLE, **override):
    """The table as one flat dict in SI units, with the section's values derived.

    override: keys of the flat dict in the table's own units (r_ohm_per_mm, cm_ff_per_mm, ...),
    used by a tuning run; the written files carry the table's values only."""
    with open(path, "rb") as f:
        raw = tomllib.load(f)
    t = dict(raw["route"])
    t.update({"bump_" + k: v for k, v in raw["bump"].items()})
    t.update(override)
    n = int(t["sections"])
    if n < 20:
        raise ValueError("at least 20 sections, the table has %d" % n)
    mm = 1e-3
    d = {
        "length": t["length_mm"] * mm,
        "sections": n,
        "r": t["r_ohm_per_mm"] / mm,
        "l": t["l_nh_per_mm"] * 1e-9 / mm,
        "c": t["c_pf_per_mm"] * 1e-12 / mm,
        "r_skin": t["r_skin_ohm_per_mm"] / mm,
        "l_skin": t["l_skin_nh_per_mm"] * 1e-9 / mm,
        "c_diel": t["c_diel_ff_per_mm"] * 1e-15 / mm,
        "f_diel": t["f_diel_ghz"] * 1e9,
        "cm": t["cm_ff_per_mm"] * 1e-15 / mm,
        "cm2": t["cm2_ff_per_mm"] * 1e-15 / mm,
        "bump_l": t["bump_l_ph"] * 1e-12,
        "bump_r": t["bump_r_mohm"] * 1e-3,
        "bump_c": t["bump_c_ff"] * 1e-15,
        "table": t,
    }
    if d["l_skin"] >= d["l"]:
        raise ValueError("l_skin must be a part of l")
    if d["c_diel"] + 2 * d["cm"] + d["cm2"] >= d["c"]:
        raise ValueError("c_diel and the mutuals must be a part of c")
    d["dl"] = d["length"] / n
    # r_diel per unit length is an admittance's inverse: a section's resistor is r_diel / dl
    d["r_diel"] = 1.0 / (2 * math.pi * d["f_diel"] * d["c_diel"])  # ohm m
    return d


def totals(d):
    """Whole-wire figures of the table (low-frequency totals, lossless Z0 and delay)."""
    length = d["length"]
    lt, ct = d["l"] * length, d["c"] * length
    out = {
        "l_total_nh": lt * 1e9,
        "c_total_pf": ct * 1e12,
        "z0_ohm": math.sqrt(lt / ct),
        "delay_ps": math.sqrt(lt * ct) * 1e12,
        "r_dc_ohm": d["r"] * length,
        "cm_total_ff": d["cm"] * length * 1e15,
        "cm_fraction": d["cm"] / d["c"],
    }
    for f in (1e9, 10e9):
        w = 2 * math.pi * f
        zs = 1.0 / (1.0 / d["r_skin"] + 1.0 / (1j * w * d["l_skin"]))
        out["r_%dghz_ohm" % round(f / 1e9)] = (d["r"] + zs.real) * length
        tau = d["r_diel"] * d["c_diel"]
        g = (w * tau) ** 2 / (d["r_diel"] * (1 + (w * tau) ** 2))
        out["tan_delta_%dghz" % round(f / 1e9)] = g / (w * d["c"])
    return out


def g(x):
    """A value for the netlist: six significant digits, plain exponent, no locale."""
    return "%.6g" % x


def wire(name, port_n, port_f, d, c_ground):
    """Series and own-shunt elements of one wire; its route nodes are name_0 .. name_N."""
    n, dl = d["sections"], d["dl"]
    lines = ["* wire %s: bump, %d sections, bump" % (name, n)]
    # near bump: die port -> R -> L -> route node 0, landing pad C at node 0
    lines.append("Rbn_%s %s %s_bn %s" % (name, port_n, name, g(d["bump_r"])))
    lines.append("Lbn_%s %s_bn %s_0 %s" % (name, name, name, g(d["bump_l"])))
    lines.append("Cbn_%s %s_0 gnd %s" % (name, name, g(d["bump_c"])))
    for k in range(1, n + 1):
        a, b = "%s_%d" % (name, k - 1), "%s_%d" % (name, k)
        r, s = "%s_r%d" % (name, k), "%s_s%d" % (name, k)
        lines.append("R%s%d %s %s %s" % (name, k, a, r, g(d["r"] * dl)))
        lines.append("Rk%s%d %s %s %s" % (name, k, r, s, g(d["r_skin"] * dl)))
        lines.append("Lk%s%d %s %s %s" % (name, k, r, s, g(d["l_skin"] * dl)))
        lines.append("L%s%d %s %s %s" % (name, k, s, b, g((d["l"] - d["l_skin"]) * dl)))
    for k in range(0, n + 1):
        h = 0.5 if k in (0, n) else 1.0
        node = "%s_%d" % (name, k)
        lines.append("C%s%d %s gnd %s" % (name, k, node, g(c_ground * dl * h)))
        lines.append("Rd%s%d %s %s_d%d %s" % (name, k, node, name, k, g(d["r_diel"] / (dl * h))))
        lines.append("Cd%s%d %s_d%d gnd %s" % (name, k, name, k, g(d["c_diel"] * dl * h)))
    # far bump: route node N, landing pad C -> L -> R -> die port
    lines.append("Cbf_%s %s_%d gnd %s" % (name, name, n, g(d["bump_c"])))
    lines.append("Lbf_%s %s_%d %s_bf %s" % (name, name, n, name, g(d["bump_l"])))
    lines.append("Rbf_%s %s_bf %s %s" % (name, name, port_f, g(d["bump_r"])))
    return lines


def mutual(x, y, cm, d):
    n, dl = d["sections"], d["dl"]
    lines = ["* mutual capacitance %s-%s" % (x, y)]
    for k in range(0, n + 1):
        h = 0.5 if k in (0, n) else 1.0
        lines.append("Cm%s%s%d %s_%d %s_%d %s" % (x, y, k, x, k, y, k, g(cm * dl * h)))
    return lines


def header(title, table_name):
    """The generated file's title and the line that names its generator."""
    return [
        "* %s" % title,
        "* Generated by channel/gen_ladder.py from %s; edit the table, not this file." % table_name,
    ]


def route3(d, table_name="channel/route.toml"):
    cm, cm2 = d["cm"], d["cm2"]
    c_outer = d["c"] - d["c_diel"] - cm - cm2
    c_victim = d["c"] - d["c_diel"] - 2 * cm
    lines = header("route3 three coupled wires of the 5 mm route", table_name)
    lines.append(".subckt route3 a_n v_n b_n a_f v_f b_f gnd")
    lines += wire("a", "a_n", "a_f", d, c_outer)
    lines += wire("v", "v_n", "v_f", d, c_victim)
    lines += wire("b", "b_n", "b_f", d, c_outer)
    lines += mutual("a", "v", cm, d)
    lines += mutual("v", "b", cm, d)
    if cm2 > 0:
        lines += mutual("a", "b", cm2, d)
    lines.append(".ends route3")
    return "\n".join(lines) + "\n"


def route1(d, table_name="channel/route.toml"):
    lines = header("route1 clock wire of the 5 mm route", table_name)
    lines.append(".subckt route1 n f gnd")
    lines += wire("c", "n", "f", d, d["c"] - d["c_diel"])
    lines.append(".ends route1")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--table", default=str(TABLE))
    ap.add_argument("--out", default=str(ROOT / "channel"))
    ap.add_argument("--check", action="store_true",
                    help="compare with the files in --out and write nothing")
    a = ap.parse_args(argv)
    table = Path(a.table).resolve()
    try:
        name = table.relative_to(ROOT).as_posix()
    except ValueError:
        name = table.name
    d = load(table)
    files = {"route3.sp": route3(d, name), "route1.sp": route1(d, name)}
    out = Path(a.out)
    bad = 0
    for fn, text in files.items():
        p = out / fn
        if a.check:
            if not p.exists() or p.read_text() != text:
                print("differs from the table: %s" % p)
                bad += 1
        else:
            p.write_text(text)
    if not a.check:
        t = totals(d)
        print("wrote %s: Z0 %.1f ohm, delay %.1f ps, R %.1f ohm, Cm %.1f fF"
              % (", ".join(str(out / f) for f in files), t["z0_ohm"], t["delay_ps"],
                 t["r_dc_ohm"], t["cm_total_ff"]))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
