import re
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_blocks as blocks, rawfile
from measure.model_blocks import NS, BlockError
from measure.schedule import BITS

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
STEP = 0.01 * NS


class Access:
    """Waveforms of the access deck with known stage times, in ns after READ_AT. RD settles
    latched ns after the falling edge before the read, and WLEN falls closing ns after CLKI."""

    def __init__(self, stages=(0.1, 1.4, 2.5, 3.8), outputs=None, currents=None, asleep_ua=(0.2, 0.5, 0.1, 0.3),
                 latched=0.7, closing=0.9, enabled=True):
        self.time = np.arange(0, blocks.STOP_AT * NS, STEP)
        self.waves = {}
        issued, window, wordline, sense = (blocks.READ_AT + ns for ns in stages)
        released = blocks.READ_AT + blocks.WINDOW_NS + stages[0]
        self.ramp("hdrn", blocks.RELEASE_AT + 0.5, VDD, 0)
        self.ramp("vddp", blocks.RELEASE_AT + 1.0, 0.2, VDD, width=2.0)
        for bit in range(BITS):
            for side in ("bl", "blb"):
                self.ramp(f"{side}{bit}", blocks.RELEASE_AT + 1.5, 0, VDD, width=2.0)
        self.ramp("enq", blocks.WRITE_AT - blocks.WINDOW_NS + 0.7, 0, VDD if enabled else 0)
        self.ramp("rdq", blocks.LATCHES_OPEN_AT + latched, 0, VDD)
        self.pulse("clki", issued, released)
        self.pulse("wlen", window, released + closing)
        self.ramp(f"wl{blocks.ADDRESS_READ}", wordline - 0.4 * 0.2, 0, VDD, width=0.2)
        self.ramp("sae", sense, 0, VDD)
        outputs = outputs or [sense + 0.5] * BITS
        for bit, at in enumerate(outputs):
            want = blocks.READ_WORD >> bit & 1
            self.ramp(f"q{bit}", at, VDD * (1 - want), VDD * want)
        currents = currents or {"control": 100e-6, "periphery": 400e-6, "array": 1e-6, "output": 50e-6}
        for (name, source), sleeping in zip(blocks.SUPPLIES.items(), asleep_ua):
            current = np.full_like(self.time, sleeping * 1e-6)
            pulse = (self.time >= (blocks.READ_AT + 1) * NS) & (self.time < (blocks.READ_AT + 6) * NS)
            current[pulse] += currents[name]
            self.waves[f"i({source})"] = -current

    def ramp(self, name, middle_ns, start, stop, width=0.1):
        fraction = np.clip((self.time / NS - middle_ns) / width + 0.5, 0, 1)
        self.waves[name] = start + (stop - start) * fraction

    def pulse(self, name, rise_ns, fall_ns):
        self.ramp(name, rise_ns, 0, VDD)
        self.waves[name] = self.waves[name] - VDD * np.clip((self.time / NS - fall_ns) / 0.1 + 0.5, 0, 1)

    def raw(self, tmp_path, drop=None):
        names = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in self.waves if name != drop]
        data = np.column_stack([self.time] + [self.waves[name] for name in self.waves if name != drop])
        path = tmp_path / "model_access.raw"
        rawfile.write(path, names, data)
        return rawfile.read(path)


def test_known_stages(tmp_path):
    found = blocks.access(Access().raw(tmp_path), VDD)
    assert found["t_control_ns"] == pytest.approx(1.3, abs=0.02)
    assert found["t_row_ns"] == pytest.approx(1.1, abs=0.02)
    assert found["t_sense_ns"] == pytest.approx(1.3, abs=0.02)
    assert found["t_output_ns"] == pytest.approx(0.5, abs=0.02)


def test_known_charges_and_asleep_current(tmp_path):
    found = blocks.access(Access().raw(tmp_path), VDD)
    window = (blocks.STOP_AT - blocks.READ_AT) * NS
    assert found["q_periphery_pc"] == pytest.approx((400e-6 * 5 * NS + 0.5e-6 * window) * 1e12, rel=0.01)
    assert found["q_control_pc"] == pytest.approx((100e-6 * 5 * NS + 0.2e-6 * window) * 1e12, rel=0.01)
    assert found["i_asleep_ua"] == pytest.approx(1.1, rel=0.01)


@pytest.mark.parametrize("late", [(2, 13), (13, 2)])
def test_last_output_sets_the_stage(tmp_path, late):
    sense = blocks.READ_AT + 3.8
    outputs = [sense + 0.5] * BITS
    outputs[late[0]], outputs[late[1]] = sense + 0.7, sense + 1.9
    found = blocks.access(Access(outputs=outputs).raw(tmp_path), VDD)
    assert found["t_output_ns"] == pytest.approx(1.9, abs=0.02)


def test_wrong_output_fails(tmp_path):
    access = Access()
    access.ramp("q3", blocks.READ_AT + 4.3, VDD, 0) if blocks.READ_WORD >> 3 & 1 else access.ramp("q3", blocks.READ_AT + 4.3, 0, VDD)
    with pytest.raises(BlockError):
        blocks.access(access.raw(tmp_path), VDD)


@pytest.mark.parametrize("issued", [0.1, 0.6])
def test_control_stage_starts_at_the_clock_edge(tmp_path, issued):
    found = blocks.access(Access(stages=(issued, 1.4, 2.5, 3.8)).raw(tmp_path), VDD)
    assert found["t_control_ns"] == pytest.approx(1.4 - issued, abs=0.02)


def test_read_enable_after_the_clock_edge_fails(tmp_path):
    with pytest.raises(BlockError, match="RD rose"):
        blocks.access(Access(latched=blocks.WINDOW_NS + 0.5).raw(tmp_path), VDD)


def test_window_without_enable_fails(tmp_path):
    with pytest.raises(BlockError, match="EN is low"):
        blocks.access(Access(enabled=False).raw(tmp_path), VDD)


def test_window_closed_before_the_falling_edge_fails(tmp_path):
    with pytest.raises(BlockError, match="did not follow the clock"):
        blocks.access(Access(closing=-2.0).raw(tmp_path), VDD)


def test_window_that_never_closes_fails(tmp_path):
    with pytest.raises(BlockError, match="wlen does not fall"):
        blocks.access(Access(closing=blocks.WINDOW_NS + 5).raw(tmp_path), VDD)


def test_sense_before_wordline_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.access(Access(stages=(0.1, 1.4, 3.9, 3.0)).raw(tmp_path), VDD)


@pytest.mark.parametrize("name", ["sae", "wlen", "clki", "enq", "rdq", "i(vperiphery)"])
def test_missing_vector_fails(tmp_path, name):
    with pytest.raises(BlockError):
        blocks.access(Access().raw(tmp_path, drop=name), VDD)


def clock_waves(tmp_path, delay_ns=0.2, quiet_ua=0.01):
    time = np.arange(0, (blocks.CLOCK_AT + 20) * NS, STEP)
    pin = VDD * np.clip((time / NS - blocks.CLOCK_AT) / 0.1 + 0.5, 0, 1)
    inside = VDD * np.clip((time / NS - blocks.CLOCK_AT - delay_ns) / 0.1 + 0.5, 0, 1)
    current = np.full_like(time, -quiet_ua * 1e-6)
    path = tmp_path / "model_clock.raw"
    rawfile.write(path, ["time", "v(clk)", "v(clki)", "i(vvdd)"], np.column_stack([time, pin, inside, current]))
    return rawfile.read(path)


def test_clock_receiver(tmp_path):
    found = blocks.clock(clock_waves(tmp_path), VDD)
    assert found["t_receiver_ns"] == pytest.approx(0.2, abs=0.01)
    assert found["i_receivers_ua"] == pytest.approx(0.01, rel=0.01)


def test_clock_current_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(BlockError):
        blocks.clock(clock_waves(tmp_path, quiet_ua=-0.01), VDD)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "model_access.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nBinary:\n\x00\x01")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


# the model's own output

LOG = """model_access_ns = 5.1000
model_read_energy_pj = 4.9200
model_wake_ns = 55.1000
model_standby_ua = 1.50000
model_failures = 0
"""


def test_model_output_is_read():
    found = model.model_output(LOG)
    assert found["model_access_ns"] == 5.1
    assert found["model_wake_ns"] == 55.1


@pytest.mark.parametrize("log", [LOG.replace("model_wake_ns = 55.1000\n", ""),
                                 LOG.replace("55.1000", "nan-ish"),
                                 LOG + "model_access_ns = 6.0\n",
                                 LOG.replace("model_failures = 0", "model_failures = 1")])
def test_model_output_that_is_wrong_fails(log):
    with pytest.raises(model.ModelError):
        model.model_output(log)


@pytest.mark.parametrize("model_ns, transistor_ns, expected", [(5.5, 5.0, 10.0), (4.5, 5.0, 10.0), (10.0, 5.0, 100.0)])
def test_access_error(model_ns, transistor_ns, expected):
    assert model.access_error_pct(model_ns, transistor_ns) == pytest.approx(expected)


def test_access_error_without_a_transistor_figure_fails():
    with pytest.raises(model.ModelError):
        model.access_error_pct(5.0, 0.0)


# decks against the circuits they include

def ports(cell):
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    return found[1].replace("\n+", " ").split()


def instances(deck):
    """(name, nodes, cell) of every subcircuit instance, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", deck)
    return [(words[0], words[1:-1], words[-1]) for words in (line.split() for line in joined.splitlines())
            if words and words[0].lower().startswith("x")]


@pytest.mark.parametrize("deck", ["model_access", "model_clock"])
def test_block_deck_instances_match_their_circuits(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    included = set(re.findall(r"(?m)^\.include circuits/(\w+)\.sp$", text))
    checked = 0
    for name, nodes, cell in instances(text):
        if cell in included:
            assert len(nodes) == len(ports(cell)), f"{name} has {len(nodes)} nodes, {cell} has {len(ports(cell))} ports"
            checked += 1
    assert checked > 0


def test_access_deck_opens_the_window_on_clki():
    text = (ROOT / "benches" / "model_access.sp").read_text()
    control = next(nodes for name, nodes, cell in instances(text) if cell == "sram_control")
    assert dict(zip(ports("sram_control"), control))["CLKI"] == "CLKI"
    assert re.search(r"(?m)^rclki clki_source CLKI 1k$", text)
