"""The sequencer's ngspice view: the Verilator library through d_cosim, run against a reference."""

import os
import subprocess
from pathlib import Path

import pytest

from measure import rawfile

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "sram_sequencer_cosim.so"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

VDD = 1.2
TLOGIC = 0.7
PERIOD = 20.0
FIRST_EDGE = 10.0
SETUP = 4.0
DECOY = 1.0
RESET_RELEASE = 15.0
EDGE = 0.05

INPUTS = ["CLK", "CEN", "WEN", *[f"A{bit}" for bit in range(4)], *[f"D{bit}" for bit in range(16)], "SLEEP", "RSTN"]
OUTPUTS = [*[f"AQ{bit}" for bit in range(4)], *[f"DQ{bit}" for bit in range(16)],
           "EN", "WE", "RD", "CLAMP", "ISO", "HDRN", "READY"]

# one row a rising edge: CEN, WEN, A, D, SLEEP as taken there
IDLE = (1, 1, 0, 0x0000, 0)
SEQUENCE = [
    IDLE,                       # asleep after reset
    IDLE,                       # wake
    IDLE,                       # ready
    (0, 0, 5, 0xA5C3, 0),       # write
    (0, 1, 10, 0x0000, 0),      # read
    IDLE,
    (0, 0, 3, 0x5A3C, 1),       # write at the sleep edge
    (0, 1, 9, 0x1234, 1),       # ignored, clamped
    (0, 0, 6, 0xFFFF, 1),       # ignored, asleep
    (0, 1, 12, 0x0F0F, 1),
    (0, 0, 1, 0x8001, 0),       # wake
    (0, 0, 14, 0x7E7E, 0),      # ready
    (0, 1, 12, 0x0000, 0),      # read
    (0, 0, 15, 0xC3C3, 1),      # write at the sleep edge again
    IDLE,
]


def edge(index):
    return FIRST_EDGE + PERIOD * index


def stimulus():
    """{pin: [(ns, level)]}: each access SETUP before its edge, and DECOY after every edge the
    complement of A, D and WEN with CEN low, which the latches must not pass in the high half."""
    changes = {pin: [(0.0, 0)] for pin in INPUTS}
    changes["RSTN"].append((RESET_RELEASE, 1))
    for index, (cen, wen, address, data, sleep) in enumerate(SEQUENCE):
        values = {"CEN": cen, "WEN": wen, "SLEEP": sleep,
                  **{f"A{bit}": address >> bit & 1 for bit in range(4)},
                  **{f"D{bit}": data >> bit & 1 for bit in range(16)}}
        decoys = {"CEN": 0, "WEN": 1 - wen, **{f"A{bit}": 1 - (address >> bit & 1) for bit in range(4)},
                  **{f"D{bit}": 1 - (data >> bit & 1) for bit in range(16)}}
        for pin, level in values.items():
            changes[pin].append((edge(index) - SETUP, level))
        for pin, level in decoys.items():
            changes[pin].append((edge(index) + DECOY, level))
    for index in range(len(SEQUENCE) + 1):
        changes["CLK"] += [(edge(index), 1), (edge(index) + PERIOD / 2, 0)]
    return changes


def pwl(changes):
    points = []
    for when, level in changes:
        volts = VDD * level
        if points:
            points.append(f"{when:.3f}n {points[-1].split()[1]}")
        points.append(f"{when + EDGE:.3f}n {volts:g}")
    return f"pwl({' '.join(points)})"


def reference():
    """Expected levels: (start ns, stop ns, {output: level}) windows that must hold throughout.
    The first edge comes in reset and moves nothing."""
    state, ready, held = "ASLEEP", False, {"a": 0, "d": 0}
    windows = [(1.0, edge(1) - 0.5, {"EN": False, "WE": False, "RD": False, "READY": False, "CLAMP": True,
                                     "ISO": True, "HDRN": True, **bus("AQ", 4, 0), **bus("DQ", 16, 0)})]
    for index, (cen, wen, address, data, sleep) in enumerate(SEQUENCE[1:], start=1):
        taken = ready and not cen
        if ready:
            held = {"a": address, "d": data}
        windows.append((edge(index) - 0.5, edge(index) + PERIOD / 2,
                        {"EN": taken, "WE": taken and not wen, "RD": taken and wen,
                         **bus("AQ", 4, held["a"]), **bus("DQ", 16, held["d"])}))

        state = {"RUN": "ENTER" if sleep else "RUN", "ENTER": "CLAMPED" if sleep else "RUN",
                 "CLAMPED": "ASLEEP" if sleep else "RUN", "ASLEEP": "ASLEEP" if sleep else "WAKE",
                 "WAKE": "CLAMPED" if sleep else "RUN"}[state]
        ready = state == "RUN"
        clamped = state in ("CLAMPED", "ASLEEP", "WAKE")
        windows.append((edge(index) + 2.0, edge(index + 1) - 0.5,
                        {"READY": ready, "CLAMP": clamped, "ISO": clamped, "HDRN": state == "ASLEEP"}))

        # the decoys, passed by the latches only in RUN
        opened = edge(index) + PERIOD / 2 + TLOGIC + 0.5
        if ready:
            decoy = {"EN": True, "WE": wen == 1, "RD": wen == 0,
                     **bus("AQ", 4, ~address & 0xF), **bus("DQ", 16, ~data & 0xFFFF)}
        else:
            decoy = {"EN": False, "WE": False, "RD": False, **bus("AQ", 4, held["a"]), **bus("DQ", 16, held["d"])}
        windows.append((opened, edge(index + 1) - SETUP, decoy))
    return windows


def bus(name, width, value):
    return {f"{name}{bit}": bool(value >> bit & 1) for bit in range(width)}


def run_smoke(folder, library):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    view = (ROOT / "circuits" / "sram_sequencer.sp").read_text().replace("$ROOT/build/cosim/sram_sequencer_cosim.so", str(library))
    (folder / "sram_sequencer.sp").write_text(view)
    lines = ["* sram_sequencer smoke run", f".lib {MODELS} tt", ".temp 27", f".param vdd={VDD} tlogic={TLOGIC}",
             ".include sram_sequencer.sp", "vdd vdd 0 {vdd}"]
    for pin, changes in stimulus().items():
        lines += [f"v{pin.lower()} {pin.lower()}_source 0 {pwl(changes)}", f"r{pin.lower()} {pin.lower()}_source {pin} 1k"]
    lines.append(f"xseq {' '.join(INPUTS)} {' '.join(OUTPUTS)} vdd 0 sram_sequencer")
    lines += [f"c{pin.lower()} {pin} 0 5f" for pin in OUTPUTS]
    lines += [f".save {' '.join(f'v({pin})' for pin in INPUTS + OUTPUTS)}",
              f".tran 10p {edge(len(SEQUENCE)) + PERIOD:.0f}n", ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "-r", "smoke.raw", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300)
    return folder / "smoke.raw", done.stdout + done.stderr


def mismatches(waves):
    found = []
    for start, stop, levels in reference():
        for pin, high in levels.items():
            samples = waves.window(pin, start * 1e-9, stop * 1e-9)
            if (high and samples.min() < 0.9 * VDD) or (not high and samples.max() > 0.1 * VDD):
                found.append(f"{pin} not {'high' if high else 'low'} from {start:.1f} to {stop:.1f} ns")
    return found


def test_sequencer_view_follows_the_reference(tmp_path):
    assert LIBRARY.exists(), "make cosim first"
    raw, log = run_smoke(tmp_path, LIBRARY)
    assert raw.exists(), log[-2000:]
    waves = rawfile.read(raw)
    assert mismatches(waves) == []

    # EN falls tlogic after CLK once the macro leaves RUN, plus the bridges' edges
    sleep_edge = edge(6) + PERIOD / 2
    inside = waves.time[(waves.time > sleep_edge * 1e-9) & (waves["EN"] < 0.5 * VDD)]
    assert (inside[0] * 1e9 - sleep_edge) == pytest.approx(TLOGIC + 0.06, abs=0.05)


def test_reference_expects_accesses_and_sleep():
    windows = reference()
    assert sum(levels.get("EN") is True for _, _, levels in windows) >= 8
    assert any(levels.get("HDRN") is True for _, _, levels in windows)


def test_missing_library_is_caught(tmp_path):
    raw, log = run_smoke(tmp_path, tmp_path / "absent.so")
    if raw.exists():
        assert mismatches(rawfile.read(raw))
