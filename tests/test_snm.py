import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import snm

ROOT = Path(__file__).resolve().parent.parent
COMMAND = [sys.executable, "-m", "measure.snm"]
CASES = ROOT / "tests" / "cases" / "snm"

VIN = np.linspace(0.0, 1.0, 501)


def inverter(vin, low, high):
    """Ideal piecewise-linear inverter on a 1 V supply: 1 below low, 0 above high."""
    return np.clip((high - vin) / (high - low), 0.0, 1.0)


def butterfly_text(q_out, qb_out, vin=VIN):
    lines = [" force           q_out           qb_out"]
    lines += [f" {x:.8e}  {q:.8e}  {qb:.8e}" for x, q, qb in zip(vin, q_out, qb_out)]
    return "\n".join(lines) + "\n"


def write_case(name, text):
    """Each case is a run folder of its own, as the sign-off tool would leave it."""
    folder = CASES / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / snm.DATA_FILE).write_text(text)
    return folder


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(COMMAND, capture_output=True, text=True,
                          env=environment, cwd=ROOT)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    return None


# Two equal inverters switching from 0.4 V to 0.6 V: the largest square in each lobe runs from
# (0, 0.6) on one curve to (0.4, 1.0) on the other, so the margin is 0.4 V.
def test_equal_halves_known_margin():
    q_out = inverter(VIN, 0.4, 0.6)
    lobes = snm.butterfly_lobes(VIN, q_out, q_out.copy())
    assert lobes == pytest.approx((0.4, 0.4), abs=1e-3)


# Half q switches from 0.4 V to 0.6 V and half qb from 0.3 V to 0.5 V. On the diagonal through
# (0, 0.5) the q lobe reaches (5/12, 11/12), a side of 0.4167 V; the mirrored case gives the qb
# lobe 0.38/1.2 = 0.3167 V. Swapping the halves swaps the lobes but not the margin.
@pytest.mark.parametrize("order", ["q_wider", "q_narrower"])
def test_unequal_lobes_pick_the_smaller(order):
    wide, narrow = inverter(VIN, 0.4, 0.6), inverter(VIN, 0.3, 0.5)
    q_out, qb_out = (wide, narrow) if order == "q_wider" else (narrow, wide)
    expected = (0.41667, 0.31667) if order == "q_wider" else (0.31667, 0.41667)
    lobe_q_high, lobe_q_low = snm.butterfly_lobes(VIN, q_out, qb_out)
    assert lobe_q_high == pytest.approx(expected[0], abs=1e-3)
    assert lobe_q_low == pytest.approx(expected[1], abs=1e-3)

    result = run_script(write_case(f"unequal_{order}", butterfly_text(q_out, qb_out)))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "snm_q1_mv") == pytest.approx(1000 * expected[0], abs=1.0)
    assert figure(result.stdout, "snm_q0_mv") == pytest.approx(1000 * expected[1], abs=1.0)
    assert figure(result.stdout, "read_snm_mv") == pytest.approx(316.67, abs=1.0)


# A smooth butterfly checked against a direct search: for every lower-left corner on the qb
# curve, the largest square whose upper-right corner stays under the q curve.
def direct_square(upper, lower_x):
    best = 0.0
    for y in VIN:
        x = np.interp(y, VIN, lower_x)
        low, high = 0.0, 1.0
        for _ in range(30):
            side = (low + high) / 2
            if x + side <= 1.0 and y + side <= np.interp(x + side, VIN, upper):
                low = side
            else:
                high = side
        best = max(best, low)
    return best


def test_smooth_butterfly_matches_direct_search():
    q_out = 0.5 * (1 - np.tanh((VIN - 0.45) / 0.05))
    qb_out = 0.5 * (1 - np.tanh((VIN - 0.55) / 0.08))
    lobe_q_high, lobe_q_low = snm.butterfly_lobes(VIN, q_out, qb_out)
    assert lobe_q_high == pytest.approx(direct_square(q_out, qb_out), abs=1e-3)
    assert lobe_q_low == pytest.approx(direct_square(qb_out, q_out), abs=1e-3)


def test_single_lobe_reads_zero():
    q_out = inverter(VIN, 0.9, 1.0)
    qb_out = inverter(VIN, 0.0, 0.1)
    assert min(snm.butterfly_lobes(VIN, q_out, qb_out)) == 0.0
    result = run_script(write_case("single_lobe", butterfly_text(q_out, qb_out)))
    assert result.returncode == 0
    assert figure(result.stdout, "read_snm_mv") == 0.0


def test_missing_file_fails():
    folder = CASES / "missing"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / snm.DATA_FILE).unlink(missing_ok=True)
    result = run_script(folder)
    assert result.returncode != 0
    assert figure(result.stdout, "read_snm_mv") is None


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(COMMAND, capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def garbled_cases():
    lines = butterfly_text(inverter(VIN, 0.4, 0.6), inverter(VIN, 0.4, 0.6)).splitlines()
    yield "text", "this is not a butterfly\n"
    yield "empty", ""
    yield "header", "\n".join([" v-sweep a b"] + lines[1:]) + "\n"
    yield "short_row", "\n".join(lines[:250] + [lines[250].rsplit(None, 1)[0]] + lines[251:]) + "\n"
    yield "not_a_number", "\n".join(lines[:300] + [lines[300].replace("e", "x", 1)] + lines[301:]) + "\n"
    yield "nan", "\n".join(lines[:300] + [" 3.0e-01  nan  1.0e+00"] + lines[301:]) + "\n"
    yield "too_few_rows", "\n".join(lines[:10]) + "\n"
    yield "sweep_backwards", "\n".join([lines[0]] + lines[:0:-1]) + "\n"


@pytest.mark.parametrize("name,text", list(garbled_cases()))
def test_garbled_file_fails(name, text):
    result = run_script(write_case(f"garbled_{name}", text))
    assert result.returncode != 0
    assert figure(result.stdout, "read_snm_mv") is None
