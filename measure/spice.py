"""Runs a project deck inside a command bench, on the corner's header and netlist from signoff."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STARTUP = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]
INCLUDE = re.compile(r"(?im)^\.include\s+circuits/(\w+)\.sp\s*$")
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"Unable to open input file|^Undefined parameter|no such command|Too (few|many) parameters")

# Guards against a hung simulator only; a time-out fails the bench.
HANG_GUARD_S = 3600


class SpiceError(Exception):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.tlogic_ns = float(environment["SIGNOFF_TLOGIC"])
        except (KeyError, ValueError) as error:
            raise SpiceError(f"the bench runs under signoff, which sets SIGNOFF_*: {error}") from None
        self.name = environment.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")


def defined_cells(netlist):
    """Subcircuits that the netlist defines, with those of the files that it includes."""
    text = Path(netlist).read_text(errors="replace")
    names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    for other in re.findall(r"""(?im)^\.include\s+['"]?([^'"\s]+)""", text):
        names |= defined_cells(other)
    return names


def compose(deck_text, corner, replace=None, raw=None):
    """The deck with the corner's header and netlist in front. A circuit that the netlist defines is
    left to it, one named in replace is taken from that path, and every other one is included from
    the project by its whole path; a file that names $ROOT is copied into the run folder with the
    project's path put in. raw = (old, new) renames the raw file that the deck writes."""
    listed = defined_cells(corner.netlist)
    replace = replace or {}

    def include(match):
        cell = match[1]
        if cell in replace:
            path = Path(replace[cell])
        elif cell.lower() in listed:
            return f"* {cell}: from the netlist"
        else:
            path = ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        text = path.read_text()
        if "$ROOT" in text:
            path = corner.folder / f"{cell}.sp"
            path.write_text(text.replace("$ROOT", str(ROOT)))
        return f'.include "{path}"'

    title, _, body = deck_text.partition("\n")
    body = INCLUDE.sub(include, body)
    if raw:
        body, count = re.subn(rf"(?m)^write {re.escape(raw[0])}$", f"write {raw[1]}", body)
        if count != 1:
            raise SpiceError(f"the deck has no single 'write {raw[0]}' line")
    return "\n".join([title, f'.include "{corner.header}"', f'.include "{corner.netlist}"', body])


def run(deck_text, corner, name, replace=None, raw=None):
    """Writes NAME.sp into the corner's folder, runs it in batch with one thread and returns the CPU
    seconds it took. ngspice exits 0 after many errors, so its log is read for them too."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    (folder / f"{name}.sp").write_text(compose(deck_text, corner, replace, raw))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(log, "w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=HANG_GUARD_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the path") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice on {name}.sp was still running after {HANG_GUARD_S} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILED.search(line)]
    if done.returncode != 0 or errors:
        reason = "; ".join(errors[:2]) or f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {name}.sp: {reason}; see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"spice: {name}.sp took {cpu:.1f} s of CPU", file=sys.stderr)
    return cpu
