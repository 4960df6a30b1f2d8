"""Boost benefit: bitline development of a column read with the boost as drawn and with its plate held low.

python3 -m measure.boost_benefit   (a command bench: signoff sets $SIGNOFF_DIR and the corner's header)

Both runs simulate the schematic circuits from a copy of circuits/ in the run folder, never the
netlist that signoff hands the bench, and the second copy has benches/plate_held_low.patch applied.
"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import spice
from .rawfile import RawError, read

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "boost_benefit.sp"
PLATE_PATCH = ROOT / "benches" / "plate_held_low.patch"
RAW = "boost_benefit.raw"
DRAWN = "boost_benefit"
HELD = "boost_benefit_plate_low"

WORDLINE = "wl5"
# the bitline that stays high and the one that falls, by the word that row 5 holds (0 1 0 1)
COLUMNS = [("blb0", "bl0"), ("bl1", "blb1"), ("blb2", "bl2"), ("bl3", "blb3")]
SPLIT = 0.1
PLATE_RISEN = 0.5
PLATE_HELD = 0.05
SUPPLY_TOLERANCE = 0.01
HANG_GUARD_S = 3600


class SimulationError(Exception):
    pass


class MeasureError(Exception):
    pass


# measurements

def first_reach(time, values, level, start):
    """First time at or after start at which values are at or above level, interpolated, or None."""
    later = time > start
    times = np.concatenate(([start], time[later]))
    samples = np.concatenate(([np.interp(start, time, values)], values[later]))
    hits = np.nonzero(samples >= level)[0]
    if len(hits) == 0:
        return None
    index = hits[0]
    if index == 0:
        return float(start)
    t0, t1 = times[index - 1], times[index]
    v0, v1 = samples[index - 1], samples[index]
    return float(t0 + (t1 - t0) * (level - v0) / (v1 - v0))


def rail(waves, vdd):
    level = float(waves["vddp"][0])
    if abs(level - vdd) > SUPPLY_TOLERANCE * vdd:
        raise MeasureError(f"VDDP is {level:.4g} V where the corner has {vdd:.4g} V")
    return level


def split_time(waves, vdd):
    """Seconds from the selected wordline rising through half of VDDP to the slowest full column
    reaching SPLIT towards the stored value."""
    level = rail(waves, vdd)
    opened = first_reach(waves.time, waves[WORDLINE], level / 2, waves.time[0])
    if opened is None:
        raise MeasureError(f"{WORDLINE} never rose through half of VDDP")
    slowest = opened
    for high, low in COLUMNS:
        reached = first_reach(waves.time, waves[high] - waves[low], SPLIT, opened)
        if reached is None:
            raise MeasureError(f"{high} - {low} never reached {SPLIT * 1e3:.0f} mV after {WORDLINE} rose")
        if not reached > opened:
            raise MeasureError(f"{high} - {low} was already {SPLIT * 1e3:.0f} mV as {WORDLINE} rose")
        slowest = max(slowest, reached)
    return slowest - opened


def check_plate(waves, vdd, held):
    level = rail(waves, vdd)
    peak = float(np.max(waves["boost"]))
    if held and peak > PLATE_HELD * level:
        raise MeasureError(f"the plate reached {peak:.3f} V in the run with it held low")
    if not held and peak < PLATE_RISEN * level:
        raise MeasureError(f"the plate rose to {peak:.3f} V only in the run as drawn")


def figures(drawn, held, vdd):
    check_plate(drawn, vdd, held=False)
    check_plate(held, vdd, held=True)
    boosted = split_time(drawn, vdd)
    unboosted = split_time(held, vdd)
    return {"boost_split_ns": boosted * 1e9,
            "unboosted_split_ns": unboosted * 1e9,
            "boost_speedup": unboosted / boosted}


def folder_figures(folder, vdd):
    """Figures from the two raw files that the runs left in folder."""
    folder = Path(folder)
    return figures(read(folder / f"{DRAWN}.raw"), read(folder / f"{HELD}.raw"), vdd)


# circuits, deck and runs

def circuit_copy(folder, name, patch=None):
    """A copy of the project's circuits under folder/name, with the patch applied if one is given."""
    place = Path(folder) / name
    shutil.rmtree(place, ignore_errors=True)
    shutil.copytree(ROOT / "circuits", place / "circuits")
    if patch is not None:
        try:
            done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--no-backup-if-mismatch", "-d", str(place),
                                   "-i", str(patch)], capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise SimulationError(f"patch: {error}") from None
        if done.returncode != 0:
            raise SimulationError(f"{Path(patch).name} does not apply to the circuits: "
                                  f"{done.stdout.strip()} {done.stderr.strip()}")
    return place / "circuits"


def compose(deck_text, header, circuits, raw):
    """The deck with the corner's header after its title, its circuits from the copy and its raw
    file renamed."""
    def include(match):
        path = Path(circuits) / f"{match[1]}.sp"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        return f'.include "{path}"'

    title, _, body = deck_text.partition("\n")
    body = spice.INCLUDE.sub(include, body)
    body, count = re.subn(rf"(?m)^write {re.escape(RAW)}$", f"write {raw}", body)
    if count != 1:
        raise SimulationError(f"the deck has no single 'write {RAW}' line")
    return "\n".join([title, f'.include "{header}"', body])


def simulate(folder, header, name, circuits):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(spice.STARTUP) + "\n")
    (folder / f"{name}.sp").write_text(compose(DECK.read_text(), header, circuits, f"{name}.raw"))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=HANG_GUARD_S)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {name}.sp was still running after {HANG_GUARD_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if spice.FAILED.search(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:2]) or f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {name}.sp: {reason}; see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"boost_benefit: {name}.sp took {cpu:.1f} s of CPU", file=sys.stderr)


def environment(variables=None):
    variables = os.environ if variables is None else variables
    try:
        folder = Path(variables["SIGNOFF_DIR"])
        header = Path(variables["SIGNOFF_HEADER"])
        vdd = float(variables["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise SimulationError(f"the bench runs under signoff, which sets SIGNOFF_*: {error}") from None
    if not header.is_file():
        raise SimulationError(f"{header} is missing")
    return folder, header, vdd


def bench(variables=None):
    folder, header, vdd = environment(variables)
    folder.mkdir(parents=True, exist_ok=True)
    simulate(folder, header, DRAWN, circuit_copy(folder, "drawn"))
    simulate(folder, header, HELD, circuit_copy(folder, "plate_low", PLATE_PATCH))
    return folder_figures(folder, vdd)


def main():
    try:
        found = bench()
    except (SimulationError, MeasureError, RawError, OSError) as error:
        print(f"measure.boost_benefit: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
