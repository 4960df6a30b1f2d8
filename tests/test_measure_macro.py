import numpy as np
import pytest

from measure import macro, rawfile, schedule
from measure.schedule import BITS, Cycle, PERIOD, WORDS

VDD = 1.2
STEP_NS = 0.01
# one pull-down of the wordline core, on row 0
CORE = [("xdut.xwl.x1", "sky130_fd_pr__nfet_01v8", ["xdut.wl0", "xdut.xwl.xdriver0_down", "0", "0"])]


class Builder:
    """Ideal waveforms of the macro's probes, with events placed where a test wants them."""

    def __init__(self, cycles):
        self.cycles = cycles
        self.time = np.arange(0, schedule.edge_time(len(cycles)) + 1e-12, STEP_NS * 1e-9)
        self.waves = {"clk": np.zeros_like(self.time), "vdd": np.full_like(self.time, VDD)}
        for index in range(len(cycles)):
            edge = schedule.edge_time(index)
            self.waves["clk"][(self.time >= edge) & (self.time < edge + PERIOD / 2)] = VDD
        names = [f"q{bit}" for bit in range(BITS)] + [f"xdut.wl{row}" for row in range(WORDS)]
        names += ["xdut.sae", "xdut.step", "xdut.wlen", "xdut.boost", "xdut.wlr", "xdut.pren", "sleep"]
        self.waves["xdut.selb"] = np.full_like(self.time, VDD)
        self.waves["xdut.xwl.xdriver0_down"] = np.zeros_like(self.time)
        names += macro.PREDECODE + macro.WRITE_DATA + macro.INPUTS + macro.WRITE_ENABLES
        for name in names:
            self.waves[name] = np.zeros_like(self.time)
        for name in ["xdut.vddp", "xdut.vb"] + [f"xdut.bl{bit}" for bit in range(BITS)] + [f"xdut.blb{bit}" for bit in range(BITS)]:
            self.waves[name] = np.full_like(self.time, VDD)

    def level(self, name, start, stop, value):
        self.waves[name][(self.time >= start) & (self.time < stop)] = value

    def q_from(self, start, word):
        for bit in range(BITS):
            self.level(f"q{bit}", start, self.time[-1] + 1, VDD if word >> bit & 1 else 0)

    def access(self, index, address, expected=None, access_ns=5.0, boost=0.5, split=0.15, step=True,
               plate_ns=3.0, sae_ns=3.5, step_ns=4.0, vb_dip=0.05, restore_ns=12.0, predecode_ns=0.8,
               predecode_off_ns=11.2, pren_ns=0.5, setup_ns=2.0, droop=0.0, write_enable=0.0, wlen_off_ns=10.7,
               vb_left=0.0, plate_left=0.0):
        edge = schedule.edge_time(index)
        at = lambda ns: edge + ns * 1e-9  # noqa: E731
        wl = f"xdut.wl{address}"
        self.level("xdut.wlen", at(1.5), at(wlen_off_ns), VDD)
        self.level("xdut.selb", at(1.6), at(wlen_off_ns + 0.1), 0)
        self.level("xdut.vb", at(1.0), at(1.7), VDD + vb_left)
        self.level("xdut.boost", at(1.0), at(1.7), plate_left)
        self.level("xdut.pren", at(pren_ns), at(restore_ns), VDD)
        self.level(f"xdut.xdec.predecode_low{address % 4}", at(predecode_ns), at(predecode_off_ns), VDD)
        self.level(f"xdut.xdec.predecode_high{address // 4}", at(predecode_ns), at(predecode_off_ns), VDD)
        self.level("a0", at(-setup_ns), at(0.1), VDD)
        self.level("xdut.bl0", at(-1.0), at(1.9), VDD - droop)
        self.level("xdut.xwd0.enable", at(1.5), at(10.7), write_enable)
        self.level(wl, at(2.0), at(10.8), VDD)
        self.level(wl, at(plate_ns), at(step_ns if step else 10.8), VDD + boost)
        self.level("xdut.wlr", at(2.0), at(10.8), VDD)
        self.level("xdut.wlr", at(plate_ns), at(10.8), VDD + boost)
        self.level("xdut.boost", at(plate_ns), at(10.8), VDD)
        self.level("xdut.vb", at(plate_ns), at(10.8), VDD + boost)
        self.level("xdut.vb", at(10.8), at(11.5), VDD - vb_dip)
        if expected is None:
            if step:
                self.level("xdut.step", at(step_ns), at(10.8), VDD)
            return
        self.level("xdut.sae", at(sae_ns), at(10.8), VDD)
        if step:
            self.level("xdut.step", at(step_ns), at(10.8), VDD)
        for bit in range(BITS):
            falling = f"xdut.blb{bit}" if expected >> bit & 1 else f"xdut.bl{bit}"
            inside = (self.time >= at(2.0)) & (self.time < at(sae_ns))
            self.waves[falling][inside] = VDD - split * (self.time[inside] - at(2.0)) / ((sae_ns - 2.0) * 1e-9)
            self.level(falling, at(sae_ns), at(10.8), VDD - split)
        self.q_from(at(access_ns), expected)

    def raw(self):
        names = ["time"] + list(self.waves)
        return rawfile.Waves(names, np.column_stack([self.time] + [self.waves[name] for name in self.waves]))


def two_reads(first, second):
    cycles = [Cycle(), Cycle(), Cycle("read", 0), Cycle("read", 1), Cycle()]
    preset = [schedule.checkerboard(word) for word in range(WORDS)]
    builder = Builder(cycles)
    builder.q_from(0, schedule.inverse(preset[0]))
    builder.access(2, 0, preset[0], **first)
    builder.access(3, 1, preset[1], **second)
    return builder, cycles, preset


def test_known_read_figures():
    builder, cycles, preset = two_reads({}, {})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(5.0, abs=0.02)
    assert figures["wl_boost_mv"] == pytest.approx(500, abs=1)
    assert figures["wl_peak_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["vmax_v"] == pytest.approx(1.7, abs=1e-3)
    assert figures["boost_to_sae_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["peak_to_step_ns"] == pytest.approx(1.0, abs=0.02)
    assert figures["bl_split_min_mv"] == pytest.approx(150, abs=2)
    assert figures["bl_split_max_mv"] == pytest.approx(150, abs=2)
    assert figures["split_at_plate_mv"] == pytest.approx(100, abs=2)
    assert figures["vb_release_mv"] == pytest.approx([0, 0], abs=0.1)
    assert figures["plate_release_mv"] == pytest.approx([0, 0], abs=0.1)
    assert figures["vb_low_mv"] == pytest.approx(-50, abs=1)
    assert figures["step_hold_mv"] == pytest.approx(0, abs=1)
    assert figures["unselected_wl_max_mv"] == pytest.approx(0, abs=1)
    assert figures["restore_after_wl_ns"] == pytest.approx(1.2, abs=0.02)
    assert figures["wlen_after_predecode_ns"] == pytest.approx(0.7, abs=0.02)
    assert figures["race_after_close_ns"] == pytest.approx(0.4, abs=0.02)
    assert figures["pren_before_wordline_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["restore_split_mv"] == pytest.approx(0, abs=0.1)
    assert figures["restore_level_mv"] == pytest.approx(0, abs=0.1)
    assert figures["read_write_enable_mv"] == pytest.approx(0, abs=0.1)
    assert figures["clk_to_wlen_rise_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["clk_to_wlen_fall_ns"] == pytest.approx(0.7, abs=0.02)
    assert figures["setup_ns"] == pytest.approx(2.0, abs=0.02)


@pytest.mark.parametrize("order", [(11.2, 10.5), (10.5, 11.2)])
def test_address_moving_before_the_row_closes(order):
    builder, cycles, preset = two_reads({"predecode_off_ns": order[0]}, {"predecode_off_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["race_after_close_ns"] == pytest.approx(-0.3, abs=0.02)


@pytest.mark.parametrize("order", [(10.7, 12.0), (12.0, 10.7)])
def test_window_closing_late(order):
    builder, cycles, preset = two_reads({"wlen_off_ns": order[0], "predecode_off_ns": 12.5},
                                        {"wlen_off_ns": order[1], "predecode_off_ns": 12.5})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["clk_to_wlen_fall_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["race_after_close_ns"] == pytest.approx(0.5, abs=0.02)


@pytest.mark.parametrize("order", [(0.5, 2.4), (2.4, 0.5)])
def test_precharge_still_on_as_the_row_opens(order):
    builder, cycles, preset = two_reads({"pren_ns": order[0]}, {"pren_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["pren_before_wordline_ns"] == pytest.approx(-0.4, abs=0.02)


@pytest.mark.parametrize("order", [(2.0, 0.9), (0.9, 2.0)])
def test_shortest_setup_is_taken(order):
    builder, cycles, preset = two_reads({"setup_ns": order[0]}, {"setup_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["setup_ns"] == pytest.approx(0.9, abs=0.02)


@pytest.mark.parametrize("order", [(0.0, 0.03), (0.03, 0.0)])
def test_bitline_not_restored_at_release(order):
    builder, cycles, preset = two_reads({"droop": order[0]}, {"droop": order[1]})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["restore_split_mv"] == pytest.approx(30, abs=0.5)
    assert figures["restore_level_mv"] == pytest.approx(30, abs=0.5)


@pytest.mark.parametrize("order", [(0.0, 0.6), (0.6, 0.0)])
def test_write_driver_on_in_a_read(order):
    builder, cycles, preset = two_reads({"write_enable": order[0]}, {"write_enable": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["read_write_enable_mv"] == pytest.approx(600, abs=1)


def test_precharge_never_released_fails():
    builder, cycles, preset = two_reads({}, {"pren_ns": 30.0, "restore_ns": 31.0})
    with pytest.raises(macro.MeasureError):
        macro.read_write(builder.raw(), cycles, preset, CORE)


def test_no_line_moving_after_the_window_fails():
    builder, cycles, preset = two_reads({"predecode_off_ns": 40.0}, {"predecode_off_ns": 40.0})
    for name in macro.PREDECODE:
        builder.waves[name][:] = VDD
    with pytest.raises(macro.MeasureError):
        macro.read_write(builder.raw(), cycles, preset, CORE)


def test_stages_of_the_slowest_read():
    builder, cycles, preset = two_reads({"access_ns": 5.0}, {"access_ns": 7.0, "plate_ns": 3.2, "sae_ns": 3.9})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["stage_wlen_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["stage_wordline_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["stage_plate_ns"] == pytest.approx(3.2, abs=0.02)
    assert figures["stage_sae_ns"] == pytest.approx(3.9, abs=0.02)
    assert figures["stage_step_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["stage_q_ns"] == pytest.approx(7.0, abs=0.02)
    assert figures["stage_wordline_low_ns"] == pytest.approx(0.8, abs=0.02)
    assert figures["stage_restored_ns"] == pytest.approx(0.8, abs=0.02)


@pytest.mark.parametrize("order", [(12.0, 10.3), (10.3, 12.0)])
def test_restore_onto_an_open_wordline(order):
    builder, cycles, preset = two_reads({"restore_ns": order[0]}, {"restore_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["restore_after_wl_ns"] == pytest.approx(-0.5, abs=0.02)


def test_restore_that_never_comes():
    builder, cycles, preset = two_reads({}, {"restore_ns": 30.0})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["restore_after_wl_ns"] == pytest.approx(-20, abs=0.01)


@pytest.mark.parametrize("order", [(0.8, 1.7), (1.7, 0.8)])
def test_predecode_line_after_the_window(order):
    builder, cycles, preset = two_reads({"predecode_ns": order[0]}, {"predecode_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["wlen_after_predecode_ns"] == pytest.approx(-0.2, abs=0.02)


@pytest.mark.parametrize("order", [(4.0, 8.0), (8.0, 4.0)])
def test_slowest_read_is_taken(order):
    builder, cycles, preset = two_reads({"access_ns": order[0]}, {"access_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["access_ns"] == pytest.approx(8.0, abs=0.02)


@pytest.mark.parametrize("order", [(0.3, 0.6), (0.6, 0.3)])
def test_lowest_boost_and_highest_peak(order):
    builder, cycles, preset = two_reads({"boost": order[0]}, {"boost": order[1]})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["wl_boost_mv"] == pytest.approx(300, abs=1)
    assert figures["wl_peak_v"] == pytest.approx(1.8, abs=1e-3)


def test_core_gate_below_vss_counts():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(2)
    # the pull-down gate of row 0 dips 0.3 V under VSS while the row is still boosted at 1.7 V
    builder.level("xdut.xwl.xdriver0_down", edge + 3.4e-9, edge + 3.6e-9, -0.3)
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["vmax_v"] == pytest.approx(2.0, abs=1e-3)
    assert macro.boosted_stress(builder.raw(), CORE)[1] == "xdut.xwl.x1"


def test_bitline_under_a_boosted_row_counts():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(3)
    builder.level("xdut.blb5", edge + 3.2e-9, edge + 3.3e-9, -0.15)
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["vmax_v"] == pytest.approx(1.85, abs=1e-3)


def test_core_net_missing_fails():
    builder, cycles, preset = two_reads({}, {})
    del builder.waves["xdut.xwl.xdriver0_down"]
    with pytest.raises(macro.stress.NetlistError):
        macro.read_write(builder.raw(), cycles, preset, CORE)


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_smallest_split(order):
    builder, cycles, preset = two_reads({"split": order[0]}, {"split": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["bl_split_min_mv"] == pytest.approx(100, abs=2)


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_largest_split(order):
    builder, cycles, preset = two_reads({"split": order[0]}, {"split": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["bl_split_max_mv"] == pytest.approx(200, abs=2)


@pytest.mark.parametrize("order", [(2.5, 3.25), (3.25, 2.5)])
def test_largest_split_at_the_plate(order):
    # The split ramps from 2.0 ns to 150 mV at SAE (3.5 ns): 50 mV at 2.5 ns, 125 mV at 3.25 ns.
    builder, cycles, preset = two_reads({"plate_ns": order[0]}, {"plate_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["split_at_plate_mv"] == pytest.approx(125, abs=2)


def test_plate_that_never_rises_counts_the_whole_supply():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(3)
    builder.level("xdut.boost", edge, edge + PERIOD, 0)
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["split_at_plate_mv"] == pytest.approx(VDD * 1e3)


@pytest.mark.parametrize("order", [(0.03, -0.01), (-0.01, 0.03)])
def test_vb_and_plate_at_each_release(order):
    builder, cycles, preset = two_reads({"vb_left": order[0], "plate_left": 0.02}, {"vb_left": order[1]})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["vb_release_mv"] == pytest.approx([abs(order[0]) * 1e3, abs(order[1]) * 1e3], abs=0.1)
    assert figures["plate_release_mv"] == pytest.approx([20, 0], abs=0.1)


def test_boost_select_that_never_falls_fails():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(2)
    builder.level("xdut.selb", edge, edge + PERIOD, VDD)
    with pytest.raises(macro.MeasureError):
        macro.read_write(builder.raw(), cycles, preset, CORE)


def write_then_read(write, read):
    cycles = [Cycle(), Cycle(), Cycle("write", 3, 0x1234), Cycle("read", 0), Cycle()]
    preset = [schedule.checkerboard(word) for word in range(WORDS)]
    builder = Builder(cycles)
    builder.q_from(0, schedule.inverse(preset[0]))
    builder.access(2, 3, **write)
    builder.access(3, 0, preset[0], **read)
    return builder, cycles, preset


@pytest.mark.parametrize("order", [(3.5, 4.0), (4.0, 3.5)])
def test_write_step_counts_with_the_reads(order):
    # The row peaks as the plate rises (3.0 ns), so STEP at 3.5 ns leaves 0.5 ns.
    builder, cycles, preset = write_then_read({"step_ns": order[0]}, {"step_ns": order[1]})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["peak_to_step_ns"] == pytest.approx(0.5, abs=0.02)


def test_write_without_step_fails_the_step_rows():
    builder, cycles, preset = write_then_read({"step": False}, {})
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["peak_to_step_ns"] == pytest.approx(macro.MISSING_NS)
    assert figures["step_hold_mv"] == pytest.approx(VDD * 1e3)


def test_sae_before_boost_is_negative():
    builder, cycles, preset = two_reads({"plate_ns": 3.0, "sae_ns": 2.6, "step_ns": 3.5}, {})
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["boost_to_sae_ns"] == pytest.approx(-0.4, abs=0.02)


def test_wrong_data_counts_bits():
    cycles = [Cycle(), Cycle(), Cycle("read", 0), Cycle()]
    preset = [schedule.checkerboard(word) for word in range(WORDS)]
    builder = Builder(cycles)
    builder.access(2, 0, schedule.inverse(preset[0]))
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["bit_errors"] == BITS


def test_pull_back_that_never_conducts():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(2)
    builder.level("xdut.wl0", edge + 4.0e-9, edge + 10.8e-9, VDD + 0.2)
    figures = macro.read_write(builder.raw(), cycles, preset, CORE)
    assert figures["step_hold_mv"] == pytest.approx(200, abs=2)


def test_glitch_on_an_unselected_row():
    builder, cycles, preset = two_reads({}, {})
    edge = schedule.edge_time(3)
    builder.level("xdut.wl7", edge + 2e-9, edge + 2.5e-9, 0.4)
    assert macro.read_write(builder.raw(), cycles, preset, CORE)["unselected_wl_max_mv"] == pytest.approx(400, abs=1)


def test_missing_clock_edges_fail():
    builder, cycles, preset = two_reads({}, {})
    builder.waves["clk"][:] = 0
    with pytest.raises(macro.MeasureError):
        macro.read_write(builder.raw(), cycles, preset, CORE)


def test_wake_time_and_held_q():
    stored = [schedule.retention_pattern(word) for word in range(WORDS)]
    cycles = [Cycle(sleep=1), Cycle(sleep=1), Cycle(), Cycle(), Cycle("read", 0), Cycle()]
    builder = Builder(cycles)
    held = schedule.inverse(stored[0])
    builder.q_from(0, held)
    builder.level("sleep", 0, schedule.edge_time(2) - PERIOD / 2, VDD)
    builder.access(4, 0, stored[0], access_ns=6.0)
    figures = macro.wake(builder.raw(), cycles, stored, held)
    release = schedule.edge_time(2) - PERIOD / 2
    assert figures["wake_ns"] == pytest.approx((schedule.edge_time(4) + 6e-9 - release) * 1e9, abs=0.02)
    assert figures["retained_errors"] == 0
    assert figures["q_held_errors"] == 0


def test_q_lost_in_sleep_is_counted():
    stored = [schedule.retention_pattern(word) for word in range(WORDS)]
    cycles = [Cycle(sleep=1), Cycle(sleep=1), Cycle(), Cycle(), Cycle("read", 0), Cycle()]
    builder = Builder(cycles)
    held = schedule.inverse(stored[0])
    builder.q_from(0, held)
    builder.level("q3", schedule.edge_time(1), schedule.edge_time(2), VDD if not held >> 3 & 1 else 0)
    builder.level("sleep", 0, schedule.edge_time(2) - PERIOD / 2, VDD)
    builder.access(4, 0, stored[0])
    assert macro.wake(builder.raw(), cycles, stored, held)["q_held_errors"] == 1


def test_raw_round_trip(tmp_path):
    builder, _, _ = two_reads({}, {})
    waves = builder.raw()
    rawfile.write(tmp_path / "macro_rw.raw", waves.names, waves.data)
    again = rawfile.read(tmp_path / "macro_rw.raw")
    assert again.at("xdut.wl0", schedule.edge_time(2) + 3.5e-9) == pytest.approx(1.7)


def test_missing_file_fails(tmp_path, capsys):
    assert macro.main(["macro", "rw", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_cut_file_fails(tmp_path, capsys):
    builder, _, _ = two_reads({}, {})
    waves = builder.raw()
    rawfile.write(tmp_path / "macro_rw.raw", waves.names, waves.data)
    blob = (tmp_path / "macro_rw.raw").read_bytes()
    (tmp_path / "macro_rw.raw").write_bytes(blob[: len(blob) // 2])
    assert macro.main(["macro", "rw", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_garbled_header_fails(tmp_path):
    (tmp_path / "macro_rw.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + bytes(64))
    assert macro.main(["macro", "rw", str(tmp_path)]) == 1


def test_missing_probe_fails(tmp_path):
    builder, _, _ = two_reads({}, {})
    del builder.waves["xdut.sae"]
    waves = builder.raw()
    rawfile.write(tmp_path / "macro_rw.raw", waves.names, waves.data)
    with pytest.raises(rawfile.RawError):
        macro.read_write(rawfile.read(tmp_path / "macro_rw.raw"), [Cycle(), Cycle(), Cycle("read", 0), Cycle("read", 1), Cycle()],
                         [schedule.checkerboard(word) for word in range(WORDS)], CORE)
