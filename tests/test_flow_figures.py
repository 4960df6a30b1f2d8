import json

import pytest

from measure import flow as figures
from measure.flow import ReportError

SLACKS = """OpenROAD 26Q2
worst slack max 0.6108
worst slack min -0.0215
outputs 2
"""

PATHS = """outputs 2
Startpoint: window_fall$_DFF_NN0_
            (falling edge-triggered flip-flop clocked by clk)
Endpoint: wlen (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
  10.0000   10.0000   clock clk (fall edge)
   0.0000   10.0000   clock source latency
   4.5620   14.5620 v window_fall$_DFF_NN0_/CLK_N (sky130_fd_sc_hd__dfrtn_1)
   4.8272   19.3892 ^ wlen (out)
            19.3892   data arrival time

  20.0000   20.0000   clock clk (rise edge)
            20.0000   data required time
-------------------------------------------------------------
             0.6108   slack (MET)


Startpoint: iso$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: iso (output port clocked by clk)
Path Group: clk
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
   8.6359    8.6359 ^ iso (out)
             8.6359   data arrival time

  20.0000   20.0000   clock clk (rise edge)
            20.0000   data required time
-------------------------------------------------------------
            11.3641   slack (MET)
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


def test_clock_to_output_counts_from_launching_edge():
    delay, output = figures.clock_to_output(PATHS)
    assert delay == pytest.approx(9.3892)
    assert output == "wlen"


def test_clock_to_output_needs_every_output():
    with pytest.raises(ReportError):
        figures.clock_to_output(PATHS.replace("outputs 2", "outputs 3"))


def test_clock_to_output_truncated_path():
    with pytest.raises(ReportError):
        figures.clock_to_output(PATHS.split("            19.3892   data arrival time")[0])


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


def test_missing_reports_print_nothing(tmp_path, capsys, monkeypatch):
    (tmp_path / "timing_slow.rpt").write_text(SLACKS.replace("outputs 2\n", "") + PATHS)
    (tmp_path / "timing_fast.rpt").write_text("worst slack max 8.4\n")
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.replace('"tt"', '"ff_hot"\nparams = {tlogic = 0.4}'))
    monkeypatch.setattr(figures, "LIMITS", limits)
    assert figures.main(["figures", str(tmp_path)]) == 1
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["setup_slack_slow_ns"] == "0.6108"
    assert printed["clock_to_output_slow_ns"] == "9.3892"
    for name in ("route_violations", "derate_pct", "setup_slack_fast_ns", "hold_slack_fast_ns", "clock_to_output_fast_ns"):
        assert name not in printed


INPUTS = """input slack max 5.2961 cen
input slack min 7.2400 wen
"""


def test_input_window_about_the_rising_edge():
    assert figures.clock_period(SDC) == 20.0
    setup, hold = figures.input_window(INPUTS, 20.0)
    assert setup == pytest.approx(4.7039)
    assert hold == pytest.approx(2.76)


def test_input_window_with_the_lines_swapped():
    swapped = "".join(reversed(INPUTS.splitlines(keepends=True)))
    assert figures.input_window(swapped, 20.0) == pytest.approx((4.7039, 2.76))


@pytest.mark.parametrize("text", ["", "input slack max 5.2961 cen\n", INPUTS + "input slack min 1.0 d3\n",
                                  INPUTS.replace("7.2400", "seven")])
def test_input_window_garbled(text):
    with pytest.raises(ReportError):
        figures.input_window(text, 20.0)


def test_clock_period_missing():
    with pytest.raises(ReportError):
        figures.clock_period("set_input_delay 0 [all_inputs]\n")
