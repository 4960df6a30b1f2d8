"""Transistor reference of the macro's timed model: a write and a read of one word on the whole macro.

python3 -m measure.model_reference   (in a command bench, with $SIGNOFF_DIR and the corner's files set)
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import schedule, spice
from .macro import MISSING_NS, MeasureError, clock_edges, read_result, read_stages, supply
from .rawfile import RawError, read
from .schedule import Cycle, PERIOD

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_read.sp"
STEP_HELD_PATCH = ROOT / "benches" / "model" / "step_held.patch"
RAW = "model_read.raw"
HELD = "model_read_step_held"

ADDRESS = 0
WORD = schedule.checkerboard(ADDRESS)
WRITE_CYCLE, READ_CYCLE = 2, 3

STEP_LOW = 0.1
HELD_SHARE = 0.5
SUPPLY_TOLERANCE = 0.01


class SimulationError(Exception):
    pass


def cycles():
    """Wake from reset, write the word, read it back, then one idle cycle."""
    return [Cycle(), Cycle(), Cycle("write", ADDRESS, WORD), Cycle("read", ADDRESS), Cycle()]


def array_preset():
    """Every cell opposite to the checkerboard, so the write flips every bit of the word."""
    return schedule.read_write_preset()


def q_preset():
    return schedule.inverse(WORD)


# measurements

def drawn_energy_pj(waves, start, stop, vdd):
    """VDD times the charge that vvdd delivered between start and stop. ngspice counts a source's
    current into its positive node, so a supply that delivers charge reads negative."""
    inside = (waves.time > start) & (waves.time < stop)
    time = np.concatenate(([start], waves.time[inside], [stop]))
    current = -waves.window("i(vvdd)", start, stop)
    charge = float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))
    if not charge > 0:
        raise MeasureError(f"vvdd delivered {charge:.3g} C from {start * 1e9:.2f} ns to {stop * 1e9:.2f} ns")
    return vdd * charge * 1e12


def checked_read(waves, edge):
    """Access time of the read, in seconds. Every Q bit must start opposite to the word and end on it."""
    start = schedule.inverse(WORD)
    seen = sum((waves.at(f"q{bit}", edge) > supply(waves) / 2) << bit for bit in range(schedule.BITS))
    if seen != start:
        raise MeasureError(f"Q held {seen:#06x} at the read's edge, not {start:#06x}, so not every bit moves")
    errors, took, _ = read_result(waves, edge, WORD)
    if errors:
        raise MeasureError(f"the read returned {errors} wrong bits")
    if took is None or took >= PERIOD:
        raise MeasureError("a Q bit never crossed half the supply in the read's cycle")
    return took


def stages(waves, edge, vdd):
    found = read_stages(waves, edge, ADDRESS, vdd)
    missing = [name for name, value in found.items() if value == MISSING_NS]
    if missing:
        raise MeasureError(f"no crossing for {', '.join(missing)} in the read's cycle")
    return found


def check_supply(waves, expected):
    vdd = supply(waves)
    if abs(vdd - expected) > SUPPLY_TOLERANCE * expected:
        raise MeasureError(f"the run's supply is {vdd:.4g} V where the corner has {expected:.4g} V")
    return vdd


def figures(waves, expected_vdd):
    edges = clock_edges(waves, len(cycles()))
    vdd = check_supply(waves, expected_vdd)
    read_edge, after_read = edges[READ_CYCLE], edges[READ_CYCLE + 1]
    took = checked_read(waves, read_edge)
    found = {"access_ns": took * 1e9,
             "read_energy_pj": drawn_energy_pj(waves, read_edge, after_read, vdd),
             "write_energy_pj": drawn_energy_pj(waves, edges[WRITE_CYCLE], read_edge, vdd)}
    found.update(stages(waves, read_edge, vdd))
    found["stage_q_ns"] = took * 1e9
    return found


def check_held(waves, edge, vdd):
    """STEP stays low at the core through the whole run, and the selected wordline keeps at least
    half its boost above VDDP from its peak until WLEN falls."""
    step = float(np.max(waves["xdut.step"]))
    if step > STEP_LOW * vdd:
        raise MeasureError(f"STEP reached {step:.3f} V in the run with STEP held low")
    closing = waves.cross("xdut.wlen", vdd / 2, edge + 1e-9, edge + PERIOD, rising=False)
    if closing is None:
        raise MeasureError("WLEN never fell in the read's cycle")
    wordline = f"xdut.wl{ADDRESS}"
    inside = (waves.time >= edge) & (waves.time <= closing)
    peak_index = np.nonzero(inside)[0][np.argmax(waves[wordline][inside])]
    peak_time = waves.time[peak_index]
    boost = waves[wordline][peak_index] - waves["xdut.vddp"][peak_index]
    if boost <= 0:
        raise MeasureError("the selected wordline never rose above VDDP in the read's cycle")
    above = waves.window(wordline, peak_time, closing) - waves.window("xdut.vddp", peak_time, closing)
    if above.min() < HELD_SHARE * boost:
        raise MeasureError(f"the wordline fell to {above.min() * 1e3:.0f} mV above VDDP before WLEN fell, "
                           f"from a boost of {boost * 1e3:.0f} mV, so it was not held")


def held_figures(waves, expected_vdd):
    edges = clock_edges(waves, len(cycles()))
    vdd = check_supply(waves, expected_vdd)
    read_edge = edges[READ_CYCLE]
    checked_read(waves, read_edge)
    check_held(waves, read_edge, vdd)
    return {"read_energy_boost_held_pj": drawn_energy_pj(waves, read_edge, edges[READ_CYCLE + 1], vdd),
            "write_energy_boost_held_pj": drawn_energy_pj(waves, edges[WRITE_CYCLE], read_edge, vdd)}


def step_saving(stepped_pj, held_pj, prefix=""):
    """Energy of an access that the step-down saves, against the access with the wordline held boosted."""
    return {f"{prefix}step_saving_pj": held_pj - stepped_pj, f"{prefix}step_saving_pct": 100 * (held_pj - stepped_pj) / held_pj}


# deck and run

def step_held_top(folder):
    """A copy of the macro's top with the step-down patched out, in the run folder."""
    place = Path(folder) / "step_held"
    shutil.rmtree(place, ignore_errors=True)
    (place / "circuits").mkdir(parents=True)
    shutil.copy(ROOT / "circuits" / "sram16x16.sp", place / "circuits" / "sram16x16.sp")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(place),
                           "-i", str(STEP_HELD_PATCH)], capture_output=True, text=True, timeout=60)
    if done.returncode != 0:
        raise SimulationError(f"{STEP_HELD_PATCH.name} does not apply to circuits/sram16x16.sp: {done.stdout.strip()} {done.stderr.strip()}")
    return place / "circuits" / "sram16x16.sp"


def simulate(corner, name, replace=None):
    try:
        spice.run(DECK.read_text(), corner, name, replace=replace, raw=(RAW, f"{name}.raw"))
    except spice.SpiceError as error:
        raise SimulationError(str(error)) from None
    waves = read(corner.folder / f"{name}.raw")
    end = schedule.edge_time(len(cycles()))
    if waves.time[-1] < end * (1 - 1e-6):
        raise SimulationError(f"{name}.raw stops at {waves.time[-1] * 1e9:.2f} ns, short of {end * 1e9:.2f} ns")
    return waves


def transistor_reference(corner):
    """Runs the reference at the corner and returns its figures."""
    found = figures(simulate(corner, "model_read"), corner.vdd)
    held = simulate(corner, HELD, replace={"sram16x16": step_held_top(corner.folder)})
    found.update(held_figures(held, corner.vdd))
    found.update(step_saving(found["read_energy_pj"], found["read_energy_boost_held_pj"]))
    found.update(step_saving(found["write_energy_pj"], found["write_energy_boost_held_pj"], "write_"))
    return found


def main():
    try:
        found = transistor_reference(spice.Corner())
    except (spice.SpiceError, SimulationError, MeasureError, RawError, OSError) as error:
        print(f"measure.model_reference: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
