"""The sequencer's ngspice view: the Verilator library through d_cosim, checked by the smoke deck."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sram_sequencer_cosim.so"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def run_smoke(folder, library):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    view = (ROOT / "circuits" / "sram_sequencer.sp").read_text().replace("$ROOT/build/cosim/sram_sequencer_cosim.so", str(library))
    (folder / "sram_sequencer.sp").write_text(view)
    deck = (ROOT / "benches" / "seq_smoke.sp").read_text().replace(".include circuits/sram_sequencer.sp", ".include sram_sequencer.sp")
    (folder / "smoke.sp").write_text(deck)
    (folder / "run.sp").write_text(f"* smoke\n.lib {MODELS} tt\n.temp 27\n.param vdd=1.2 tlogic=0.7\n.include smoke.sp\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def test_smoke_deck_passes(tmp_path):
    assert LIBRARY.exists(), "make cosim first"
    log = run_smoke(tmp_path, LIBRARY)
    found = re.findall(r"(?m)^failures\s*=\s*(\S+)", log)
    assert found, log[-2000:]
    assert float(found[-1]) == 0


def test_missing_library_is_caught(tmp_path):
    log = run_smoke(tmp_path, tmp_path / "absent.so")
    found = re.findall(r"(?m)^failures\s*=\s*(\S+)", log)
    assert not found or found[-1] == "failed" or float(found[-1]) > 0
