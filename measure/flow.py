"""Figures of the sequencer's flow, read from the work folder of flow/run_flow.sh."""

import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"
RESULTS = Path("results/sky130hd/sram_sequencer/base")
LOGS = Path("logs/sky130hd/sram_sequencer/base")

# Liberty corner of the flow, and the macro corner whose tlogic it stands beside
CORNERS = {"slow": "ss_cold", "fast": "ff_hot"}

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError("route metrics hold no count of detailed-routing violations")
    return count


def derate_pct(sdc_text):
    """The smallest global derate, in percent, over early and late, cell and net, clock and data.

    write_sdc leaves out -cell_delay and -net_delay when both are equal, and -clock and -data
    likewise, so a line without them covers both."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = words[1:-1]
        if not all(flag.startswith("-") for flag in flags) or not re.fullmatch(NUMBER, words[-1]):
            continue  # instance derates name their objects
        value = float(words[-1])
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise ReportError(f"derate line without exactly one of -early and -late: {line.strip()}")
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags] or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        margin = (1 - value) if sides[0] == "early" else (value - 1)
        for kind in kinds:
            for path in paths:
                key = (sides[0], kind, path)
                found[key] = min(found.get(key, margin), margin)
    wanted = [(side, kind, path) for side in ("early", "late") for kind in ("cell_delay", "net_delay") for path in ("clock", "data")]
    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        raise ReportError(f"no global derate for {', '.join(missing)}")
    return 100 * min(found[key] for key in wanted)


def worst_slacks(report_text):
    """Worst setup and hold slack in ns, from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        values = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", report_text)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise ReportError(f"expected one numeric 'worst slack {kind}' line, found {values or 'none'}")
        slacks[kind] = float(values[0])
    return slacks["max"], slacks["min"]


def fall_to_output(report_text):
    """Shortest delay from the launching clock edge at the CLK pin to a latched output, in ns, with
    its output. report.tcl prints the number of latched outputs first, and each must have its own
    path. The latches open at the falling edge, so that is the edge each path starts from."""
    counts = re.findall(r"(?m)^latched outputs (\d+)\s*$", report_text)
    if len(counts) != 1:
        raise ReportError("the report does not give the number of latched outputs")
    blocks = re.split(r"(?m)^Startpoint: ", report_text)[1:]
    delays = {}
    for block in blocks:
        endpoint = re.search(r"(?m)^Endpoint: (\S+) \(output port", block)
        edge = re.search(rf"(?m)^\s*({NUMBER})\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)\s*$", block)
        arrival = re.search(rf"(?m)^\s*({NUMBER})\s+data arrival time\s*$", block)
        if not (endpoint and edge and arrival):
            raise ReportError("a path to a latched output lacks its endpoint, launching edge or arrival time")
        delay = float(arrival[1]) - float(edge[2])
        delays[endpoint[1]] = min(delays.get(endpoint[1], delay), delay)
    if len(delays) != int(counts[0]):
        raise ReportError(f"{len(delays)} latched outputs have a path, of {counts[0]}")
    best = min(delays, key=delays.get)
    return delays[best], best


def through_latches(report_text):
    """Longest delay from a data input to a latched output with the latches open, in ns."""
    values = re.findall(rf"(?m)^through latches ({NUMBER}) \S+ \S+\s*$", report_text)
    if len(values) != 1:
        raise ReportError(f"expected one 'through latches' line, found {len(values)}")
    return float(values[0])


def pin_window(report_text):
    """Setup and hold of the data inputs at the sequencer's pins, in ns about the rising edge.
    A negative hold lets the input change before the edge."""
    found = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"(?m)^pin {kind} ({NUMBER}) \S+\s*$", report_text)
        if len(values) != 1:
            raise ReportError(f"expected one 'pin {kind}' line, found {len(values)}")
        found[kind] = float(values[0])
    return found["setup"], found["hold"]


def tlogic(corner, limits_text):
    limits = tomllib.loads(limits_text)
    for entry in limits.get("corner", []):
        if entry.get("name") == corner:
            value = entry.get("params", {}).get("tlogic")
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                return float(value)
    raise ReportError(f"the corner {corner} has no tlogic in {LIMITS.name}")


def figures(work, limits_text):
    """{name: value} of every figure that could be read, and the reasons for those that could not."""
    values, errors = {}, []

    def read(path):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
        return path.read_text(errors="replace")

    def attempt(names, compute):
        try:
            result = compute()
        except (ReportError, OSError) as error:
            errors.append(f"{', '.join(names)}: {error}")
            return
        values.update(zip(names, result if len(names) > 1 else [result]))

    attempt(["route_violations"], lambda: route_violations(read(work / LOGS / "5_2_route.json")))
    for corner in CORNERS:
        report = work / f"timing_{corner}.rpt"
        attempt([f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"], lambda: worst_slacks(read(report)))
    attempt(["derate_pct"], lambda: derate_pct(read(work / RESULTS / "6_final.sdc")))
    for corner, macro_corner in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        attempt([f"input_to_output_{corner}_ns"], lambda: through_latches(read(report)))
        attempt([f"fall_to_output_{corner}_ns"], lambda: fall_to_output(read(report))[0])
        attempt([f"input_setup_{corner}_ns", f"input_hold_{corner}_ns"], lambda: pin_window(read(report)))
        attempt([f"tlogic_{macro_corner}_ns"], lambda: tlogic(macro_corner, limits_text))
    return values, errors


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow WORK_DIR", file=sys.stderr)
        return 2
    values, errors = figures(Path(argv[1]), LIMITS.read_text())
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
