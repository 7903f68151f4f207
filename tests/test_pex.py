# ---------------------------------------------------------------------------------------
# test_pex.py  the extracted netlist's canonical form
# ---------------------------------------------------------------------------------------
"""Tests of layout/pex.py on a small self-written extraction (tests/cases/pex)."""

import os
import random
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import pex  # noqa: E402

CASE = os.path.join(HERE, "cases", "pex")
MAGIC = os.path.join(CASE, "magic.spice")
CELL = os.path.join(CASE, "cell.spice")


def shuffled(path, out, seed):
    """The extraction with its element lines in another order and renamed, as another
    Magic run writes the same layout."""
    with open(path) as fh:
        lines = fh.read().split("\n")
    head = [k for k, line in enumerate(lines) if line.startswith(".subckt")][0]
    tail = [k for k, line in enumerate(lines) if line.startswith(".ends")][0]
    body = lines[head + 1:tail]
    random.Random(seed).shuffle(body)
    renamed = []
    for k, line in enumerate(body):
        name, rest = line.split(None, 1)
        renamed.append(f"{name[0]}{100 + 7 * k} {rest}")
    with open(out, "w") as fh:
        fh.write("\n".join(lines[:head + 1] + renamed + lines[tail:]))


def test_two_orders_of_one_layout_give_one_file(tmp_path):
    first, _ = pex.convert(MAGIC, CELL, "amp")
    for seed in (1, 2, 3):
        path = tmp_path / f"magic_{seed}.spice"
        shuffled(MAGIC, path, seed)
        again, _ = pex.convert(str(path), CELL, "amp")
        assert again == first


def test_elements_kept_merged_and_dropped():
    lines, dropped = pex.convert(MAGIC, CELL, "amp")
    assert lines[1] == ".subckt amp VDD VSS IN OUT"
    assert "XCU0 IN OUT cap_cmim l=30u w=30u m=2" in lines
    assert sum(1 for line in lines if line.startswith("XD")) == 2
    # orientation of each wiring capacitor is normalised; the floating net's is dropped
    assert "C0 IN VDD 0.5f" in lines
    assert "C1 IN VSS 2.0f" in lines
    assert not any("a_10_20#" in line for line in lines)
    assert dropped == pytest.approx(0.1e-15)


def test_a_missing_port_fails(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt amp VDD VSS IN OUT BIAS\n.ends amp\n")
    with pytest.raises(pex.PexError, match="BIAS"):
        pex.convert(MAGIC, str(cell), "amp")


def test_a_garbled_capacitance_fails(tmp_path):
    bad = tmp_path / "magic.spice"
    bad.write_text(open(MAGIC).read().replace("1.25f", "1.2.5f"))
    with pytest.raises(pex.PexError, match="not a number"):
        pex.convert(str(bad), CELL, "amp")


def test_an_unknown_element_fails(tmp_path):
    bad = tmp_path / "magic.spice"
    bad.write_text(open(MAGIC).read().replace("C4 OUT VDD 0.75f", "R4 OUT VDD 1k"))
    with pytest.raises(pex.PexError, match="neither a device nor a capacitor"):
        pex.convert(str(bad), CELL, "amp")


# ---- engafe.shuffle's seeded orders ----------------------------------------------------

def test_shuffled_netlist_keeps_every_element(tmp_path):
    from engafe import shuffle
    cells = tmp_path / "cells.spice"
    lines, _ = pex.convert(MAGIC, CELL, "amp")
    cells.write_text("* cells\n" + "\n".join(lines) + "\n.subckt other A\nR1 A 0 1k\n.ends\n")
    out_a, out_b = tmp_path / "a.spice", tmp_path / "b.spice"
    assert shuffle.shuffled_netlist(str(cells), str(out_a), 1, "amp") == 7
    shuffle.shuffled_netlist(str(cells), str(out_b), 2, "amp")
    def elements(text_lines):
        return sorted(l.split(None, 1)[1] for l in text_lines if l and l[0] in "XC")
    original = elements(lines)
    body = lambda path: elements(path.read_text().split("\n")[:len(lines) + 1])
    assert body(out_a) == body(out_b) == original
    assert out_a.read_text() != out_b.read_text()
    assert "R1 A 0 1k" in out_a.read_text()


def test_shuffle_refuses_a_netlist_without_the_cell(tmp_path):
    from engafe import shuffle
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt other A\n.ends\n")
    with pytest.raises(shuffle.ShuffleError, match="0 definitions"):
        shuffle.shuffled_netlist(str(cells), str(tmp_path / "o.spice"), 1, "amp")
