"""Rotator steering check: the committed netlist passes, a hazard and a wrong steering fail"""
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHECK = ROOT / "tools" / "check_rotator_decoder.py"
NETLIST = ROOT / "ip" / "rotator.sp"


def run_check(path):
    result = subprocess.run([sys.executable, str(CHECK), str(path)], capture_output=True, text=True)
    print(result.stdout)
    return result


def variant(tmp_path, name, edit):
    text = NETLIST.read_text()
    changed = edit(text)
    assert changed != text
    path = tmp_path / name
    path.write_text(changed)
    return path


def test_committed_netlist_passes():
    result = run_check(NETLIST)
    assert result.returncode == 0
    assert " 0 failures" in result.stdout


def test_static_hazard_fails(tmp_path):
    # Gate W1c by g3 and not (c0 and not c0): the same level at every code, but it can glitch
    # whenever c0 moves while c3 is high.
    hazard = "\n".join([
        "Xhza hz c0 vss vss sg13_lv_nmos w=0.30u l=0.13u",
        "Xhzb hz gb0 vss vss sg13_lv_nmos w=0.30u l=0.13u",
        "Xhzc hzm c0 vdd vdd sg13_lv_pmos w=0.90u l=0.13u",
        "Xhzd hz gb0 hzm vdd sg13_lv_pmos w=0.90u l=0.13u",
        "Xhze g3x gb3 vss vss sg13_lv_nmos w=0.30u l=0.13u",
        "Xhzf g3x hz vss vss sg13_lv_nmos w=0.30u l=0.13u",
        "Xhzg g3m gb3 vdd vdd sg13_lv_pmos w=0.90u l=0.13u",
        "Xhzh g3x hz g3m vdd sg13_lv_pmos w=0.90u l=0.13u",
        ".ends rotator"])

    def edit(text):
        text = text.replace("XW1c sq g3 a1 ", "XW1c sq g3x a1 ")
        return text.replace(".ends rotator", hazard)

    result = run_check(variant(tmp_path, "hazard.sp", edit))
    assert result.returncode == 1
    assert "static hazard on g3x" in result.stdout


def test_wrong_steering_fails(tmp_path):
    def edit(text):
        text = text.replace("XW1s sq s1 a1 ", "XW1s sq TMP a1 ")
        text = text.replace("XW2s sq s2 a2 ", "XW2s sq s1 a2 ")
        return text.replace("XW1s sq TMP a1 ", "XW1s sq s2 a1 ")

    result = run_check(variant(tmp_path, "swapped.sp", edit))
    assert result.returncode == 1
    assert "unit 1 reaches" in result.stdout


def test_unparsed_line_and_empty_netlist_fail(tmp_path):
    result = run_check(variant(tmp_path, "unparsed.sp", lambda text: text.replace(".ends", "R1 a b 1k\n.ends")))
    assert result.returncode == 2
    empty = tmp_path / "empty.sp"
    empty.write_text("* empty\n.subckt rotator ip im qp qm op om c0 c1 c2 c3 c4 c5 vbn vdd vss\n.ends rotator\n")
    result = run_check(empty)
    assert result.returncode == 2
