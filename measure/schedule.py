"""Cycle-by-cycle stimulus of the macro benches, shared by the deck generator and the measurements."""

from dataclasses import dataclass

PERIOD = 20e-9
FIRST_EDGE = 10e-9
EDGE = 100e-12
RESET_END = 3e-9
HOLD = EDGE
DECODE_SETUP = 2.5e-9
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1


@dataclass(frozen=True)
class Cycle:
    """What the pins present at one rising edge of CLK."""

    op: str = "idle"        # read, write or idle
    address: int = 0
    data: int = 0
    sleep: int = 0


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def setup_seconds(tlogic_ns):
    """Setup time of A, D, WEN and CEN at a corner: the latch's delay and the decode behind it."""
    return tlogic_ns * 1e-9 + DECODE_SETUP


def other_group(first, second):
    """A two-bit value that differs from both, so its predecode line is a third one."""
    return next(value for value in range(4) if value not in (first, second))


def decoy(taken, upcoming):
    """What the pins hold from just after one edge until the setup time of the next: another
    address than either, the inverse data, the other operation and CEN the other way."""
    low = other_group(taken.address & 3, upcoming.address & 3)
    high = other_group(taken.address >> 2, upcoming.address >> 2)
    return {"CEN": 1 if upcoming.op != "idle" else 0,
            "WEN": 1 if upcoming.op == "write" else 0,
            "address": high << 2 | low,
            "data": inverse(upcoming.data)}


def checkerboard(word):
    """Bit c of word w is (w + c) mod 2, so neighbouring rows and columns hold opposite data."""
    return sum(((word + bit) % 2) << bit for bit in range(BITS))


def inverse(value):
    return ~value & MASK


def read_write():
    """Wake from reset, then the checkerboard and its inverse written and read in every word."""
    cycles = [Cycle(), Cycle()]
    cycles += [Cycle("write", word, checkerboard(word)) for word in range(WORDS)]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    cycles += [Cycle("write", word, inverse(checkerboard(word))) for word in range(WORDS)]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    cycles += [Cycle()]
    return cycles


def read_write_preset():
    """Every cell starts opposite to the first pattern, so every bit must flip."""
    return [inverse(checkerboard(word)) for word in range(WORDS)]


def alternating(count=12):
    """Write then read, in turn, over the words."""
    cycles = [Cycle(), Cycle()]
    for index in range(count):
        word = index // 2 % WORDS
        if index % 2 == 0:
            cycles.append(Cycle("write", word, checkerboard(word + 1)))
        else:
            cycles.append(Cycle("read", word))
    return cycles + [Cycle()]


def retention_pattern(word):
    """A different value in every word, with both data values in every column."""
    return ((0x9E37 * (word + 1)) ^ (0x5A5A >> (word % 4))) & MASK


def wake():
    """Start asleep with the periphery collapsed, wake, read every word, then sleep entries with
    an access at the SLEEP edge, and one-cycle and two-cycle SLEEP pulses."""
    stored = [retention_pattern(word) for word in range(WORDS)]
    new_word3 = inverse(stored[3])
    cycles = [Cycle(sleep=1), Cycle(sleep=1)]
    # released: header on, ready, then every word
    cycles += [Cycle(), Cycle()]
    cycles += [Cycle("read", word) for word in range(WORDS)]
    # a write at the SLEEP edge, a short sleep, then read it back
    cycles += [Cycle("write", 3, new_word3, sleep=1), Cycle(sleep=1), Cycle(sleep=1), Cycle(sleep=1)]
    cycles += [Cycle(), Cycle(), Cycle("read", 3)]
    # a read at the SLEEP edge; Q must hold it through sleep
    cycles += [Cycle("read", 9, sleep=1), Cycle(sleep=1), Cycle(sleep=1), Cycle(sleep=1)]
    cycles += [Cycle(), Cycle(), Cycle("read", 0)]
    # one-cycle pulse: cancelled before the header switches off
    cycles += [Cycle(sleep=1), Cycle(), Cycle("read", 12), Cycle("read", 5)]
    # two-cycle pulse
    cycles += [Cycle(sleep=1), Cycle(sleep=1), Cycle(), Cycle("read", 14), Cycle("read", 1)]
    cycles += [Cycle()]
    return cycles, stored, {3: new_word3}


STANDBY_QUIET = 6


def standby():
    """Asleep from reset with CLK and the pins still, then CLK and every pin running."""
    quiet = [Cycle(sleep=1)] * STANDBY_QUIET
    return quiet + [Cycle("write", 5, 0x3C5A, sleep=1), Cycle("read", 10, sleep=1), Cycle("write", 9, 0xA5C3, sleep=1)]


def wake_q_preset():
    """Q before the first wake holds the inverse of word 0, so the first read moves every bit."""
    return inverse(retention_pattern(0))
