#!/usr/bin/env python3
"""Plots one read of a macro_rw run: python3 scripts/plot_access.py RUN_FOLDER CORNER NETLIST OUT.png

NETLIST says what the run simulated, for the title (schematic, extracted core).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import schedule  # noqa: E402
from measure.rawfile import read  # noqa: E402


def main(folder, corner, netlist, target):
    waves = read(Path(folder) / "macro_rw.raw")
    cycles = schedule.read_write()
    index = next(number for number, cycle in enumerate(cycles) if cycle.op == "read")
    address = cycles[index].address
    edge = schedule.edge_time(index)
    inside = (waves.time >= edge - 1e-9) & (waves.time <= edge + 16e-9)
    time = (waves.time[inside] - edge) * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 6), sharex=True)
    for name, label in ((f"xdut.wl{address}", f"WL{address}"), ("xdut.vb", "VB"), ("xdut.boost", "BOOST (plate)"),
                        ("xdut.vddp", "VDDP")):
        top.plot(time, waves[name][inside], label=label)
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.grid(alpha=0.3)
    for name, label in (("clk", "CLK"), ("xdut.sae", "SAE"), ("xdut.step", "STEP"), ("xdut.bl0", "BL0"),
                        ("xdut.blb0", "BLB0"), ("q0", "Q0")):
        bottom.plot(time, waves[name][inside], label=label)
    bottom.set_xlabel("ns after CLK rising")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle(f"macro_rw at {corner}, {netlist}: read of word {address}", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
