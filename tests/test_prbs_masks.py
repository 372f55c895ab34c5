"""PRBS7 checker masks"""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import stimulus  # noqa: E402

GENERATOR = os.path.join(ROOT, "tools", "gen_prbs_masks.py")
LEVEL_BITS = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
CYCLES = 80


def generated():
    """The generator's blocks, by the logic file that carries each."""
    out = subprocess.run([sys.executable, GENERATOR], capture_output=True, text=True,
                         check=True).stdout.splitlines()
    blocks, name = {}, None
    for line in out:
        if line.startswith("// logic/"):
            name = line[len("// logic/"):]
            blocks[name] = []
        else:
            blocks[name].append(line)
    return blocks


def masks(lines):
    """Each localparam's seven-bit entries, entry 0 first."""
    out = {}
    for line in lines:
        found = re.search(r"localparam logic \[\d+:0\] (\w+) = \{(.*)\};", line)
        if found:
            values = [int(v.split("'h")[1], 16) for v in found.group(2).split(",")]
            out[found.group(1)] = values[::-1]
    return out


def parity(value):
    return bin(value).count("1") & 1


def checker_levels(table, seed_msbs, cycles):
    """Levels that the checker predicts after seeding on eight middle-slicer bits, as the RTL
    does: two cycles of four, the latest at bit 0, then four predicted symbols a cycle."""
    state = 0
    for bit in seed_msbs:
        state = ((state << 1) | bit) & 0x7F
    levels = []
    for _ in range(cycles):
        msb = [parity(state & table["MSB_MASKS"][i]) for i in range(4)]
        lsb = [parity(state & table["LSB_MASKS"][i]) for i in range(4)]
        for i in range(4):
            levels.append({bits: level for level, bits in LEVEL_BITS.items()}[(msb[i], lsb[i])])
        state = ((state << 4) | (msb[0] << 3) | (msb[1] << 2) | (msb[2] << 1) | msb[3]) & 0x7F
    return levels


def bank_levels(start, first, count):
    """Every second symbol of the stimulus from symbol `first` on."""
    levels = stimulus.gray_levels(stimulus.prbs7(start, 254))
    return [levels[(first + 2 * m) % 127] for m in range(count)]


def state_after(levels, m):
    """The checker's state after a bank's symbol m: bit k is the MSB of symbol m - k."""
    return sum(LEVEL_BITS[levels[m - k]][0] << k for k in range(7))


@pytest.fixture(scope="module")
def blocks():
    return generated()


def test_rtl_carries_generated_lines(blocks):
    for name, lines in blocks.items():
        with open(os.path.join(ROOT, "logic", name)) as f:
            text = f.read()
        print(f"{name}: {len(lines) - 1} generated constants")
        assert "\n".join(lines) in text, f"logic/{name} does not carry the generator's lines"


@pytest.mark.parametrize("first", [0, 1], ids=["bank_e", "bank_o"])
def test_checker_predicts_stimulus(blocks, first):
    table = masks(blocks["prbs7.sv"])
    for start in range(1, 128):
        sent = bank_levels(start, first, 8 + 4 * CYCLES)
        seed = [LEVEL_BITS[level][0] for level in sent[:8]]
        assert checker_levels(table, seed, CYCLES) == sent[8:], f"start state {start}"


@pytest.mark.parametrize("order", ["e", "o"])
def test_bank_order_masks(blocks, order):
    table = masks(blocks["bank_order.sv"])
    key = "ORDER_E_MASKS" if order == "e" else "ORDER_O_MASKS"
    for start in range(1, 128):
        even = bank_levels(start, 0 if order == "e" else 1, 40)
        odd = bank_levels(start, 1 if order == "e" else 0, 40)
        for m in range(7, 40):
            e_state, o_state = state_after(even, m), state_after(odd, m)
            mapped = sum(parity(e_state & table[key][k]) << k for k in range(7))
            assert mapped == o_state, f"start {start}, bank {order} first, symbol {m}"
            other = "ORDER_O_MASKS" if order == "e" else "ORDER_E_MASKS"
            wrong = sum(parity(e_state & table[other][k]) << k for k in range(7))
            assert wrong != o_state
