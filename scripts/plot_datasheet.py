#!/usr/bin/env python3
"""Datasheet plots from sign-off runs.

python3 scripts/plot_datasheet.py wordline MODEL_RUN_FOLDER RUN_NAME OUT.png
python3 scripts/plot_datasheet.py corners SPEC_FOLDER STANDBY_SPEC_FOLDER... RUN_NAME OUT.png
python3 scripts/plot_datasheet.py timing MACRO_RW_FOLDER RUN_NAME OUT.png
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import model_reference, schedule  # noqa: E402
from measure.rawfile import read  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def wordline(folder, run, target):
    """The read of the model's transistor reference, as drawn and with STEP held low."""
    folder = Path(folder)
    edge = schedule.edge_time(model_reference.READ_CYCLE)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for name, style, label in (("model_read", "-", "step-down"), (model_reference.HELD, "--", "held boosted")):
        waves = read(folder / f"{name}.raw")
        inside = (waves.time >= edge - 1e-9) & (waves.time <= edge + 16e-9)
        time = (waves.time[inside] - edge) * 1e9
        top.plot(time, waves[f"xdut.wl{model_reference.ADDRESS}"][inside], style, color="tab:blue",
                 label=f"WL{model_reference.ADDRESS}, {label}")
        top.plot(time, waves["xdut.boost"][inside], style, color="tab:orange", label=f"BOOST, {label}")
        bottom.plot(time, waves["xdut.step"][inside], style, color="tab:green", label=f"STEP, {label}")
        bottom.plot(time, waves["xdut.wlen"][inside], style, color="tab:purple", label=f"WLEN, {label}")
    top.plot(time, waves["xdut.vddp"][inside], ":", color="grey", label="VDDP")
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("ns after CLK rising")
    for axes in (top, bottom):
        axes.legend(loc="upper right", fontsize=7)
        axes.grid(alpha=0.3)
    figure.suptitle(f"Boosted read and step-down, {run}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


TIMING_TRACES = [("clk", "CLK"), ("cen", "CEN"), ("wen", "WEN"), ("a0", "A0"), ("xdut.enq", "EN (latched)"),
                 ("xdut.wlen", "WLEN"), ("xdut.pren", "PREN"), ("xdut.sae", "SAE")]


def timing(folder, run, target):
    """A write and a read of the same word from macro_rw, with the pins' decoy values between edges."""
    cycles = schedule.read_write()
    write = next(index for index, cycle in enumerate(cycles) if cycle.op == "write" and cycle.address == 5)
    read_back = next(index for index, cycle in enumerate(cycles) if cycle.op == "read" and cycle.address == 5)
    waves = read(Path(folder) / "macro_rw.raw")
    figure, columns = plt.subplots(1, 2, figsize=(9, 6.5), sharey=True)
    for axes, index, title in ((columns[0], write, "write of word 5"), (columns[1], read_back, "read of word 5")):
        edge = schedule.edge_time(index)
        inside = (waves.time >= edge - 6e-9) & (waves.time <= edge + 16e-9)
        time = (waves.time[inside] - edge) * 1e9
        traces = TIMING_TRACES + [("xdut.wl5", "WL5"), ("xdut.bl0", "BL0"), ("xdut.blb0", "BLB0"), ("q0", "Q0")]
        for offset, (name, label) in enumerate(reversed(traces)):
            axes.plot(time, waves[name][inside] / 1.2 * 0.8 + 1.0 * offset, color="tab:blue" if offset % 2 else "tab:green", linewidth=1)
            axes.text(time[0] - 0.3, offset + 0.3, label, ha="right", fontsize=7)
        axes.axvline(0, color="grey", linestyle=":")
        axes.axvline(10, color="grey", linestyle=":")
        axes.set_xlabel("ns after CLK rising")
        axes.set_title(title, fontsize=9)
        axes.set_yticks([])
        axes.grid(alpha=0.2, axis="x")
    figure.suptitle(f"Timing, {run}", fontsize=9)
    figure.tight_layout()
    figure.subplots_adjust(left=0.12)
    figure.savefig(target, dpi=80)


def rows(folder):
    with open(Path(folder) / "values.csv", newline="") as table:
        return list(csv.DictReader(table))


def corners(spec_folder, standby_folders, run, target):
    access = {row["where"]: float(row["value"]) for row in rows(spec_folder) if row["row"] == "access"}
    missing = [corner for corner in CORNERS if corner not in access]
    if missing:
        sys.exit(f"no access figure at {', '.join(missing)} in {spec_folder}")
    standby = []
    for folder in [spec_folder, *standby_folders]:
        for row in rows(folder):
            if row["row"] == "standby":
                temperature = float(row["where"].split("temp=")[1]) if "temp=" in row["where"] else 70.0
                standby.append((temperature, float(row["value"])))
    standby.sort()

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.bar(CORNERS, [access[corner] for corner in CORNERS], color="tab:blue")
    left.axhline(10, color="tab:red", linestyle="--", label="limit 10 ns")
    left.set_ylabel("CLK to Q (ns)")
    left.set_title("access, extracted core", fontsize=9)
    left.legend(fontsize=7)
    left.tick_params(axis="x", labelsize=7)
    right.semilogy([t for t, _ in standby], [value for _, value in standby], "o-")
    right.axhline(3, color="tab:red", linestyle="--", label="limit 3 uA")
    right.set_xlabel("temperature (C)")
    right.set_ylabel("standby (uA)")
    right.set_title("standby at ff, 1.26 V, CLK low", fontsize=9)
    right.legend(fontsize=7)
    for axes in (left, right):
        axes.grid(alpha=0.3)
    figure.suptitle(run, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "wordline":
        wordline(*sys.argv[2:5])
    elif len(sys.argv) == 5 and sys.argv[1] == "timing":
        timing(*sys.argv[2:5])
    elif len(sys.argv) >= 5 and sys.argv[1] == "corners":
        corners(sys.argv[2], sys.argv[3:-2], sys.argv[-2], sys.argv[-1])
    else:
        sys.exit(__doc__)
