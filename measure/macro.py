"""Figures of the whole-macro benches, taken from the raw file that the deck writes.

python3 -m measure.macro rw|wake [folder]   (the folder defaults to $SIGNOFF_DIR)
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import schedule, stress
from .rawfile import RawError, read
from .schedule import BITS, PERIOD, WORDS

SAMPLE_BEFORE_EDGE = 1e-9
STEP_SETTLE = 0.3e-9
MISSING_NS = -PERIOD * 1e9
PREDECODE = [f"xdut.xdec.predecode_{half}{line}" for half in ("low", "high") for line in range(4)]
WRITE_DATA = [f"xdut.db{bit}" for bit in range(BITS)]
INPUTS = ["cen", "wen", "a0", "a1", "a2", "a3", "d0"]
WRITE_ENABLES = ["xdut.xwd0.enable", "xdut.xwd15.enable"]
PRECHARGE_OFF = 0.4
CORE = "xdut.xwl"


class MeasureError(Exception):
    pass


def supply(waves):
    return float(np.median(waves["vdd"]))


def clock_edges(waves, count):
    """Times at which CLK crosses half the supply going up; there must be at least count of them."""
    level, edges, start = supply(waves) / 2, [], waves.time[0]
    while True:
        found = waves.cross("clk", level, start, waves.time[-1], rising=True)
        if found is None:
            break
        edges.append(found)
        start = found + PERIOD / 4
    if len(edges) < count:
        raise MeasureError(f"CLK rose {len(edges)} times where the schedule has {count} edges")
    return edges[:count]


def q_word(waves, when):
    level = supply(waves) / 2
    return sum((waves.at(f"q{bit}", when) > level) << bit for bit in range(BITS))


def expected_reads(cycles, memory):
    """(edge index, address, expected word) of every read, from a model of the array."""
    memory, reads = list(memory), []
    for index, cycle in enumerate(cycles):
        if cycle.op == "write":
            memory[cycle.address] = cycle.data
        elif cycle.op == "read":
            reads.append((index, cycle.address, memory[cycle.address]))
    return reads


def read_result(waves, edge, expected):
    """Bit errors of one read, and the time from the edge to the last Q bit that had to change."""
    level = supply(waves) / 2
    before, after = q_word(waves, edge), q_word(waves, edge + PERIOD - SAMPLE_BEFORE_EDGE)
    errors = bin((after ^ expected) & schedule.MASK).count("1")
    latest, changed = None, False
    for bit in range(BITS):
        want = expected >> bit & 1
        if (before >> bit & 1) == want:
            continue
        changed = True
        crossing = waves.cross(f"q{bit}", level, edge, edge + PERIOD - SAMPLE_BEFORE_EDGE, rising=bool(want))
        if crossing is None:
            return errors, PERIOD, True
        latest = crossing if latest is None else max(latest, crossing)
    return errors, (latest - edge) if changed else None, changed


def wordline_window(waves, edge):
    return edge, edge + PERIOD * 0.75


def crossing_ns(waves, name, level, start, stop, rising, origin):
    found = waves.cross(name, level, start, stop, rising=rising)
    return (found - origin) * 1e9 if found is not None else MISSING_NS


def read_stages(waves, edge, address, vdd):
    """Times of the events of one read, in ns from the rising CLK edge, and of its end from the
    falling edge. An event that never came reads as minus one period."""
    stop = edge + PERIOD
    falling = waves.cross("clk", vdd / 2, edge, stop, rising=False)
    if falling is None:
        raise MeasureError("CLK never fell after a read's edge")
    rail = float(np.median(waves.window("xdut.vddp", edge, stop)))
    wl = f"xdut.wl{address}"
    stages = {
        "stage_wlen_ns": crossing_ns(waves, "xdut.wlen", vdd / 2, edge, stop, True, edge),
        "stage_wordline_ns": crossing_ns(waves, wl, 0.9 * rail, edge, stop, True, edge),
        "stage_plate_ns": crossing_ns(waves, "xdut.boost", rail / 2, edge, stop, True, edge),
        "stage_sae_ns": crossing_ns(waves, "xdut.sae", rail / 2, edge, stop, True, edge),
        "stage_step_ns": crossing_ns(waves, "xdut.step", rail / 2, edge, stop, True, edge),
        "stage_wordline_low_ns": crossing_ns(waves, wl, 0.1 * vdd, falling, stop, False, falling),
    }
    restored = MISSING_NS
    lines = [f"xdut.bl{bit}" for bit in range(BITS)] + [f"xdut.blb{bit}" for bit in range(BITS)]
    low = np.minimum.reduce([waves[name] for name in lines])
    after = waves.time >= falling
    below = np.nonzero(after & (waves.time <= stop) & (low < 0.9 * rail))[0]
    if below.size and below[-1] + 1 < waves.time.size:
        restored = (waves.time[below[-1] + 1] - falling) * 1e9
    stages["stage_restored_ns"] = restored
    return stages


def restore_after_wordline(waves, edge, address, vdd):
    """Time from the selected wordline falling through 10% of VDD to PREN falling through 90% of
    VDD, where the first precharge pfet may start to conduct. Negative when the restore starts
    on a wordline that is still open."""
    stop = edge + PERIOD
    closed = waves.cross(f"xdut.wl{address}", 0.1 * vdd, edge, stop, rising=False)
    restore = waves.cross("xdut.pren", 0.9 * vdd, edge, stop, rising=False)
    if closed is None or restore is None:
        return None
    return restore - closed


def predecode_margin(waves, edge, vdd):
    """WLEN at half swing minus the last predecode line to settle (90% rising, 10% falling)
    between the falling edge before and the one after; None where no line moved."""
    start, stop = edge - PERIOD / 2, edge + PERIOD / 2
    opened = waves.cross("xdut.wlen", vdd / 2, edge, stop, rising=True)
    settled = []
    for name in PREDECODE:
        for level, rising in ((0.9 * vdd, True), (0.1 * vdd, False)):
            found = last_cross(waves, name, level, start, stop, rising)
            if found is not None:
                settled.append(found)
    if not settled:
        return None
    if opened is None:
        return -PERIOD
    return opened - max(settled)


def last_cross(waves, name, level, start, stop, rising):
    found, latest = waves.cross(name, level, start, stop, rising=rising), None
    while found is not None:
        latest = found
        found = waves.cross(name, level, found + 1e-12, stop, rising=rising)
    return latest


def departure(waves, name, vdd, start, stop):
    """First time after start at which a logic line leaves its level (10% rising, 90% falling)."""
    found = [waves.cross(name, level, start, stop, rising=rising) for level, rising in ((0.1 * vdd, True), (0.9 * vdd, False))]
    found = [time for time in found if time is not None]
    return min(found) if found else None


def falling_edge(waves, edge, vdd):
    falling = waves.cross("clk", vdd / 2, edge, edge + PERIOD, rising=False)
    if falling is None:
        raise MeasureError("CLK never fell after an access's edge")
    return falling


def race_after_close(waves, edge, address, vdd):
    """First move of a predecode or write data line after the falling edge, minus the later of
    WLEN and the accessed wordline falling through 10% of VDD. None where no line moved."""
    falling = falling_edge(waves, edge, vdd)
    stop = edge + PERIOD
    moved = [departure(waves, name, vdd, falling, stop) for name in PREDECODE + WRITE_DATA]
    moved = [time for time in moved if time is not None]
    if not moved:
        return None
    closes = [waves.cross(name, 0.1 * vdd, falling, stop, rising=False) for name in ("xdut.wlen", f"xdut.wl{address}")]
    if None in closes:
        return -PERIOD
    return min(moved) - max(closes)


def precharge_before_wordline(waves, edge, vdd):
    """First wordline through 10% of VDDP minus PREN through VDDP - 0.4 V, rising, at an edge."""
    start, stop = edge - PERIOD / 4, edge + PERIOD / 2
    rail = float(np.median(waves.window("xdut.vddp", start, stop)))
    released = waves.cross("xdut.pren", rail - PRECHARGE_OFF, start, stop, rising=True)
    opened = [waves.cross(f"xdut.wl{row}", 0.1 * rail, start, stop, rising=True) for row in range(WORDS)]
    opened = [time for time in opened if time is not None]
    if not opened:
        return None
    if released is None:
        return -PERIOD
    return min(opened) - released


def restore_at_release(waves, edge, vdd):
    """Largest |BL - BLB| and largest distance of a bitline from VDDP as PREN starts to rise
    (10% of VDD) at an edge."""
    start, stop = edge - PERIOD / 4, edge + PERIOD / 2
    released = waves.cross("xdut.pren", 0.1 * vdd, start, stop, rising=True)
    if released is None:
        raise MeasureError("PREN was not released at an access's edge")
    rail = waves.at("xdut.vddp", released)
    high = [waves.at(f"xdut.bl{bit}", released) for bit in range(BITS)]
    low = [waves.at(f"xdut.blb{bit}", released) for bit in range(BITS)]
    split = max(abs(one - other) for one, other in zip(high, low))
    level = max(abs(rail - value) for value in high + low)
    return split, level


def step_down(waves, start, stop, address, vdd):
    """STEP after the accessed row's peak, and the row's largest distance from VDDP from
    STEP_SETTLE after STEP until WLEN falls. Both are None for a STEP that never came, and the
    distance is NaN where WLEN falls within STEP_SETTLE of STEP."""
    step = waves.cross("xdut.step", vdd / 2, start, stop, rising=True)
    closing = waves.cross("xdut.wlen", vdd / 2, start + 1e-9, stop, rising=False)
    if step is None or closing is None:
        return None, None
    inside = (waves.time >= start) & (waves.time <= closing)
    peak_time = waves.time[inside][np.argmax(waves[f"xdut.wl{address}"][inside])]
    if closing <= step + STEP_SETTLE:
        return step - peak_time, float("nan")
    held = waves.window(f"xdut.wl{address}", step + STEP_SETTLE, closing)
    rail = waves.window("xdut.vddp", step + STEP_SETTLE, closing)
    return step - peak_time, float(np.abs(held - rail).max())


def split_at_plate(waves, vdd, start, stop):
    """Largest |BL - BLB| over the columns as the plate rises through half swing, or None."""
    plate = waves.cross("xdut.boost", vdd / 2, start, stop, rising=True)
    if plate is None:
        return None
    return max(abs(waves.at(f"xdut.bl{bit}", plate) - waves.at(f"xdut.blb{bit}", plate)) for bit in range(BITS))


def boost_at_release(waves, edge, vdd):
    """VB's distance from VDDP and the plate's from VSS as the boost select falls through half the
    supply at an access's edge, where the VB precharge lets go."""
    start, stop = edge - PERIOD / 4, edge + PERIOD / 2
    released = waves.cross("xdut.selb", vdd / 2, start, stop, rising=False)
    if released is None:
        raise MeasureError("the boost select did not fall at an access's edge")
    return abs(waves.at("xdut.vb", released) - waves.at("xdut.vddp", released)), abs(waves.at("xdut.boost", released))


def window_edges(waves, edge, vdd):
    """CLK rising to WLEN rising and CLK falling to WLEN falling, at half swing."""
    falling = falling_edge(waves, edge, vdd)
    opened = waves.cross("xdut.wlen", vdd / 2, edge, falling, rising=True)
    closed = waves.cross("xdut.wlen", vdd / 2, falling, edge + PERIOD, rising=False)
    return (opened - edge if opened is not None else PERIOD), (closed - falling if closed is not None else PERIOD)


def setup_before(waves, edge, vdd):
    """Rising edge minus the last input pin through half the supply in the half period before."""
    found = [last_cross(waves, name, vdd / 2, edge - PERIOD / 2, edge, rising) for name in INPUTS for rising in (True, False)]
    found = [time for time in found if time is not None]
    return edge - max(found) if found else None


def read_write(waves, cycles, preset, core):
    edges = clock_edges(waves, len(cycles))
    vdd = supply(waves)
    figures = {"bit_errors": 0}
    access, boost, peak, unselected, sae_margin, step_margin, hold, split = [], [], [], [], [], [], [], []
    restore, margin, slowest = [], [], None
    race, precharge, split_at_release, level_at_release, write_enable, opening, closing_delay, setup = ([] for _ in range(8))
    plate_split, vb_release, plate_release = [], [], []

    for index, address, expected in expected_reads(cycles, preset):
        edge = edges[index]
        errors, took, _ = read_result(waves, edge, expected)
        figures["bit_errors"] += errors
        if took is not None:
            access.append(took)
            if slowest is None or took > slowest[0]:
                slowest = (took, edge, address)

        start, stop = wordline_window(waves, edge)
        selected = waves.window(f"xdut.wl{address}", start, stop)
        boost.append(selected.max() - vdd)
        sae = waves.cross("xdut.sae", vdd / 2, start, stop, rising=True)
        plate = waves.cross("xdut.boost", vdd / 2, start, stop, rising=True)
        sae_margin.append(sae - plate if sae is not None and plate is not None else None)
        plate_split.append(split_at_plate(waves, vdd, start, stop))
        if sae is not None:
            for bit in range(BITS):
                sign = 1 if expected >> bit & 1 else -1
                split.append(sign * (waves.at(f"xdut.bl{bit}", sae) - waves.at(f"xdut.blb{bit}", sae)))
        else:
            split.append(None)

    for index, cycle in enumerate(cycles):
        if cycle.op == "idle":
            continue
        start, stop = wordline_window(waves, edges[index])
        peak.append(waves.window(f"xdut.wl{cycle.address}", start, stop).max())
        restore.append(restore_after_wordline(waves, edges[index], cycle.address, vdd))
        moved = predecode_margin(waves, edges[index], vdd)
        if moved is not None:
            margin.append(moved)
        raced = race_after_close(waves, edges[index], cycle.address, vdd)
        if raced is not None:
            race.append(raced)
        precharge.append(precharge_before_wordline(waves, edges[index], vdd))
        released = restore_at_release(waves, edges[index], vdd)
        rails = boost_at_release(waves, edges[index], vdd)
        vb_release.append(rails[0] * 1e3)
        plate_release.append(rails[1] * 1e3)
        split_at_release.append(released[0])
        level_at_release.append(released[1])
        delays = window_edges(waves, edges[index], vdd)
        opening.append(delays[0])
        closing_delay.append(delays[1])
        before = setup_before(waves, edges[index], vdd)
        if before is not None:
            setup.append(before)
        if cycle.op == "read":
            write_enable.append(max(waves.window(name, edges[index], edges[index] + PERIOD).max() for name in WRITE_ENABLES))
        unselected.append(max(waves.window(f"xdut.wl{row}", start, stop).max() for row in range(WORDS) if row != cycle.address))
        margin_to_step, held = step_down(waves, start, stop, cycle.address, vdd)
        step_margin.append(margin_to_step)
        if held is None or not np.isnan(held):
            hold.append(held)

    if not access or not boost:
        raise MeasureError("the run has no read whose data changed Q, so no access time")
    figures["access_ns"] = max(access) * 1e9
    figures["wl_boost_mv"] = min(boost) * 1e3
    figures["wl_peak_v"] = max(peak)
    figures["vmax_v"] = boosted_stress(waves, core)[0]
    figures["boost_to_sae_ns"] = worst(sae_margin, 1e9, MISSING_NS)
    figures["peak_to_step_ns"] = worst(step_margin, 1e9, MISSING_NS)
    figures["step_hold_mv"] = max(value * 1e3 if value is not None else vdd * 1e3 for value in hold)
    figures["bl_split_min_mv"] = worst(split, 1e3, -vdd * 1e3)
    figures["bl_split_max_mv"] = max(value * 1e3 if value is not None else vdd * 1e3 for value in split)
    figures["split_at_plate_mv"] = max(value * 1e3 if value is not None else vdd * 1e3 for value in plate_split)
    figures["vb_release_mv"] = vb_release
    figures["plate_release_mv"] = plate_release
    figures["unselected_wl_max_mv"] = max(unselected) * 1e3
    figures["vb_low_mv"] = rail_low(waves, edges[2], vdd)
    figures["restore_after_wl_ns"] = worst(restore, 1e9, MISSING_NS)
    if not margin:
        raise MeasureError("no predecode line moved in any access")
    figures["wlen_after_predecode_ns"] = min(margin) * 1e9
    if not race or not setup or not write_enable:
        raise MeasureError("no line moved after a falling edge, no input before an edge, or no read")
    figures["race_after_close_ns"] = min(race) * 1e9
    figures["pren_before_wordline_ns"] = worst(precharge, 1e9, MISSING_NS)
    figures["restore_split_mv"] = max(split_at_release) * 1e3
    figures["restore_level_mv"] = max(level_at_release) * 1e3
    figures["read_write_enable_mv"] = max(write_enable) * 1e3
    figures["clk_to_wlen_rise_ns"] = max(opening) * 1e9
    figures["clk_to_wlen_fall_ns"] = max(closing_delay) * 1e9
    figures["setup_ns"] = min(setup) * 1e9
    figures.update(read_stages(waves, slowest[1], slowest[2], vdd))
    figures["stage_q_ns"] = slowest[0] * 1e9
    return figures


def worst(values, scale, missing):
    """The smallest value, where a None (an event that never came) counts as missing."""
    return min(value * scale if value is not None else missing for value in values)


def boosted_stress(waves, core):
    """(volts, device, time) of the largest voltage across two terminals of a device in the boosted
    domain: every device of the wordline core (core, from stress.devices), internal nodes included,
    and the access devices of the array and the replica, whose gates are the wordlines, against the
    lowest of VSS and the bitlines."""
    worst = stress.stress(waves, core)
    high = np.maximum.reduce([waves["xdut.wlr"], *[waves[f"xdut.wl{row}"] for row in range(WORDS)]])
    low = np.minimum.reduce([np.zeros_like(high), *[waves[f"xdut.bl{bit}"] for bit in range(BITS)],
                             *[waves[f"xdut.blb{bit}"] for bit in range(BITS)]])
    index = int(np.argmax(high - low))
    if high[index] - low[index] > worst[0]:
        return float(high[index] - low[index]), "an access device of the array", float(waves.time[index])
    return worst


def rail_low(waves, after, vdd):
    """Lowest VB minus VDDP, in mV, while the periphery is up."""
    awake = (waves.time >= after) & (waves["xdut.vddp"] > 0.9 * vdd)
    if not awake.any():
        raise MeasureError("VDDP never came up")
    return float((waves["xdut.vb"][awake] - waves["xdut.vddp"][awake]).min() * 1e3)


def releases(waves, vdd):
    """Times at which the SLEEP pin falls through half the supply."""
    found, start = [], waves.time[0]
    while (time := waves.cross("sleep", vdd / 2, start, waves.time[-1], rising=False)) is not None:
        found.append(time)
        start = time + PERIOD / 4
    return found


def wake(waves, cycles, stored, held_q):
    edges = clock_edges(waves, len(cycles))
    vdd = supply(waves)
    reads = expected_reads(cycles, stored)
    figures = {"retained_errors": 0, "q_held_errors": 0}
    outcome = {}
    for index, _, expected in reads:
        errors, took, _ = read_result(waves, edges[index], expected)
        figures["retained_errors"] += errors
        outcome[index] = (errors, took)

    times = releases(waves, vdd)
    if not times:
        raise MeasureError("SLEEP never fell, so there is no wake to time")
    wake_times = []
    for release in times:
        later = [index for index, _, _ in reads if edges[index] > release]
        correct = [index for index in later if outcome[index][0] == 0]
        if not correct:
            wake_times.append(PERIOD * len(cycles))
            continue
        first = correct[0]
        took = outcome[first][1]
        wake_times.append(edges[first] + (took if took is not None else 0) - release)
    figures["wake_ns"] = max(wake_times) * 1e9

    # Q holds the last read word from the SLEEP edge until the next read after wake
    last_q, sleeping_since = held_q, None
    for index, cycle in enumerate(cycles):
        if cycle.sleep and sleeping_since is None:
            sleeping_since = index
        if cycle.op == "read" and sleeping_since is not None and index > sleeping_since:
            worst_bits = 0
            for sample in range(sleeping_since + 1, index + 1):
                seen = q_word(waves, edges[sample] - SAMPLE_BEFORE_EDGE)
                worst_bits = max(worst_bits, bin(seen ^ last_q).count("1"))
            figures["q_held_errors"] += worst_bits
            sleeping_since = None
        if cycle.op == "read":
            last_q = dict((i, e) for i, _, e in reads)[index]
    return figures


def main(argv):
    if len(argv) < 2 or argv[1] not in ("rw", "wake"):
        print("usage: python3 -m measure.macro rw|wake [folder]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ""))
    try:
        if argv[1] == "rw":
            subckts, top = stress.read_netlist(folder / "run.sp")
            core = stress.devices(subckts, top, CORE)
            waves = read(folder / "macro_rw.raw")
            figures = read_write(waves, schedule.read_write(), schedule.read_write_preset(), core)
            volts, device, when = boosted_stress(waves, core)
            print(f"measure.macro: {volts:.4f} V across {device} at {when * 1e9:.3f} ns", file=sys.stderr)
        else:
            cycles, stored, _ = schedule.wake()
            figures = wake(read(folder / "wake.raw"), cycles, stored, schedule.wake_q_preset())
    except (RawError, MeasureError, stress.NetlistError) as error:
        print(f"measure.macro: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
