"""The model bench: block runs at the corner, the timed model on their figures, and the transistor
reference of one read to hold the model to.

python3 -m measure.model   (a command bench: signoff sets $SIGNOFF_DIR and the corner's files)
"""

import re
import subprocess
import sys
from pathlib import Path

from . import model_blocks, model_reference, spice
from .model_blocks import BlockError
from .rawfile import RawError, read

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = ["tb/model_tb.sv", "model/sram16x16.sv", "rtl/sram_sequencer.sv"]
MODEL_FIGURES = ["model_access_ns", "model_read_energy_pj", "model_wake_ns", "model_standby_ua", "model_failures"]
HANG_GUARD_S = 600


class ModelError(Exception):
    pass


def block_figures(corner):
    """Stage times, charges and currents from the two block decks at this corner."""
    figures = {}
    for name, measure in (("model_clock", model_blocks.clock), ("model_access", model_blocks.access)):
        spice.run((ROOT / "benches" / f"{name}.sp").read_text(), corner, name)
        figures.update(measure(read(corner.folder / f"{name}.raw"), corner.vdd))
    return figures


def parameters(blocks, corner):
    """The model's plusargs. The latches' input-to-output delay, which sets the model's setup time,
    is the corner's tlogic, the delay that the co-simulated sequencer is given in the transistor runs."""
    names = ["t_receiver_ns", "t_control_ns", "t_row_ns", "t_sense_ns", "t_output_ns", "t_ramp_ns",
             "q_control_pc", "q_periphery_pc", "q_array_pc", "q_output_pc"]
    values = {name: blocks[name] for name in names}
    values["vdd_v"] = corner.vdd
    values["t_logic_ns"] = corner.tlogic_ns
    values["i_standby_ua"] = blocks["i_asleep_ua"] + blocks["i_receivers_ua"]
    return values


def run_model(folder, values):
    """Compiles the model with its figure testbench in Icarus and returns what it prints. The
    plusargs are also left in sram16x16.args, for a simulation of the model at this corner."""
    binary = folder / "model.vvp"
    sources = [str(ROOT / source) for source in MODEL_SOURCES]
    plusargs = [f"+{name}={value:.9g}" for name, value in values.items()]
    (folder / "sram16x16.args").write_text("\n".join(plusargs) + "\n")
    steps = [["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources],
             ["vvp", "-n", str(binary), *plusargs]]
    log = ""
    for command in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=HANG_GUARD_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"{command[0]}: {error}") from None
        log += done.stdout + done.stderr
        if done.returncode != 0:
            raise ModelError(f"{command[0]} exited {done.returncode}: {log[-2000:]}")
    (folder / "model.log").write_text(log)
    return model_output(log)


def model_output(log):
    found = {}
    for name in MODEL_FIGURES:
        values = re.findall(rf"(?m)^{name} = (\S+)$", log)
        if len(values) != 1:
            raise ModelError(f"the model printed {name} {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise ModelError(f"{name} = {values[0]} is not a number") from None
    if found["model_failures"] != 0:
        raise ModelError(f"the model's own checks failed {found['model_failures']:.0f} times: {log[-2000:]}")
    return found


def access_error_pct(model_ns, transistor_ns):
    if not transistor_ns > 0 or not model_ns > 0:
        raise ModelError(f"access of {model_ns} ns (model) against {transistor_ns} ns (transistors)")
    return 100 * abs(model_ns - transistor_ns) / transistor_ns


def bench(corner):
    blocks = block_figures(corner)
    values = parameters(blocks, corner)
    model = run_model(corner.folder, values)
    reference = model_reference.transistor_reference(corner)

    figures = {"access_error_pct": access_error_pct(model["model_access_ns"], reference["access_ns"]),
               "access_ns": model["model_access_ns"],
               "transistor_access_ns": reference["access_ns"],
               "read_energy_pj": model["model_read_energy_pj"],
               "transistor_read_energy_pj": reference["read_energy_pj"],
               "transistor_write_energy_pj": reference["write_energy_pj"],
               "read_energy_boost_held_pj": reference["read_energy_boost_held_pj"],
               "step_saving_pj": reference["step_saving_pj"],
               "step_saving_pct": reference["step_saving_pct"],
               "write_energy_boost_held_pj": reference["write_energy_boost_held_pj"],
               "write_step_saving_pj": reference["write_step_saving_pj"],
               "write_step_saving_pct": reference["write_step_saving_pct"],
               "wake_ns": model["model_wake_ns"],
               "standby_ua": model["model_standby_ua"]}
    figures.update({f"model_{name}": value for name, value in values.items() if name != "vdd_v"})
    figures.update({f"transistor_{name}": value for name, value in reference.items() if name.startswith("stage_")})
    return figures


def main():
    try:
        figures = bench(spice.Corner())
    except (spice.SpiceError, BlockError, RawError, ModelError, model_reference.SimulationError,
            model_reference.MeasureError) as error:
        print(f"measure.model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
