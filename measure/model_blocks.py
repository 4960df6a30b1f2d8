"""Stage times, charges and currents of the model's block runs, from their raw files."""

import numpy as np

from .rawfile import RawError
from .schedule import BITS, checkerboard

# times of the access deck, in ns
# The run starts from preset nodes, so the asleep current is averaged only once the first 30 ns
# of settling are over. The wake follows the sequencer: header on at one rising edge, clamps off
# at the next. A write of the word comes one cycle ahead of its read, so the read meets the boost
# rail, the plate and the precharge as a previous access leaves them.
ASLEEP_FROM = 30.0
RELEASE_AT = 40.0
AWAKE_AT = 60.0
WRITE_AT = 80.0
READ_AT = 100.0
WINDOW_NS = 10.0
LATCHES_OPEN_AT = READ_AT - WINDOW_NS
STOP_AT = READ_AT + 20.0

ADDRESS_BEFORE = 10
ADDRESS_READ = 5
READ_WORD = checkerboard(ADDRESS_READ)

# the clock deck
CLOCK_AT = 60.0

SUPPLIES = {"control": "vcontrol", "periphery": "vperiphery", "array": "varray", "output": "voutput"}
NS = 1e-9


class BlockError(Exception):
    pass


def crossing(waves, name, level, start, stop, rising):
    found = waves.cross(name, level, start, stop, rising=rising)
    if found is None:
        direction = "rise" if rising else "fall"
        raise BlockError(f"{name} does not {direction} through {level:.3f} V between {start / NS:.2f} ns and {stop / NS:.2f} ns")
    return found


def charge(waves, source, start, stop):
    """Charge in coulombs that a supply delivers between start and stop. ngspice counts a source's
    current into its positive node, so a supply that delivers charge reads negative."""
    time = waves.time
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = -waves.window(f"i({source})", start, stop)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def access(waves, vdd):
    """Stages of the read, the header's ramp, the read's charges and the asleep current."""
    try:
        read = READ_AT * NS
        stop = STOP_AT * NS
        rail = float(np.median(waves.window("vddp", read, read + WINDOW_NS * NS)))
        if rail < 0.9 * vdd:
            raise BlockError(f"VDDP is {rail:.3f} V during the read")

        # header turn-on
        header_on = crossing(waves, "hdrn", vdd / 2, RELEASE_AT * NS, AWAKE_AT * NS, rising=False)
        rail_up = crossing(waves, "vddp", 0.98 * vdd, header_on, WRITE_AT * NS, rising=True)
        lines = [f"bl{bit}" for bit in range(BITS)] + [f"blb{bit}" for bit in range(BITS)]
        restored = max(crossing(waves, line, 0.9 * vdd, header_on, WRITE_AT * NS, rising=True) for line in lines)

        # window on the clock
        latched = crossing(waves, "rdq", vdd / 2, LATCHES_OPEN_AT * NS, stop, rising=True)
        issued = crossing(waves, "clki", vdd / 2, read - NS, stop, rising=True)
        if latched >= issued:
            raise BlockError(f"RD rose {(latched - issued) / NS:.2f} ns after the CLK edge that opens the window")
        if waves.at("enq", issued) < vdd / 2:
            raise BlockError("EN is low at the CLK edge that opens the window")
        window = crossing(waves, "wlen", vdd / 2, issued, stop, rising=True)
        released = crossing(waves, "clki", vdd / 2, issued, stop, rising=False)
        closed = crossing(waves, "wlen", vdd / 2, window, stop, rising=False)
        if closed < released:
            raise BlockError(f"WLEN fell {(released - closed) / NS:.2f} ns before CLK, so the window did not follow the clock")

        # read stages
        wordline = crossing(waves, f"wl{ADDRESS_READ}", 0.9 * rail, window, stop, rising=True)
        sense = crossing(waves, "sae", rail / 2, wordline, stop, rising=True)
        outputs = []
        for bit in range(BITS):
            want = READ_WORD >> bit & 1
            outputs.append(crossing(waves, f"q{bit}", vdd / 2, sense, stop, rising=bool(want)))
            if (waves[f"q{bit}"][-1] > vdd / 2) != bool(want):
                raise BlockError(f"Q{bit} ends at {waves[f'q{bit}'][-1]:.3f} V against a stored {want}")
        output = max(outputs)

        figures = {
            "t_control_ns": (window - issued) / NS,
            "t_row_ns": (wordline - window) / NS,
            "t_sense_ns": (sense - wordline) / NS,
            "t_output_ns": (output - sense) / NS,
            "t_ramp_ns": (max(rail_up, restored) - header_on) / NS,
        }
        for name, source in SUPPLIES.items():
            figures[f"q_{name}_pc"] = charge(waves, source, read, stop) * 1e12
        asleep = sum(charge(waves, source, ASLEEP_FROM * NS, RELEASE_AT * NS) for source in SUPPLIES.values())
        figures["i_asleep_ua"] = asleep / ((RELEASE_AT - ASLEEP_FROM) * NS) * 1e6
    except RawError as error:
        raise BlockError(str(error)) from None
    for name, value in figures.items():
        if not np.isfinite(value) or (name.startswith("t_") and value <= 0):
            raise BlockError(f"{name} = {value} is not a time")
    return figures


def clock(waves, vdd):
    """The CLK receiver's delay, and the receivers' static current before the clock starts."""
    try:
        start = CLOCK_AT * NS
        pin = crossing(waves, "clk", vdd / 2, start - NS, start + 10 * NS, rising=True)
        inside = crossing(waves, "clki", vdd / 2, pin, start + 10 * NS, rising=True)
        quiet = -float(np.mean(waves.window("i(vvdd)", start / 2, start - 2 * NS)))
    except RawError as error:
        raise BlockError(str(error)) from None
    if quiet < 0:
        raise BlockError(f"the receivers deliver {quiet:.3g} A to the supply")
    return {"t_receiver_ns": (inside - pin) / NS, "i_receivers_ua": quiet * 1e6}
