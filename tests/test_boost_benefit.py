import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import boost_benefit as benefit
from measure import rawfile
from measure.rawfile import RawError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP_NS = 0.005
OPEN_NS = 2.0


def waves(falls_ns=(0.4, 0.4, 0.4, 0.4), plate=VDD, swapped=None, wordline=True, vddp=VDD):
    """The selected wordline ramps from 0 to 1.5 V over 0.2 ns from OPEN_NS, so it passes half of
    VDDP at OPEN_NS + 0.08 ns, and falls again at 8 ns. Each column's falling bitline leaves VDDP as
    the wordline passes half and falls 100 mV in the time given, and the other stays at VDDP."""
    time = np.arange(0, 10e-9 + 1e-15, STEP_NS * 1e-9)
    ns = time * 1e9
    data = {"vddp": np.full_like(time, vddp), "boost": np.where((ns > OPEN_NS) & (ns < 8), plate, 0.0)}
    rise = np.clip((ns - OPEN_NS) / 0.2, 0, 1) * 1.5
    data[benefit.WORDLINE] = np.where(ns < 8, rise, 0.0) if wordline else np.zeros_like(time)
    start = OPEN_NS + 0.08
    for index, ((high, low), fall_ns) in enumerate(zip(benefit.COLUMNS, falls_ns)):
        falling = VDD - np.clip(ns - start, 0, None) * benefit.SPLIT / fall_ns
        data[high] = np.full_like(time, VDD)
        data[low] = np.maximum(falling, 0)
        if swapped == index:
            data[high], data[low] = data[low], data[high]
    names = ["time"] + [f"v({name})" for name in data]
    return rawfile.Waves(names, np.column_stack([time] + list(data.values())))


def write_runs(folder, drawn, held):
    for name, run in ((benefit.DRAWN, drawn), (benefit.HELD, held)):
        rawfile.write(folder / f"{name}.raw", run.names, run.data)


def test_known_split_times():
    found = benefit.figures(waves((0.4,) * 4), waves((1.0,) * 4, plate=0.0), VDD)
    assert found["boost_split_ns"] == pytest.approx(0.4, abs=0.01)
    assert found["unboosted_split_ns"] == pytest.approx(1.0, abs=0.01)
    assert found["boost_speedup"] == pytest.approx(2.5, rel=0.03)


@pytest.mark.parametrize("falls", [(0.3, 0.6, 0.3, 0.3), (0.3, 0.3, 0.3, 0.6)])
def test_slowest_column_is_taken(falls):
    assert benefit.split_time(waves(falls), VDD) == pytest.approx(0.6e-9, abs=0.01e-9)


@pytest.mark.parametrize("falls", [(0.3, 0.3, 0.5, 0.3), (0.5, 0.3, 0.3, 0.3)])
def test_slowest_column_in_the_held_run(falls):
    found = benefit.figures(waves(), waves(falls, plate=0.0), VDD)
    assert found["unboosted_split_ns"] == pytest.approx(0.5, abs=0.01)


def test_split_the_wrong_way_fails():
    with pytest.raises(benefit.MeasureError, match="never reached"):
        benefit.split_time(waves(swapped=2), VDD)


def test_wordline_that_never_rises_fails():
    with pytest.raises(benefit.MeasureError, match="never rose"):
        benefit.split_time(waves(wordline=False), VDD)


def test_supply_of_another_corner_fails():
    with pytest.raises(benefit.MeasureError, match="VDDP"):
        benefit.split_time(waves(vddp=1.14), VDD)


def test_plate_that_rises_in_the_held_run_fails():
    with pytest.raises(benefit.MeasureError, match="held low"):
        benefit.figures(waves(), waves((1.0,) * 4), VDD)


def test_plate_that_stays_low_in_the_drawn_run_fails():
    with pytest.raises(benefit.MeasureError, match="as drawn"):
        benefit.figures(waves(plate=0.0), waves((1.0,) * 4, plate=0.0), VDD)


def test_runs_read_from_the_folder(tmp_path):
    write_runs(tmp_path, waves((0.4,) * 4), waves((0.8,) * 4, plate=0.0))
    found = benefit.folder_figures(tmp_path, VDD)
    assert found["boost_speedup"] == pytest.approx(2.0, rel=0.03)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, waves(), waves(plate=0.0))
    (tmp_path / f"{benefit.HELD}.raw").unlink()
    with pytest.raises(RawError):
        benefit.folder_figures(tmp_path, VDD)


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, waves(), waves(plate=0.0))
    raw = tmp_path / f"{benefit.DRAWN}.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    with pytest.raises(RawError):
        benefit.folder_figures(tmp_path, VDD)


def test_run_without_the_wordline_fails(tmp_path):
    run = waves()
    keep = [index for index, name in enumerate(run.names) if name != f"v({benefit.WORDLINE})"]
    rawfile.write(tmp_path / f"{benefit.DRAWN}.raw", [run.names[index] for index in keep], run.data[:, keep])
    rawfile.write(tmp_path / f"{benefit.HELD}.raw", run.names, waves(plate=0.0).data)
    with pytest.raises(RawError, match=benefit.WORDLINE):
        benefit.folder_figures(tmp_path, VDD)


def test_patch_holds_the_plate_driver_off(tmp_path):
    circuits = benefit.circuit_copy(tmp_path, "plate_low", benefit.PLATE_PATCH)
    lines = (circuits / "sram_boost.sp").read_text().splitlines()
    plate = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("Xplate_")}
    assert plate == {"Xplate_p": ["BOOST", "VDDP", "VDDP", "VDDP"], "Xplate_n": ["BOOST", "VDDP", "VSS", "VSS"]}
    assert (ROOT / "circuits" / "sram_boost.sp").read_text() != (circuits / "sram_boost.sp").read_text()


def test_patch_that_does_not_apply_fails(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(benefit.PLATE_PATCH.read_text().replace("-Xplate_p BOOST start_b", "-Xplate_p BOOST gate_b"))
    with pytest.raises(benefit.SimulationError, match="does not apply"):
        benefit.circuit_copy(tmp_path, "plate_low", stale)


def test_deck_takes_every_circuit_from_the_copy(tmp_path):
    circuits = benefit.circuit_copy(tmp_path, "drawn")
    header = tmp_path / "header.spice"
    text = benefit.compose(benefit.DECK.read_text(), header, circuits, "run.raw")
    includes = [line for line in text.splitlines() if line.lower().startswith(".include")]
    assert includes[0] == f'.include "{header}"'
    assert len(includes) > 1 and all(str(circuits) in line for line in includes[1:])
    assert "write run.raw" in text.splitlines()


def test_command_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure.boost_benefit"], capture_output=True, text=True,
                          env=environment, cwd=ROOT, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
