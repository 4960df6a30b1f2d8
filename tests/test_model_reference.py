import re
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import model_reference as reference
from measure import rawfile, schedule
from measure.macro import MeasureError
from measure.schedule import BITS
from test_measure_macro import VDD, Builder

ROOT = Path(__file__).resolve().parent.parent
LEAK = 1e-6


def run(held=False, access_ns=5.0, currents=(200e-6, 100e-6, 300e-6)):
    """The write, the read and the idle cycle after it each draw a 6 ns pulse of current early in
    the cycle, so a window taken from the falling edges would see other charge."""
    builder = Builder(reference.cycles())
    builder.q_from(0, reference.q_preset())
    builder.access(reference.WRITE_CYCLE, reference.ADDRESS, step=not held)
    builder.access(reference.READ_CYCLE, reference.ADDRESS, reference.WORD, access_ns=access_ns, step=not held)
    supply = np.full_like(builder.time, -LEAK)
    for index, current in zip(range(reference.WRITE_CYCLE, reference.READ_CYCLE + 2), currents):
        edge = schedule.edge_time(index)
        supply[(builder.time >= edge + 2e-9) & (builder.time < edge + 8e-9)] -= current
    builder.waves["i(vvdd)"] = supply
    return builder


def energy_pj(current):
    return VDD * (current * 6e-9 + LEAK * schedule.PERIOD) * 1e12


def test_known_access_and_energy():
    found = reference.figures(run().raw(), VDD)
    assert found["access_ns"] == pytest.approx(5.0, abs=0.02)
    assert found["read_energy_pj"] == pytest.approx(energy_pj(100e-6), rel=0.01)
    assert found["write_energy_pj"] == pytest.approx(energy_pj(200e-6), rel=0.01)


def test_stages_of_the_read():
    found = reference.figures(run(access_ns=6.0).raw(), VDD)
    assert found["stage_wlen_ns"] == pytest.approx(1.5, abs=0.02)
    assert found["stage_wordline_ns"] == pytest.approx(2.0, abs=0.02)
    assert found["stage_plate_ns"] == pytest.approx(3.0, abs=0.02)
    assert found["stage_sae_ns"] == pytest.approx(3.5, abs=0.02)
    assert found["stage_step_ns"] == pytest.approx(4.0, abs=0.02)
    assert found["stage_q_ns"] == pytest.approx(6.0, abs=0.02)


@pytest.mark.parametrize("late", [(1, 14), (14, 1)])
def test_last_q_bit_sets_the_access(late):
    builder = run()
    edge = schedule.edge_time(reference.READ_CYCLE)
    for bit, ns in zip(late, (6.0, 7.5)):
        builder.level(f"q{bit}", edge + 5e-9, edge + ns * 1e-9, VDD if reference.q_preset() >> bit & 1 else 0)
    assert reference.figures(builder.raw(), VDD)["access_ns"] == pytest.approx(7.5, abs=0.02)


@pytest.mark.parametrize("energies", [(0.8, 1.0), (1.0, 0.8)])
def test_step_saving_keeps_its_sign(energies):
    stepped, held = energies
    saving = reference.step_saving(stepped, held)
    assert saving["step_saving_pj"] == pytest.approx(held - stepped)
    assert saving["step_saving_pct"] == pytest.approx(100 * (held - stepped) / held)


@pytest.mark.parametrize("energies", [(0.8, 1.0), (1.0, 0.8)])
def test_write_step_saving_has_its_own_names(energies):
    stepped, held = energies
    saving = reference.step_saving(stepped, held, "write_")
    assert saving == pytest.approx({"write_step_saving_pj": held - stepped,
                                    "write_step_saving_pct": 100 * (held - stepped) / held})


def test_held_read():
    found = reference.held_figures(run(held=True, currents=(200e-6, 150e-6, 300e-6)).raw(), VDD)
    assert found["read_energy_boost_held_pj"] == pytest.approx(energy_pj(150e-6), rel=0.01)
    assert found["write_energy_boost_held_pj"] == pytest.approx(energy_pj(200e-6), rel=0.01)


def test_held_run_whose_step_rose_fails():
    with pytest.raises(MeasureError, match="STEP"):
        reference.held_figures(run(held=False).raw(), VDD)


def test_held_wordline_that_drops_fails():
    builder = run(held=True)
    edge = schedule.edge_time(reference.READ_CYCLE)
    builder.level(f"xdut.wl{reference.ADDRESS}", edge + 6e-9, edge + 10.8e-9, VDD)
    with pytest.raises(MeasureError, match="not held"):
        reference.held_figures(builder.raw(), VDD)


def test_supply_that_takes_charge_fails():
    builder = run()
    builder.waves["i(vvdd)"] = -builder.waves["i(vvdd)"]
    with pytest.raises(MeasureError, match="delivered"):
        reference.figures(builder.raw(), VDD)


def test_q_not_preset_fails():
    builder = run()
    builder.q_from(0, reference.WORD)
    with pytest.raises(MeasureError, match="not every bit"):
        reference.figures(builder.raw(), VDD)


def test_q_bit_that_never_moves_fails():
    builder = run()
    builder.level("q3", 0, builder.time[-1] + 1, VDD if reference.q_preset() >> 3 & 1 else 0)
    with pytest.raises(MeasureError):
        reference.figures(builder.raw(), VDD)


def test_missing_sae_crossing_fails():
    builder = run()
    builder.waves["xdut.sae"][:] = 0
    with pytest.raises(MeasureError, match="stage_sae_ns"):
        reference.figures(builder.raw(), VDD)


def test_wrong_corner_supply_fails():
    with pytest.raises(MeasureError, match="supply"):
        reference.figures(run().raw(), 1.14)


def test_missing_supply_current_fails(tmp_path):
    builder = run()
    del builder.waves["i(vvdd)"]
    waves = builder.raw()
    rawfile.write(tmp_path / reference.RAW, waves.names, waves.data)
    with pytest.raises(rawfile.RawError):
        reference.figures(rawfile.read(tmp_path / reference.RAW), VDD)


@pytest.mark.parametrize("name, make", [("model_read", "model_read"), ("model_access", "access_deck"),
                                         ("model_clock", "clock_deck")])
def test_checked_in_deck_is_current(name, make):
    sys.path.insert(0, str(ROOT / "scripts"))
    import gen_model_benches
    typed = "\n".join(getattr(gen_model_benches, make)()) + "\n"
    assert (ROOT / "benches" / f"{name}.sp").read_text() == typed


def test_step_held_patch_applies_to_the_top(tmp_path):
    top = reference.step_held_top(tmp_path).read_text()
    assert "xrep PREN WLEN RD BOOST WLR SELR SELB SAE STEP_OPEN VDDP VSS sram_replica" in top
    assert "rstep_held STEP VSS 1" in top


def test_step_held_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    patch = tmp_path / "stale.patch"
    patch.write_text(reference.STEP_HELD_PATCH.read_text().replace("xrep PREN WLEN RD", "xrep PREN WLENQ RD"))
    monkeypatch.setattr(reference, "STEP_HELD_PATCH", patch)
    with pytest.raises(reference.SimulationError, match="does not apply"):
        reference.step_held_top(tmp_path / "run")


def test_reference_deck_matches_the_top():
    deck = (ROOT / "benches" / "model_read.sp").read_text()
    top = (ROOT / "circuits" / "sram16x16.sp").read_text()
    ports = re.search(r"(?m)^\.subckt sram16x16 (.*)$", top)[1].split()
    line = next(line for line in deck.splitlines() if line.startswith("xdut "))
    assert len(line.split()) - 2 == len(ports)
