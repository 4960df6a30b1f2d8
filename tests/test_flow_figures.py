import json

import pytest

from measure import flow as figures
from measure.flow import ReportError

SLACKS = """OpenROAD 26Q2
worst slack max 0.6108
worst slack min -0.0215
"""

PATHS = """latched outputs 2
Startpoint: a_q[1]$_DLATCH_PN0_
            (positive level-sensitive latch clocked by clk')
Endpoint: a_q[1] (output port clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
  10.0000   10.0000   clock clk' (rise edge)
   0.0000   10.0000   clock source latency
   0.1120   10.1120 v clk (in)
   0.3310   10.4430 v clkbuf_0_clk/X (sky130_fd_sc_hd__clkbuf_8)
   0.0710   10.5140 ^ _28_/Y (sky130_fd_sc_hd__nor2b_1)
   0.3000   10.8140 ^ a_q[1]$_DLATCH_PN0_/GATE (sky130_fd_sc_hd__dlrtp_1)
   0.4620   11.2760 ^ a_q[1]$_DLATCH_PN0_/Q (sky130_fd_sc_hd__dlrtp_1)
   0.2100   11.4860 ^ output31/X (sky130_fd_sc_hd__buf_2)
   0.0001   11.4861 ^ a_q[1] (out)
            11.4861   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock network delay (propagated)
   0.0000    0.0000   clock reconvergence pessimism
  10.0000   10.0000   output external delay
            10.0000   data required time
-------------------------------------------------------------
            10.0000   data required time
           -11.4861   data arrival time
-------------------------------------------------------------
             1.4861   slack (MET)


Startpoint: en$_DLATCH_NN0_ (negative level-sensitive latch clocked by clk)
Endpoint: en (output port clocked by clk)
Path Group: clk
Path Type: min

    Delay      Time   Description
-------------------------------------------------------------
  10.0000   10.0000   clock clk (fall edge)
   0.0000   10.0000   clock source latency
   0.1090   10.1090 v clk (in)
   0.3290   10.4380 v clkbuf_0_clk/X (sky130_fd_sc_hd__clkbuf_8)
   0.0010   10.4390 v en$_DLATCH_NN0_/GATE_N (sky130_fd_sc_hd__dlrtn_1)
   0.4410   10.8800 ^ en$_DLATCH_NN0_/Q (sky130_fd_sc_hd__dlrtn_1)
   0.2230   11.1030 ^ output40/X (sky130_fd_sc_hd__buf_2)
   0.0001   11.1031 ^ en (out)
            11.1031   data arrival time

   0.0000    0.0000   clock clk (rise edge)
   0.0000    0.0000   clock network delay (propagated)
   0.0000    0.0000   clock reconvergence pessimism
  10.0000   10.0000   output external delay
            10.0000   data required time
-------------------------------------------------------------
            10.0000   data required time
           -11.1031   data arrival time
-------------------------------------------------------------
             1.1031   slack (MET)
"""

SDC = """create_clock -name clk -period 20.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

LIMITS = """
[[corner]]
name = "ss_cold"
params = {tlogic = 2.5}

[[corner]]
name = "tt"
"""


def test_slacks_parse():
    assert figures.worst_slacks(SLACKS) == (0.6108, -0.0215)


@pytest.mark.parametrize("text", ["", "worst slack max 0.61\n", "worst slack max INF\nworst slack min 0.4\n",
                                  "worst slack max 0.61\nworst slack max 0.2\nworst slack min 0.4\n"])
def test_slacks_garbled(text):
    with pytest.raises(ReportError):
        figures.worst_slacks(text)


def test_fall_to_output_counts_from_launching_edge():
    delay, output = figures.fall_to_output(PATHS)
    assert delay == pytest.approx(1.1031)
    assert output == "en"


def test_fall_to_output_takes_the_shortest_in_either_order():
    first, second = PATHS.split("Startpoint: ")[1:]
    swapped = "latched outputs 2\nStartpoint: " + second + "\nStartpoint: " + first
    assert figures.fall_to_output(swapped) == pytest.approx((1.1031, "en"))


def test_fall_to_output_needs_every_output():
    with pytest.raises(ReportError):
        figures.fall_to_output(PATHS.replace("latched outputs 2", "latched outputs 3"))
    with pytest.raises(ReportError):
        figures.fall_to_output(PATHS.replace("latched outputs 2\n", ""))


def test_fall_to_output_truncated_path():
    with pytest.raises(ReportError):
        figures.fall_to_output(PATHS.split("            11.1031   data arrival time")[0])


def test_derate():
    assert figures.derate_pct(SDC) == pytest.approx(5)
    split = ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -early -net_delay 0.97\n"
             "set_timing_derate -late 1.05\n")
    assert figures.derate_pct(split) == pytest.approx(3)


def test_derate_missing_side():
    with pytest.raises(ReportError):
        figures.derate_pct("set_timing_derate -early 0.95\n")
    with pytest.raises(ReportError):
        figures.derate_pct("set_timing_derate -early -data 0.95\nset_timing_derate -late 1.05\n")


def test_route_violations():
    assert figures.route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(ReportError):
        figures.route_violations(json.dumps({"detailedroute__route__wirelength": 900}))
    with pytest.raises(ReportError):
        figures.route_violations("{garbled")


def test_tlogic():
    assert figures.tlogic("ss_cold", LIMITS) == 2.5
    with pytest.raises(ReportError):
        figures.tlogic("tt", LIMITS)


PINS = """pin setup 4.7039 sleep
pin hold 2.7600 d[3]
"""


def test_pin_window():
    assert figures.pin_window(PINS) == pytest.approx((4.7039, 2.76))


def test_pin_window_with_the_lines_swapped():
    swapped = "".join(reversed(PINS.splitlines(keepends=True)))
    assert figures.pin_window(swapped) == pytest.approx((4.7039, 2.76))
    assert figures.pin_window(PINS.replace("2.7600", "-0.3100")) == pytest.approx((4.7039, -0.31))


@pytest.mark.parametrize("text", ["", "pin setup 4.7039 sleep\n", PINS + "pin hold 1.0 d3\n",
                                  PINS.replace("2.7600", "seven")])
def test_pin_window_garbled(text):
    with pytest.raises(ReportError):
        figures.pin_window(text)


def test_through_latches():
    assert figures.through_latches("through latches 4.6180 cen we\n") == pytest.approx(4.618)


@pytest.mark.parametrize("text", ["", "through latches 4.6 cen\n", "through latches INF cen we\n",
                                  "through latches 4.6 cen we\nthrough latches 3.1 a[0] a_q[0]\n"])
def test_through_latches_garbled(text):
    with pytest.raises(ReportError):
        figures.through_latches(text)


def test_missing_reports_print_nothing(tmp_path, capsys, monkeypatch):
    (tmp_path / "timing_slow.rpt").write_text(SLACKS + PATHS + PINS + "through latches 4.6180 cen we\n")
    (tmp_path / "timing_fast.rpt").write_text("worst slack max 8.4\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.replace('"tt"', '"ff_hot"\nparams = {tlogic = 0.4}'))
    monkeypatch.setattr(figures, "LIMITS", limits)
    assert figures.main(["figures", str(tmp_path)]) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["setup_slack_slow_ns"] == "0.6108"
    assert printed["fall_to_output_slow_ns"] == "1.1031"
    assert printed["input_to_output_slow_ns"] == "4.6180"
    assert printed["input_setup_slow_ns"] == "4.7039"
    assert printed["tlogic_ff_hot_ns"] == "0.4000"
    for name in ("route_violations", "derate_pct", "setup_slack_fast_ns", "hold_slack_fast_ns", "fall_to_output_fast_ns",
                 "input_to_output_fast_ns", "input_hold_fast_ns"):
        assert name not in printed
