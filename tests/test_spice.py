from pathlib import Path

import pytest

from measure import model_reference as reference
from measure import spice

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "model_read.sp").read_text()


def corner(tmp_path, **changes):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(".subckt sram_wordline A B\n.ends\n.subckt SRAM_BITCELL A B\n.ends\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TLOGIC": "0.7"}
    environment.update(changes)
    return spice.Corner(environment)


def includes(deck):
    return [line for line in deck.splitlines() if line.startswith(".include")]


def test_deck_leaves_listed_cells_to_the_netlist(tmp_path):
    deck = spice.compose(DECK, corner(tmp_path))
    found = includes(deck)
    assert not any("sram_wordline" in line or "sram_bitcell" in line for line in found)
    assert f'.include "{ROOT}/circuits/sram_array.sp"' in found
    assert f'.include "{tmp_path}/sram_sequencer.sp"' in found
    assert found[:2] == [f'.include "{tmp_path}/header.spice"', f'.include "{tmp_path}/cells.spice"']
    assert "$ROOT" not in (tmp_path / "sram_sequencer.sp").read_text()
    assert f"{ROOT}/build/cosim" in (tmp_path / "sram_sequencer.sp").read_text()


def test_replaced_top_and_renamed_raw(tmp_path):
    top = reference.step_held_top(tmp_path)
    patched = top.read_text()
    assert "SAE STEP_OPEN VDDP" in patched and "rstep_held STEP VSS" in patched
    assert "STEP_OPEN" not in (ROOT / "circuits" / "sram16x16.sp").read_text()
    deck = spice.compose(DECK, corner(tmp_path), replace={"sram16x16": top}, raw=(reference.RAW, "held.raw"))
    assert f'.include "{top}"' in includes(deck)
    assert "write held.raw" in deck and f"write {reference.RAW}" not in deck


def test_raw_that_the_deck_does_not_write_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.compose(DECK, corner(tmp_path), raw=("other.raw", "held.raw"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        corner(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_TLOGIC", "SIGNOFF_DIR"])
def test_unset_corner_fails(tmp_path, name):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_TLOGIC": "0.7"}
    del environment[name]
    with pytest.raises(spice.SpiceError):
        spice.Corner(environment)


def test_ngspice_error_fails(tmp_path):
    broken = "* broken\n.include /nonexistent/file.sp\nr1 a 0 1k\n.tran 1n 10n\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(broken, corner(tmp_path), "broken")


def test_clean_run_passes(tmp_path):
    deck = "* divider\nv1 a 0 {vdd}\nr1 a b 1k\nr2 b 0 1k\n.tran 1n 10n\n.control\nrun\n.endc\n.end\n"
    assert spice.run(deck, corner(tmp_path), "divider") >= 0
