"""Lane deck: no receiving-die capacitance besides pad_esd."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def elements(path):
    """Element lines of a netlist with '+' continuations joined: (name, nodes and values)."""
    out, cur = [], None
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if cur is not None:
                cur += " " + line[1:]
            continue
        if cur is not None:
            out.append(cur)
        cur = line
    if cur is not None:
        out.append(cur)
    return [l.split() for l in out]


def lane_deck(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "lane.py"), "--behavioural",
                        "--deck-only", "--out", str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return os.path.join(tmp_path, "lane.sp")


# A second die capacitor at a far bump would count the receiving die's 200 fF twice (about
# 4.2 dB of loss instead of 3 dB), which the channel bench, with its own ideal dies, would miss.
def test_far_bumps_reach_only_route_and_slice(tmp_path):
    deck = lane_deck(tmp_path)
    for node in ("far_v", "far_c"):
        users = [e[0].lower() for e in elements(deck) if node in e[1:]]
        assert sorted(users) == ["xch1" if node == "far_c" else "xch3", "xs"], (node, users)


def test_slice_pads_are_pad_esd_alone():
    el = elements(os.path.join(ROOT, "ip", "rx_slice.sp"))
    body = [e for e in el if not e[0].startswith(".")]
    for port, pad in (("din_pad", "xpad_d"), ("clk_pad", "xpad_c")):
        users = [e for e in body if port in e[1:]]
        assert [e[0].lower() for e in users] == [pad], users
        assert users[0][-1] == "pad_esd"


def test_ladder_far_ports_carry_no_die_capacitor():
    for f, ports in (("route3.sp", ("a_f", "v_f", "b_f")), ("route1.sp", ("f",))):
        for e in elements(os.path.join(ROOT, "channel", f)):
            if e[0][0].lower() == "c":
                assert not set(e[1:3]) & set(ports), (f, e)


def test_drivers_are_b_sources_through_the_same_corners(tmp_path):
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import lane
    import stimulus
    src = stimulus.lane_sources(vdd=1.2, symbols=40)
    for w in ("a", "v", "b", "c"):
        pwl = src["lines"][w].replace("\n+", " ").split("PWL(")[1].rstrip(" )").split()
        corners = [(float(t[:-1]) * 1e-9, float(v)) for t, v in zip(pwl[0::2], pwl[1::2])]
        line = lane.driver_source(src["lines"][w])
        assert line.startswith(f"Btx_{w} tx_{w} 0 V=pwl(time,")
        body = line.split("pwl(time,")[1].replace("\n+", " ").rstrip(")").split(",")
        values = [float(x) for x in body]
        points = list(zip(values[0::2], values[1::2]))
        # the same corners, then the last level held past the run
        assert len(points) == len(corners) + 1
        for (t, v), (tc, vc) in zip(points, corners):
            assert abs(t - tc) < 1e-14 and abs(v - vc) < 1e-6
        assert points[-1][1] == points[-2][1] and points[-1][0] > points[-2][0] + 1e-7


def test_lane_deck_has_no_pwl_breakpoints(tmp_path):
    deck = lane_deck(tmp_path)
    names = [e[0] for e in elements(deck)]
    assert not [n for n in names if n.lower().startswith("vtx")]
    assert sorted(n for n in names if n.lower().startswith("btx")) == ["Btx_a", "Btx_b", "Btx_c",
                                                                       "Btx_v"]
