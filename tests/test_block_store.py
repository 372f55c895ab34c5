"""Store of finished block runs"""
import fcntl
import os
import sys
import threading
import time

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import blocks  # noqa: E402

CELLS = """* leaf cells
.subckt inner a b vss
r1 a b 1k
.ends inner
.subckt outer in out vss
xi in out vss inner
.ends outer
.subckt other in out vss
r1 in out 2k
.ends other
"""

DECK = """store test deck
xo n1 n2 0 outer
.control
tran 1p 1n
write store_test.raw
.endc
.end
"""


def written(tmp_path, cells=CELLS, header="* tt\n.temp 27\n"):
    """A run folder as write_decks leaves it: header, netlist, start-up file and deck."""
    folder = tmp_path / "blocks"
    folder.mkdir(exist_ok=True)
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text(cells)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    lines = DECK.splitlines()
    lines[1:1] = [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    (folder / "store_test.sp").write_text("\n".join(lines) + "\n")
    return str(folder), str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")


def key(tmp_path, **kw):
    return blocks.deck_key(*written(tmp_path, **kw)[:1], "store_test",
                           *written(tmp_path, **kw)[1:])


def test_subcircuits_and_instances():
    cells = blocks.subcircuits(CELLS)
    assert sorted(cells) == ["inner", "other", "outer"]
    assert "inner" in blocks.instanced(cells["outer"])
    assert "outer" in blocks.instanced(DECK)


def test_key_follows_reached_cells_only(tmp_path):
    base = key(tmp_path)
    assert key(tmp_path) == base
    # a cell the deck does not reach leaves the key
    assert key(tmp_path, cells=CELLS.replace("2k", "3k")) == base
    # a cell it reaches through another moves it
    assert key(tmp_path, cells=CELLS.replace("1k", "3k")) != base
    # so does the corner's header
    assert key(tmp_path, header="* ss\n.temp 105\n") != base


def test_stored_run_round_trip(tmp_path):
    folder, _, _ = written(tmp_path)
    store = tmp_path / "store"
    store.mkdir()
    (tmp_path / "blocks" / "store_test.raw").write_bytes(b"raw")
    (tmp_path / "blocks" / "store_test.log").write_text("log")
    assert not blocks.take_stored(str(store), "k", folder, "store_test")
    blocks.keep_run(str(store), "k", folder, "store_test")
    other = tmp_path / "other"
    other.mkdir()
    assert blocks.take_stored(str(store), "k", str(other), "store_test")
    assert (other / "store_test.raw").read_bytes() == b"raw"
    assert (other / "store_test.log").read_text() == "log"


def test_named_decks_keep_the_start_order():
    names = ["clock_path_b", "clock_path_a"]
    assert blocks.named_decks(names) == [("clock_path_a", "benches/dline.sp"),
                                         ("clock_path_b", "benches/dline.sp")]


@pytest.mark.parametrize("names", [[], ["clock_path_c"], ["clock_path_a", "clock_path_a"]])
def test_named_decks_refuse_an_unknown_or_empty_list(names):
    with pytest.raises(blocks.BlockError, match="not a list of distinct decks"):
        blocks.named_decks(names)


def test_named_runs_wait_for_another_bench(tmp_path, monkeypatch, capsys):
    # Point the kit at an empty folder, so that no deck of this test could simulate
    store = tmp_path / "store"
    monkeypatch.setenv("ANDEYE_BLOCK_STORE", str(store))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(CELLS)
    header, netlist = str(tmp_path / "header.spice"), str(tmp_path / "cells.spice")
    names = list(blocks.CLOCK_SPANS)

    # Write the decks as the other bench would, and hold their locks while it runs them
    other = tmp_path / "other"
    blocks.write_decks(str(other / "blocks"), header, netlist, blocks.named_decks(names))
    store.mkdir()
    held = {}
    for name in names:
        key = blocks.deck_key(str(other / "blocks"), name, header, netlist)
        held[name] = (key, open(store / (key + ".lock"), "w"))
        fcntl.flock(held[name][1], fcntl.LOCK_EX)

    # Finish the other bench's runs a moment after this one starts waiting
    def finish():
        time.sleep(1.0)
        for name, (key, lock) in held.items():
            (other / "blocks" / (name + ".raw")).write_bytes(name.encode())
            (other / "blocks" / (name + ".log")).write_text("finished\n")
            blocks.keep_run(str(store), key, str(other / "blocks"), name)
            lock.close()

    print("block store: another bench holds both clock-path runs for a second")
    worker = threading.Thread(target=finish)
    worker.start()
    folder, seconds, taken = blocks.run_named(str(tmp_path / "this"), header, netlist, names)
    worker.join()
    assert taken == set(names)
    assert all(seconds[name] == 0.0 for name in names)
    for name in names:
        assert (tmp_path / "this" / "blocks" / (name + ".raw")).read_bytes() == name.encode()
    out = capsys.readouterr().out
    assert all(f"waiting for {name}" in out for name in names)
